* th: differential NMOS track-and-hold (hand-written, ASAP7 pre-layout, part h3).
*
* Function: outp/outn follow inp/inn while ck is high and hold the value at ck falling.
*
* Topology (per side): series switch Nswp (inp -> outp, gate ck); hold capacitor Chp from
* outp to vss; half-size dummy Ndmp with drain and source on outp, gate ckb = not ck (local
* inverter Nckn/Nckp). When ck falls the main switch releases its channel charge, about half
* of it onto outp, and couples its gate-drain overlap; the dummy, switching on at the same
* time, takes the same charge back. The side n is the mirror image.
*
* Sizes
*   Nswp/Nswn 48 slvt fins: the input common mode is about 0.40 V (0.365-0.435 V over
*   corners from rx_buf) and vdd is 0.665-0.735 V, so the switch works with only 0.2-0.35 V
*   of gate drive; one slvt fin is 12 kohm at tt and 20-35 kohm at ss near 0.40-0.45 V.
*   48 fins give about 0.4 kohm at ss (0.25 kohm at tt).
*   Chp/Chn 5 fF (cscale): with the seven comparator inputs (about 2 fF per side) and the
*   dummy the hold node is about 9 fF; kT/C noise 0.9 mV rms per side. A larger capacitor
*   slows tracking at ss; a smaller one lets the comparators' kick-back compress the held
*   signal more (see the report). Kept at 5 fF in issue 14 (the comparators' own
*   neutralisation is the other way to the kick-back): bench/th_margin.py at tt with Chp/Chn
*   at 5 / 7 / 9 fF read held_fraction_clk 0.857 / 0.887 / 0.907 and held_fraction_20ps
*   0.807 / 0.847 / 0.871, for a tracking hold node's -3 dB (th_bw_ghz) of 38.9 / 31.5 /
*   26.4 GHz, a buffer jump of 46.5 / 50.0 / 54.0 mV rms and a held-value residual of 0.22 /
*   0.37 / 0.48 mV rms (standalone runs of the tree of this change with Ch edited).
*   Ndmp/Ndmn 24 fins (half of the switch).
*   Nckn/Nckp 8 fins: drive the two dummies (about 3 fF) with an edge close to ck's.
* In the lane (bench/th_margin.py at tt, issue 14): the clocks do not overlap (clkbuf.sp,
* nf3n), the switch conducts 76.4 ps a period; the hold edge leaves the held differential at
* 1.07 times the buffer's (a gain, residual 0.22 mV rms); the comparators' kick-back leaves
* 0.86 of it at their clock's rise and 0.81 20 ps later (held_fraction_clk, _20ps); the other
* bank's switch turning on moves the buffer output by 47 mV rms (67 mV at most), mostly the
* charge of its hold node shared with the buffer, which settles within the track.
* Input capacitance while tracking about 9 fF per side (ck high, comparators in reset);
* under 0.6 fF while holding.
* Every local net (outp, outn, ckb) carries {cw*wscale}; the lane passes wscale={wire_th}.
.subckt th inp inn ck outp outn vdd vss wscale=1
Nckn ckb ck vss vss nmos_slvt l=20n nfin=8
Nckp ckb ck vdd vdd pmos_slvt l=20n nfin=8
Nswp inp ck outp vss nmos_slvt l=20n nfin=48
Nswn inn ck outn vss nmos_slvt l=20n nfin=48
Ndmp outp ckb outp vss nmos_slvt l=20n nfin=24
Ndmn outn ckb outn vss nmos_slvt l=20n nfin=24
Chp outp vss {5f*cscale}
Chn outn vss {5f*cscale}
Cw1 outp vss {cw*wscale}
Cw2 outn vss {cw*wscale}
Cw3 ckb vss {cw*wscale}
.ends th
