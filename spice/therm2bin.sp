* therm2bin: static CMOS 7-bit thermometer (c1 lowest threshold) to 3-bit binary (b2 MSB),
* tolerant of a single bubble.
* Stage 1, bubble cleanup: t_k = MAJ(c_(k-1), c_k, c_(k+1)) with c0 = 1 and c8 = 0, so
*   t1 = c1 + c2 (NOR + inverter), t7 = c6 c7 (NAND + inverter), t2..t6 mirror majority
*   gates. The gates give m_k = not t_k; an inverter gives t_k.
*   Bubbles handled: any word one bit away from a clean code. An isolated wrong bit (its two
*   neighbours, with c0=1 and c8=0, agree) is corrected exactly; a wrong bit beside the 1/0
*   boundary (e.g. 1101000, equally 2 or 4 with one bit wrong) gives the middle code (3).
*   The cleaned word is always a valid thermometer code for one bubble. Two or more bubbles
*   are not handled.
* Stage 2, encoder of the cleaned code:
*   b2 = t4 ; b1 = t2 m4 + t6 ; b0 = t1 m2 + t3 m4 + t5 m6 + t7
*   b1 = not AOI21(t2, m4; t6); b0 = NAND(AOI22(t1, m2; t3, m4), AOI21(t5, m6; t7)).
*   Depth: cleanup gate, inverter, AOI, NAND/inverter (4 gates); at most 2 in series.
* Sizes: 2 fins for the logic (each net carries 0.15 fF of wire, worth 3 fins of gate, so 1-fin
* gates were slow: 50 ps worst case at ss); the b0 b1 b2 drivers have 3 fins for the demux4
* capture flop and wire. Each input c_k drives 10 gates of 2 fins (~1 fF).
* Measured (deck digital_therm2bin, worst input 50 % to last output 50 %): 29 / 37 / 25 ps at
* tt / ss / ff. About 9.4 uW at tt with a random clean code every 6 GHz cycle.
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
* ---- t_k = not m_k (t4 is b2, 2 fins)
NI1p t1 m1 vdd vdd pmos_slvt l=20n nfin=2
NI1n t1 m1 vss vss nmos_slvt l=20n nfin=2
NI2p t2 m2 vdd vdd pmos_slvt l=20n nfin=2
NI2n t2 m2 vss vss nmos_slvt l=20n nfin=2
NI3p t3 m3 vdd vdd pmos_slvt l=20n nfin=2
NI3n t3 m3 vss vss nmos_slvt l=20n nfin=2
NI4p b2 m4 vdd vdd pmos_slvt l=20n nfin=3
NI4n b2 m4 vss vss nmos_slvt l=20n nfin=3
NI5p t5 m5 vdd vdd pmos_slvt l=20n nfin=2
NI5n t5 m5 vss vss nmos_slvt l=20n nfin=2
NI6p t6 m6 vdd vdd pmos_slvt l=20n nfin=2
NI6n t6 m6 vss vss nmos_slvt l=20n nfin=2
NI7p t7 m7 vdd vdd pmos_slvt l=20n nfin=2
NI7n t7 m7 vss vss nmos_slvt l=20n nfin=2
* ---- b1: y = AOI21(t2, m4; t6) = not(t2 m4 + t6); b1 = not y
NB1pa yp t2 vdd vdd pmos_slvt l=20n nfin=2
NB1pb yp m4 vdd vdd pmos_slvt l=20n nfin=2
NB1pc y t6 yp vdd pmos_slvt l=20n nfin=2
NB1na y t2 yn vss nmos_slvt l=20n nfin=2
NB1nb yn m4 vss vss nmos_slvt l=20n nfin=2
NB1nc y t6 vss vss nmos_slvt l=20n nfin=2
NB1op b1 y vdd vdd pmos_slvt l=20n nfin=3
NB1on b1 y vss vss nmos_slvt l=20n nfin=3
* ---- b0: y1 = AOI22(t1, m2; t3, m4), y2 = AOI21(t5, m6; t7), b0 = NAND(y1, y2)
NC1pa y1p t1 vdd vdd pmos_slvt l=20n nfin=2
NC1pb y1p m2 vdd vdd pmos_slvt l=20n nfin=2
NC1pc y1 t3 y1p vdd pmos_slvt l=20n nfin=2
NC1pd y1 m4 y1p vdd pmos_slvt l=20n nfin=2
NC1na y1 t1 y1a vss nmos_slvt l=20n nfin=2
NC1nb y1a m2 vss vss nmos_slvt l=20n nfin=2
NC1nc y1 t3 y1b vss nmos_slvt l=20n nfin=2
NC1nd y1b m4 vss vss nmos_slvt l=20n nfin=2
NC2pa y2p t5 vdd vdd pmos_slvt l=20n nfin=2
NC2pb y2p m6 vdd vdd pmos_slvt l=20n nfin=2
NC2pc y2 t7 y2p vdd pmos_slvt l=20n nfin=2
NC2na y2 t5 y2a vss nmos_slvt l=20n nfin=2
NC2nb y2a m6 vss vss nmos_slvt l=20n nfin=2
NC2nc y2 t7 vss vss nmos_slvt l=20n nfin=2
NC3pa b0 y1 vdd vdd pmos_slvt l=20n nfin=3
NC3pb b0 y2 vdd vdd pmos_slvt l=20n nfin=3
NC3na b0 y1 b0n vss nmos_slvt l=20n nfin=3
NC3nb b0n y2 vss vss nmos_slvt l=20n nfin=3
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
Cw32 t3 vss {cw*wscale}
Cw33 b2 vss {cw*wscale}
Cw34 t5 vss {cw*wscale}
Cw35 t6 vss {cw*wscale}
Cw36 t7 vss {cw*wscale}
Cw37 yp vss {cw*wscale}
Cw38 yn vss {cw*wscale}
Cw39 y vss {cw*wscale}
Cw40 b1 vss {cw*wscale}
Cw41 y1p vss {cw*wscale}
Cw42 y1a vss {cw*wscale}
Cw43 y1b vss {cw*wscale}
Cw44 y1 vss {cw*wscale}
Cw45 y2p vss {cw*wscale}
Cw46 y2a vss {cw*wscale}
Cw47 y2 vss {cw*wscale}
Cw48 b0n vss {cw*wscale}
Cw49 b0 vss {cw*wscale}
.ends therm2bin
