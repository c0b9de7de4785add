* therm2bin: static CMOS 7-bit thermometer (c1 lowest threshold) to a 3-bit Gray code on the
* pins b0 b1 b2 (b2 the MSB), tolerant of a single bubble. The pins carry the Gray code g of
* the code n (g2 g1 g0 on b2 b1 b0): n 0..7 -> g 000 001 011 010 110 111 101 100. The logic
* turns it to binary after the demultiplexer (rtl/rafter_gray2bin.sv: n2 = g2, n1 = g2 ^ g1,
* n0 = g2 ^ g1 ^ g0); the name therm2bin and the pins are blocks.md's.
* Ports: c1..c7 (the bank's comparator outputs q), b0 b1 b2, vdd, vss, wscale (scales cw on
* every local net).
* Why Gray: each comparator's step moves one output bit only, so a late or metastable
*   comparator at the code's 1/0 boundary leaves the code at k-1 or k, whatever the capture
*   flop reads of that bit; in binary a late c2 (1 <-> 2) or c6 (5 <-> 6) moves b0 and b1
*   together, and a capture between their edges reads 3 (7 for c6), 3 and 4 being at the
*   DFE's threshold. c4 drives g2, c2 and c6 g1, c1 c3 c5 c7 g0.
* Stage 1, bubble cleanup:
*   t_k = MAJ(c_(k-1), c_k, c_(k+1)) with c0 = 1 and c8 = 0, so t1 = c1 + c2 (NOR + inverter),
*   t7 = c6 c7 (NAND + inverter), t2..t6 mirror majority gates. The gates give m_k = not t_k; an
*   inverter gives t_k where the encoder needs it (t1, t2, t4, t5).
*   Bubbles handled: any word one bit away from a clean code (the 36 single-bubble words). An
*   isolated wrong bit (its two neighbours, with c0=1 and c8=0, agree) is corrected exactly; a
*   wrong bit beside the 1/0 boundary (e.g. 1101000, equally 2 or 4 with one bit wrong) gives
*   the middle code (3). The cleaned word is a valid thermometer code for one bubble, so the
*   Gray code, decoded, is a binary encoder's code on all 8 clean and 36 single-bubble
*   words. Two or more bubbles are not handled (the decoded code then differs from a binary
*   encoder's on 45 of the 128 words).
*   A late comparator at the boundary (c_(k-1) = 1, c_(k+1) = 0) moves t_k alone: t_(k-1) =
*   MAJ(c_(k-2), 1, c_k) = 1 and t_(k+1) = MAJ(c_k, 0, c_(k+2)) = 0 hold whatever c_k does
*   (each gate is held by its two settled inputs, so it does not glitch either).
* Stage 2, Gray encoder of the cleaned code:
*   g2 = t4 ; g1 = t2 m6 ; g0 = t1 m3 + t5 m7
*   g2 = inverter of m4; g1 = not NAND(t2, m6); g0 = not AOI22(t1, m3; t5, m7).
*   Depth: cleanup gate, inverter, NAND/AOI22, output inverter (4 gates); the m_k inputs of
*   stage 2 skip the inverter. Each t_k and m_k reaches one output bit only.
* Sizes: 2 fins for the logic (each net carries 0.15 fF of wire, worth 3 fins of gate, so 1-fin
* gates are slow at ss); the b0 b1 b2 drivers have 3 fins for the demux4 capture flop and
* wire. Each input c_k drives 10 gates of 2 fins (~1 fF).
* Figures (tests/test_digital.py; tt / ss / ff):
*   delay (deck digital_therm2bin, worst input 50 % to last output 50 %): 22.4 / 28.9 /
*   18.7 ps (on the circuit of 732e554, which recorded it);
*   late comparator (deck digital_therm2bin_late): c2, c4 or c6 alone stepping between k-1
*   and k (10 ps and 100 ps edges, 150 ps at vdd/2) moved the other two pins by at most
*   0.1 / 0.2 / 0.1 mV, so the code read was k-1 or k throughout (recorded with 519bf36);
*   in circuit, the capture flops' slack on therm2bin's outputs is demux4.sp's (CI run of
*   15aedce: capture setup slack 58.8 / 60.0 / 58.4 ps).
* The binary encoder it replaced, and its figures: doc/design/therm2bin.md.
* slvt throughout. Each local net (m_k, t_k, stack nodes, y, b0..b2) carries {cw*wscale}.
.subckt therm2bin c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 vdd vss wscale=1
* ---- cleanup, k=1: m1 = NOR(c1, c2)
N1pa u1 c1 vdd vdd pmos_slvt l=20n nfin=2
N1pb m1 c2 u1 vdd pmos_slvt l=20n nfin=2
N1na m1 c1 vss vss nmos_slvt l=20n nfin=2
N1nb m1 c2 vss vss nmos_slvt l=20n nfin=2
* ---- k=2..6: m_k = not MAJ(c_(k-1), c_k, c_(k+1)), mirror gate (A,B,C) = (c_(k-1), c_(k+1), c_k)
* k=2 (A=c1 B=c3 C=c2)
N2pa pa2 c1 vdd vdd pmos_slvt l=20n nfin=2
N2pb m2 c3 pa2 vdd pmos_slvt l=20n nfin=2
N2pc pc2 c1 vdd vdd pmos_slvt l=20n nfin=2
N2pd pc2 c3 vdd vdd pmos_slvt l=20n nfin=2
N2pe m2 c2 pc2 vdd pmos_slvt l=20n nfin=2
N2na na2 c1 vss vss nmos_slvt l=20n nfin=2
N2nb m2 c3 na2 vss nmos_slvt l=20n nfin=2
N2nc nc2 c1 vss vss nmos_slvt l=20n nfin=2
N2nd nc2 c3 vss vss nmos_slvt l=20n nfin=2
N2ne m2 c2 nc2 vss nmos_slvt l=20n nfin=2
* k=3 (A=c2 B=c4 C=c3)
N3pa pa3 c2 vdd vdd pmos_slvt l=20n nfin=2
N3pb m3 c4 pa3 vdd pmos_slvt l=20n nfin=2
N3pc pc3 c2 vdd vdd pmos_slvt l=20n nfin=2
N3pd pc3 c4 vdd vdd pmos_slvt l=20n nfin=2
N3pe m3 c3 pc3 vdd pmos_slvt l=20n nfin=2
N3na na3 c2 vss vss nmos_slvt l=20n nfin=2
N3nb m3 c4 na3 vss nmos_slvt l=20n nfin=2
N3nc nc3 c2 vss vss nmos_slvt l=20n nfin=2
N3nd nc3 c4 vss vss nmos_slvt l=20n nfin=2
N3ne m3 c3 nc3 vss nmos_slvt l=20n nfin=2
* k=4 (A=c3 B=c5 C=c4)
N4pa pa4 c3 vdd vdd pmos_slvt l=20n nfin=2
N4pb m4 c5 pa4 vdd pmos_slvt l=20n nfin=2
N4pc pc4 c3 vdd vdd pmos_slvt l=20n nfin=2
N4pd pc4 c5 vdd vdd pmos_slvt l=20n nfin=2
N4pe m4 c4 pc4 vdd pmos_slvt l=20n nfin=2
N4na na4 c3 vss vss nmos_slvt l=20n nfin=2
N4nb m4 c5 na4 vss nmos_slvt l=20n nfin=2
N4nc nc4 c3 vss vss nmos_slvt l=20n nfin=2
N4nd nc4 c5 vss vss nmos_slvt l=20n nfin=2
N4ne m4 c4 nc4 vss nmos_slvt l=20n nfin=2
* k=5 (A=c4 B=c6 C=c5)
N5pa pa5 c4 vdd vdd pmos_slvt l=20n nfin=2
N5pb m5 c6 pa5 vdd pmos_slvt l=20n nfin=2
N5pc pc5 c4 vdd vdd pmos_slvt l=20n nfin=2
N5pd pc5 c6 vdd vdd pmos_slvt l=20n nfin=2
N5pe m5 c5 pc5 vdd pmos_slvt l=20n nfin=2
N5na na5 c4 vss vss nmos_slvt l=20n nfin=2
N5nb m5 c6 na5 vss nmos_slvt l=20n nfin=2
N5nc nc5 c4 vss vss nmos_slvt l=20n nfin=2
N5nd nc5 c6 vss vss nmos_slvt l=20n nfin=2
N5ne m5 c5 nc5 vss nmos_slvt l=20n nfin=2
* k=6 (A=c5 B=c7 C=c6)
N6pa pa6 c5 vdd vdd pmos_slvt l=20n nfin=2
N6pb m6 c7 pa6 vdd pmos_slvt l=20n nfin=2
N6pc pc6 c5 vdd vdd pmos_slvt l=20n nfin=2
N6pd pc6 c7 vdd vdd pmos_slvt l=20n nfin=2
N6pe m6 c6 pc6 vdd pmos_slvt l=20n nfin=2
N6na na6 c5 vss vss nmos_slvt l=20n nfin=2
N6nb m6 c7 na6 vss nmos_slvt l=20n nfin=2
N6nc nc6 c5 vss vss nmos_slvt l=20n nfin=2
N6nd nc6 c7 vss vss nmos_slvt l=20n nfin=2
N6ne m6 c6 nc6 vss nmos_slvt l=20n nfin=2
* ---- k=7: m7 = NAND(c6, c7)
N7pa m7 c6 vdd vdd pmos_slvt l=20n nfin=2
N7pb m7 c7 vdd vdd pmos_slvt l=20n nfin=2
N7na m7 c6 d7 vss nmos_slvt l=20n nfin=2
N7nb d7 c7 vss vss nmos_slvt l=20n nfin=2
* ---- t_k = not m_k where stage 2 takes t_k (t4 is g2 = b2, 3 fins)
NI1p t1 m1 vdd vdd pmos_slvt l=20n nfin=2
NI1n t1 m1 vss vss nmos_slvt l=20n nfin=2
NI2p t2 m2 vdd vdd pmos_slvt l=20n nfin=2
NI2n t2 m2 vss vss nmos_slvt l=20n nfin=2
NI4p b2 m4 vdd vdd pmos_slvt l=20n nfin=3
NI4n b2 m4 vss vss nmos_slvt l=20n nfin=3
NI5p t5 m5 vdd vdd pmos_slvt l=20n nfin=2
NI5n t5 m5 vss vss nmos_slvt l=20n nfin=2
* ---- g1 (b1): y = NAND(t2, m6) = not(t2 m6); b1 = not y
NB1pa y t2 vdd vdd pmos_slvt l=20n nfin=2
NB1pb y m6 vdd vdd pmos_slvt l=20n nfin=2
NB1na y t2 yn vss nmos_slvt l=20n nfin=2
NB1nb yn m6 vss vss nmos_slvt l=20n nfin=2
NB1op b1 y vdd vdd pmos_slvt l=20n nfin=3
NB1on b1 y vss vss nmos_slvt l=20n nfin=3
* ---- g0 (b0): y0 = AOI22(t1, m3; t5, m7) = not(t1 m3 + t5 m7); b0 = not y0
NC1pa y0p t1 vdd vdd pmos_slvt l=20n nfin=2
NC1pb y0p m3 vdd vdd pmos_slvt l=20n nfin=2
NC1pc y0 t5 y0p vdd pmos_slvt l=20n nfin=2
NC1pd y0 m7 y0p vdd pmos_slvt l=20n nfin=2
NC1na y0 t1 y0a vss nmos_slvt l=20n nfin=2
NC1nb y0a m3 vss vss nmos_slvt l=20n nfin=2
NC1nc y0 t5 y0b vss nmos_slvt l=20n nfin=2
NC1nd y0b m7 vss vss nmos_slvt l=20n nfin=2
NC2p b0 y0 vdd vdd pmos_slvt l=20n nfin=3
NC2n b0 y0 vss vss nmos_slvt l=20n nfin=3
* ---- wire capacitance on every local net
Cw01 u1 vss {cw*wscale}
Cw02 m1 vss {cw*wscale}
Cw03 pa2 vss {cw*wscale}
Cw04 pc2 vss {cw*wscale}
Cw05 na2 vss {cw*wscale}
Cw06 nc2 vss {cw*wscale}
Cw07 m2 vss {cw*wscale}
Cw08 pa3 vss {cw*wscale}
Cw09 pc3 vss {cw*wscale}
Cw10 na3 vss {cw*wscale}
Cw11 nc3 vss {cw*wscale}
Cw12 m3 vss {cw*wscale}
Cw13 pa4 vss {cw*wscale}
Cw14 pc4 vss {cw*wscale}
Cw15 na4 vss {cw*wscale}
Cw16 nc4 vss {cw*wscale}
Cw17 m4 vss {cw*wscale}
Cw18 pa5 vss {cw*wscale}
Cw19 pc5 vss {cw*wscale}
Cw20 na5 vss {cw*wscale}
Cw21 nc5 vss {cw*wscale}
Cw22 m5 vss {cw*wscale}
Cw23 pa6 vss {cw*wscale}
Cw24 pc6 vss {cw*wscale}
Cw25 na6 vss {cw*wscale}
Cw26 nc6 vss {cw*wscale}
Cw27 m6 vss {cw*wscale}
Cw28 d7 vss {cw*wscale}
Cw29 m7 vss {cw*wscale}
Cw30 t1 vss {cw*wscale}
Cw31 t2 vss {cw*wscale}
Cw32 b2 vss {cw*wscale}
Cw33 t5 vss {cw*wscale}
Cw34 yn vss {cw*wscale}
Cw35 y vss {cw*wscale}
Cw36 b1 vss {cw*wscale}
Cw37 y0p vss {cw*wscale}
Cw38 y0a vss {cw*wscale}
Cw39 y0b vss {cw*wscale}
Cw40 y0 vss {cw*wscale}
Cw41 b0 vss {cw*wscale}
.ends therm2bin
