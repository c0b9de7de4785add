* demux4: 1:4 demultiplexer of one bank's 3-bit codes (parent: tspc_dff and clkbuf only).
* Ports
*   b0 b1 b2   the bank's Gray code from therm2bin (b2 the MSB)
*   ck         this bank's demux clock (lane: clkbuf of ck0 for bank a, of ck180 for bank b),
*              rising one half period after this bank's comparators fired
*   ckw        the 1.5 GHz word clock from clkdiv4
*   qS_k       slot S = 0..3 (0 the oldest code), bit k = 0..2, changing one clock-to-q after
*              ckw rises
*   vdd vss, wscale (passed to every leaf)
* Structure: 24 flops (8 per code bit k = 0..2) and one clkbuf, 272 devices (every device is
* evaluated at every time point of the lane's transient, whether it switches or not,
* doc/failures.md):
*   shift    s1_k = dff(b_k), s2_k = dff(s1_k), s3_k = dff(s2_k), s4_k = dff(s3_k), all on
*                   ckd = clkbuf(ck), a 4-deep shift register at 6 GHz whose first stage is
*                   the capture (s4 the oldest code).
*   output   q0_k = dff(s4_k), q1_k = dff(s3_k), q2_k = dff(s2_k), q3_k = dff(s1_k) on ckw,
*                   so slot 0 is the oldest.
* ckd = clkbuf 1 8 1 16 (the 1-fin third stage into 16 fins is the delay; 16 fins drive the
*   12 clock pins, 108 fins, and wire). With ck = clkbuf(2 4 8 16) the capture comes about
*   T/2 + 50 ps after the comparator phase at tt, where the code from the comparator and
*   therm2bin has settled; the next code comes one period later (deck digital_clockplan).
* The whole register is on ckd, so the ckw window depends only on ckd: ckw must rise after
*   bank b's shift update and before bank a's, half a period later (clkdiv4 puts it there).
* Loads: ckd drives 12 flop clock pins; ck drives one 1-fin clkbuf input; ckw drives 12.
* Hold: s2..s4 take their d from the flop before them on the same ckd, whose clock-to-q is
*   their whole hold gap. s1..s3 take cq = 1.5 fF (tspc_dff's extra q load), a delay where
*   setup is free (about 150 ps). s4 only feeds xo0 on ckw, and the xo flops feed the ports:
*   no extra load. The output register's hold (bank a's shift update after ckw) and setup
*   (bank b's before ckw) are set by where ckw rises (clkdiv4.sp gives them).
* Figures (the CI run of 15aedce, bench/tspc_margin.py in the blocks bench at tt / ss / ff
* and in the lane bench at ss with wire_th = 2, every wire doubled, in brackets;
* `signoff sim signoff/rafter.toml blocks --corner C`):
*   shift hold slack              19.5 / 25.3 / 15.6 ps (30.3), tspc_shift_*_hold_rise_*
*   capture (from therm2bin) hold 97.9 / 92.8 / 100.2 ps, setup 58.8 / 60.0 / 58.4 ps,
*                                 tspc_capture_*
*   ckd's 20-80 % edge            10.1 / 12.9 / 8.9 ps (13.4), tspc_edge_ckd_a_ps
* The earlier demux4 and its figures: doc/design/demux4.md.
* No capacitors here: every net of this parent is a leaf output and carries its leaf's cw.
.subckt demux4 b0 b1 b2 ck ckw q0_0 q0_1 q0_2 q1_0 q1_1 q1_2 q2_0 q2_1 q2_2 q3_0 q3_1 q3_2 vdd vss wscale=1
xckd ck ckd vdd vss clkbuf nf1=1 nf2=8 nf3=1 nf4=16 wscale={wscale}
* shift register (its first stage captures the code)
xs10 b0 ckd s1_0 s1b_0 vdd vss tspc_dff wscale={wscale} cq=1.5f
xs11 b1 ckd s1_1 s1b_1 vdd vss tspc_dff wscale={wscale} cq=1.5f
xs12 b2 ckd s1_2 s1b_2 vdd vss tspc_dff wscale={wscale} cq=1.5f
xs20 s1_0 ckd s2_0 s2b_0 vdd vss tspc_dff wscale={wscale} cq=1.5f
xs21 s1_1 ckd s2_1 s2b_1 vdd vss tspc_dff wscale={wscale} cq=1.5f
xs22 s1_2 ckd s2_2 s2b_2 vdd vss tspc_dff wscale={wscale} cq=1.5f
xs30 s2_0 ckd s3_0 s3b_0 vdd vss tspc_dff wscale={wscale} cq=1.5f
xs31 s2_1 ckd s3_1 s3b_1 vdd vss tspc_dff wscale={wscale} cq=1.5f
xs32 s2_2 ckd s3_2 s3b_2 vdd vss tspc_dff wscale={wscale} cq=1.5f
xs40 s3_0 ckd s4_0 s4b_0 vdd vss tspc_dff wscale={wscale}
xs41 s3_1 ckd s4_1 s4b_1 vdd vss tspc_dff wscale={wscale}
xs42 s3_2 ckd s4_2 s4b_2 vdd vss tspc_dff wscale={wscale}
* output register (slot 0 = oldest = s4)
xo00 s4_0 ckw q0_0 qb0_0 vdd vss tspc_dff wscale={wscale}
xo01 s4_1 ckw q0_1 qb0_1 vdd vss tspc_dff wscale={wscale}
xo02 s4_2 ckw q0_2 qb0_2 vdd vss tspc_dff wscale={wscale}
xo10 s3_0 ckw q1_0 qb1_0 vdd vss tspc_dff wscale={wscale}
xo11 s3_1 ckw q1_1 qb1_1 vdd vss tspc_dff wscale={wscale}
xo12 s3_2 ckw q1_2 qb1_2 vdd vss tspc_dff wscale={wscale}
xo20 s2_0 ckw q2_0 qb2_0 vdd vss tspc_dff wscale={wscale}
xo21 s2_1 ckw q2_1 qb2_1 vdd vss tspc_dff wscale={wscale}
xo22 s2_2 ckw q2_2 qb2_2 vdd vss tspc_dff wscale={wscale}
xo30 s1_0 ckw q3_0 qb3_0 vdd vss tspc_dff wscale={wscale}
xo31 s1_1 ckw q3_1 qb3_1 vdd vss tspc_dff wscale={wscale}
xo32 s1_2 ckw q3_2 qb3_2 vdd vss tspc_dff wscale={wscale}
.ends demux4
