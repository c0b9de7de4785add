* th: differential CMOS track-and-hold of RAFTER, one a bank (hand-written, ASAP7 pre-layout).
*
* Ports
*   inp inn     input: rx_buf's outputs
*   ck          the bank's th clock (clkbuf 4 8 12 24 nf3n=4 in the lane): track while high,
*               hold from its falling edge
*   outp outn   the hold nodes, into the bank's seven sa_comp
*   vdd vss     supplies
*   wscale      scales cw on every local net (outp, outn, ckb, ckt); the lane passes wire_th
*
* Function: outp/outn follow inp/inn while ck is high and hold the value at ck falling.
*
* Topology (per side): a transmission gate from inp to outp, NMOS Nswp (gate ckt) beside PMOS
* Npswp (gate ckb); hold capacitor Chp from outp to vss; two half-size dummies on outp with
* drain and source tied, NMOS Ndmp (gate ckb) and PMOS Npdmp (gate ckt). The side n is the
* mirror image. When ck falls each switch releases its channel charge, about half of it onto
* outp, and couples its gate overlap; the dummy of the same type, switching on at the same
* time with the opposite edge, takes that charge back (the NMOS's and the PMOS's charges are
* of opposite sign, so what the dummies miss partly cancels too).
* The two gate signals are made here from ck by a matched pair of paths, so that the NMOS and
* the PMOS turn off together whatever the signal level:
*   ckb = not ck, inverter Nckn/Nckp;
*   ckt = ck through an always-on pass gate Ndln/Ndlp (gates at vdd and vss), whose delay
*         into the NMOS gates stands for the inverter's into the PMOS gates.
* Why a transmission gate and not an NMOS alone: the buffer's output common mode is vdd/2,
* so at the signal's top (CM + 70 mV) an NMOS keeps only 36 / 22 / 54 mV of Vgs - vth at
* tt / ss / ff (th_ov_n_mv_hi below); the PMOS conducts best where the NMOS is weakest.
*
* Sizes and their reasons
*   Nswp/Nswn 32 and Npswp/Npswn 32 slvt fins: a low on-resistance, nearly flat over the
*   swing (th_ron_* below); more fins add little bandwidth (the buffer's 252 ohm and the hold
*   capacitance dominate) and more charge (doc/design/th.md).
*   Ndmp/Ndmn 16 and Npdmp/Npdmn 16 fins: half of each switch (half its channel charge).
*   Nckn/Nckp 24 fins into 48 fins of gates (the PMOS switches and NMOS dummies); Ndln/Ndlp 8
*   fins: the pass gate's delay matches the inverter's, so the PMOS turns off about 1 ps
*   after the NMOS (th_skew_* below) and the two banks' switches do not overlap.
*   Chp/Chn 14 fF (cscale): the comparators' kick-back is shared with the hold node, so the
*   held fraction after the comparator clock rises with the capacitance and the hold node's
*   bandwidth falls with it; 14 fF meets the aim of 0.9 at tt and ss but not at ff, where
*   about 26 fF would be needed, for about 9 GHz at ss: the ss bandwidth is the limit
*   (doc/design/th.md). kT/C about 0.5 mV rms a side.
*
* Figures, tt / ss / ff (in brackets ss with wire_th = 2): the CI run of 15aedce, the blocks
* bench's th_* lines (the lane bench's at ss with wire_th = 2); bench/th_margin.py on this
* file with rx_buf from an ideal source at the ctle's output common mode and the lane's
* clock chains, bank a into a flash bank at code 16 (`signoff sim signoff/rafter.toml blocks
* --corner C`):
*   held fraction at the comparator clock   0.928 / 0.953 / 0.886 (0.954) (held_fraction_clk)
*   held fraction 20 ps after it            0.905 / 0.942 / 0.858 (0.942) (held_fraction_20ps)
*   hold node -3 dB, tracking               20.4 / 15.0 / 27.3 GHz (14.8) (th_bw_ghz)
*   gap between one bank's switch stopping and the other's starting (-th_overlap_ps)
*                                           4.73 / 3.64 / 4.55 ps (3.83)
*   track time                              74.7 / 74.8 / 75.8 ps (74.4) (th_track_ps)
*   comparator clock after the later switch device stops 10.0 / 10.7 / 9.4 ps (9.0)
*   PMOS less NMOS turn-off (th_skew_ps)    1.06 / 1.29 / 0.83 ps on average (1.33), -0.13
*                                           to 2.30 / -0.37 to 2.95 / -0.32 to 1.87 ps over
*                                           the edges, rising 1.56 / 2.29 / 1.39 ps per 100 mV
*                                           of the held level
*   Vgs - vth NMOS / PMOS at CM - 70 / CM / CM + 70 mV (th_ov_*): tt 176 / 86, 106 / 156,
*                                           36 / 226 mV; ss 162 / 110, 92 / 180, 22 / 250;
*                                           ff 194 / 84, 124 / 154, 54 / 224; the gate's
*                                           figure (th_ov_gate_mv) 156 / 162 / 154 mV
*   on-resistance of one side, Vds 5 mV     165-191 / 233-284 / 123-133 ohm over the swing
*                                           (th_ron_ohm_*; spread 1.15 / 1.22 / 1.09)
*   hold gain (th_hold_gain)                1.059 / 1.029 / 1.088
*   residual of the held value              0.28 / 0.42 / 0.44 mV rms (0.39) (th_track_error_mv)
*   held common mode at the hold edge       0.363 / 0.347 / 0.378 V (th_cm_hold_v); against
*                                           the ladder's r4 +15.4 / +18.2 / +7.8 mV at the
*                                           comparator clock, -4.9 / +2.9 / -17.5 mV 20 ps
*                                           after it (the comparators' common-mode kick-back,
*                                           th_cm_drop_mv 25.1 / 21.4 / 31.8 mV)
*   the other bank's switch turning on moves the buffer output by 57.3 / 49.2 / 59.0 mV rms
*   differential (81.2 / 70.2 / 83.2 mV at most) and its common mode by up to 15.4 / 14.0 /
*   18.4 mV (th_jump_*): the hold node's charge shared with the buffer, settling within the
*   track.
* The lane on it (the same run's lane bench, `signoff sim signoff/rafter.toml lane --corner
* C`): 0 errors in 272 / 256 / 256 bits (0 in 256), eye_mv 115.5 / 98.8 / 106.5 mV (98.4),
* margin_mv 46.5 / 40.6 / 47.1 mV (39.2).
* Sizes tried, their figures and the block's history: doc/design/th.md.
.subckt th inp inn ck outp outn vdd vss wscale=1
Nckn ckb ck vss vss nmos_slvt l=20n nfin=24
Nckp ckb ck vdd vdd pmos_slvt l=20n nfin=24
Ndln ck vdd ckt vss nmos_slvt l=20n nfin=8
Ndlp ck vss ckt vdd pmos_slvt l=20n nfin=8
Nswp inp ckt outp vss nmos_slvt l=20n nfin=32
Nswn inn ckt outn vss nmos_slvt l=20n nfin=32
Npswp inp ckb outp vdd pmos_slvt l=20n nfin=32
Npswn inn ckb outn vdd pmos_slvt l=20n nfin=32
Ndmp outp ckb outp vss nmos_slvt l=20n nfin=16
Ndmn outn ckb outn vss nmos_slvt l=20n nfin=16
Npdmp outp ckt outp vdd pmos_slvt l=20n nfin=16
Npdmn outn ckt outn vdd pmos_slvt l=20n nfin=16
Chp outp vss {14f*cscale}
Chn outn vss {14f*cscale}
Cw1 outp vss {cw*wscale}
Cw2 outn vss {cw*wscale}
Cw3 ckb vss {cw*wscale}
Cw4 ckt vss {cw*wscale}
.ends th
