* demux4: 1:4 demultiplexer of one bank's 3-bit codes (parent: tspc_dff and clkbuf only).
* ck:  this bank's demux clock (lane: clkbuf of ck0 for bank a, of ck180 for bank b), rising
*      one half period after this bank's comparators fired.
* ckw: the 1.5 GHz word clock from clkdiv4.
* Structure: 24 flops (8 per code bit k = 0..2) and one clkbuf, 272 devices (the first demux4 had
* 27 flops and two clkbufs, 367 devices; every device is evaluated at every time point of the
* lane's transient, whether it switches or not, doc/failures.md):
*   shift    s1_k = dff(b_k), s2_k = dff(s1_k), s3_k = dff(s2_k), s4_k = dff(s3_k), all on
*                   ckd = clkbuf(ck), a 4-deep shift register at 6 GHz whose first stage is
*                   the capture (s4 the oldest code).
*   output   q0_k = dff(s4_k), q1_k = dff(s3_k), q2_k = dff(s2_k), q3_k = dff(s1_k) on ckw,
*                   so slot 0 is the oldest; outputs change one clock-to-q after ckw rises.
* ckd = clkbuf 1 8 1 16 (the 1-fin third stage into 16 fins is the delay; 16 fins drive the
*   12 clock pins, 108 fins, and wire): 36.5 / 43.6 / 32.4 ps after ck (tt/ss/ff). With ck =
*   clkbuf(2 4 8 16) the capture is 50.1 / 60.2 / 44.1 ps after the ideal phase edge, T/2 + 50 ps
*   after the comparator phase at tt, where the code from the comparator (20-40 ps after its
*   buffered clock) and therm2bin (<= 37 ps at ss) has settled; the next code comes one period
*   later (deck digital_clockplan).
*   Ideal codes arriving up to 128 ps after the ideal comparator phase edge were captured in
*   their own period at tt, 129 ps not, and so were all earlier ones down to 1.5 ps (deck
*   digital_clockplan with tcode swept); ss and ff were not swept (the first demux4 took codes
*   up to 136 / 148 / 128 ps).
* The whole register is on ckd, so the ckw window depends only on ckd: ckw must rise after
*   bank b's shift update and before bank a's, half a period later (clkdiv4 puts it there).
* Latency: the first demux4 captured on a delayed clock into a row of its own and shifted on
*   ck, so its codes took one clock period (two bits of the lane) more to reach the outputs;
*   the word order is the same.
* Loads: ckd drives 12 flop clock pins; ck drives one 1-fin clkbuf input; ckw drives 12.
* Hold: s2..s4 take their d from the flop before them on the same ckd, whose clock-to-q was
*   their whole hold gap (bench/tspc_margin.py at 945526b: hold slack 7.4 / 8.8 / 6.4 ps at
*   tt / ss / ff, 11.7 ps at ss with doubled wires, on a 13.4 ps 20-80 % ckd edge at ss).
*   s1..s3 take cq = 1.5 fF (tspc_dff's extra q load), a delay where setup is free (about
*   150 ps): with tspc_dff's 1-fin stage 3, shift hold slack 19.5 / 25.9 / 15.6 ps and 30.3 ps
*   at ss with doubled wires (tspc_margin, 945526b + this change; 1 fF had given 21.9 ps at
*   ss). s4 only feeds xo0 on ckw, and the xo flops feed the ports: no extra load. The output
*   register's hold (bank a's shift update after ckw) and setup (bank b's before ckw) are set
*   by where ckw rises (clkdiv4).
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
