* flash_bank: one 3-bit flash bank of RAFTER (parent: instances of leaf blocks only).
*
* Topology: ref_ladder (taps r1..r7, 18 mV apart around r4 = 0.48 vdd, current mirrored from
* vbn, stopped by cal) - seven sa_comp, comparator k with (rp, rn) = (r_k, r_8-k), i.e. a
* threshold of (k - 4) x 36 mV on inp - inn, trim tk_0..tk_4 (tk_4 the MSB, code 16 = no
* correction), clocked by ck (the bank's buffered comparator clock: evaluate while high) -
* therm2bin (c1..c7 = comparator outputs q, c1 the lowest threshold) to the Gray code of the
* count on b2 b1 b0 (one pin moves a comparator step; the logic decodes it to binary).
* Codes (as counts): 0 when inp - inn is below comparator 1's switching point ... 7 above
* comparator 7's; nominally -108 ... +108 mV, each threshold (k - 4) x 36 mV times comparator
* k's reference weight (about 0.95 to 1.04 at the corners, ref_ladder.sp's Anchor) plus its
* trimmed offset. The model takes each comparator's point as measured with its ladder live
* (bench/fit_decks.py fit_live).
* The leaves put {cw*wscale} on every net of this cell (taps, c_k, cb_k, b0..b2); the qb
* outputs cb1..cb7 are left unloaded.
.subckt flash_bank inp inn ck cal vbn t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0
+ t3_1 t3_2 t3_3 t3_4 t4_0 t4_1 t4_2 t4_3 t4_4 t5_0 t5_1 t5_2 t5_3 t5_4 t6_0 t6_1 t6_2 t6_3
+ t6_4 t7_0 t7_1 t7_2 t7_3 t7_4 b0 b1 b2 vdd vss
+ wscale=1
Xlad vbn cal r1 r2 r3 r4 r5 r6 r7 vdd vss ref_ladder wscale={wscale}
Xc1 inp inn r1 r7 ck t1_0 t1_1 t1_2 t1_3 t1_4 c1 cb1 vdd vss sa_comp wscale={wscale}
Xc2 inp inn r2 r6 ck t2_0 t2_1 t2_2 t2_3 t2_4 c2 cb2 vdd vss sa_comp wscale={wscale}
Xc3 inp inn r3 r5 ck t3_0 t3_1 t3_2 t3_3 t3_4 c3 cb3 vdd vss sa_comp wscale={wscale}
Xc4 inp inn r4 r4 ck t4_0 t4_1 t4_2 t4_3 t4_4 c4 cb4 vdd vss sa_comp wscale={wscale}
Xc5 inp inn r5 r3 ck t5_0 t5_1 t5_2 t5_3 t5_4 c5 cb5 vdd vss sa_comp wscale={wscale}
Xc6 inp inn r6 r2 ck t6_0 t6_1 t6_2 t6_3 t6_4 c6 cb6 vdd vss sa_comp wscale={wscale}
Xc7 inp inn r7 r1 ck t7_0 t7_1 t7_2 t7_3 t7_4 c7 cb7 vdd vss sa_comp wscale={wscale}
Xenc c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 vdd vss therm2bin wscale={wscale}
.ends flash_bank
