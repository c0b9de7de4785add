* tspc_dff: true single-phase clocked D flip-flop, rising edge (Yuan-Svensson 9T core, 11T).
* Ports: d, ck, q, qb (stage 3's node), vdd, vss; parameters wscale (scales cw on each local
* net), cq and cqb (extra load on q and qb, default 0).
* Stage 1 (ck low: a = not d; ck high: a can only fall):  N1p/N2p series pull-up, N1n pull-down.
* Stage 2 (ck low: b precharged high; ck high: b = not a):  N3p precharge, N2n/N3n series.
* Stage 3 (ck high: qb = not b; ck low: qb holds):          N4p pull-up, N4n/N5n series.
* Output: q = not qb (static inverter N6p/N6n).
* qb is stage 3's own node (the core's inverted output), not a second inverter: the demux4
* flops leave qb unused and clkdiv4 takes it as the Johnson counter's feedback, so a qb
* inverter would cost two devices a flop for nothing (every device is evaluated at every
* time point of the lane's transient). qb is driven while ck is high and dynamic while ck is low
* (it then holds for half a clock period), and it carries the TSPC dip below (stage 3 pulls
* down until b falls): use q where a static output is needed.
* Sizes and their reasons
*   All slvt (fast at ss, 0.665 V / 100 C).
*   Stage 1 pull-up 2+2 fins in series: a must rise before the edge when d=0, which sets the
*   setup time; N1n 1 fin only has to pull a down.
*   Stage 2 pull-down (3+3 fins) is stronger than the stage 3 pull-down (1+1) so that b falls
*   before qb dips far when the flop keeps q=0 (the TSPC glitch, measured below).
*   Stage 3 1 fin each (N4p, and N4n/N5n 1+1): the flop's clock-to-q is the next flop's hold
*   gap in the shift register and the divider, whose stages share one clock net; the weak
*   stage 3 delays qb, and so q, after the edge, where setup is free (these stages' setup
*   gaps are about 150 ps). It also takes a fin of clock gate off every flop.
*   q inverter 2 fins (drives a flop d pin, or a clkbuf input, plus wire).
*   Clock pins: N2p N3p N3n N4n, 8 fins of gate in all.
*   cq, cqb: for a flop whose q or qb feeds a stage on the same clock: a delay in the data
*   path where setup is free. demux4 gives its shift stages s1..s3 cq = 1.5 fF, clkdiv4 gives
*   f1 cq = 2 fF and f2 cqb = 1 fF (their headers give the slacks).
* Start state: every bench phase is low at t = 0, so every flop starts in its ck-low state:
* b precharged, and qb and s2 floating (only leakage sets them, and the lane's operating point
* then needed a different method at each corner, doc/failures.md). `.ic` starts qb at 0 (q = 1)
* and s2 at 0 (it is discharged at every rising edge); with it the lane's operating point
* converges by dynamic gmin stepping at tt, ss and ff. A deck's own `.ic` on these nodes (the
* divider test forces its states so) replaces this one.
* Figures
*   In circuit (the CI run of 15aedce, bench/tspc_margin.py in the blocks bench, on demux4's
*   capture clock ckd, tt / ss / ff): the flop's setup 2.5 / 4.4 / 2.5 ps with d rising,
*   9.1 / 11.9 / 7.2 ps with d falling; hold 0.6 / 0.6 / 0.6 ps and -5.6 / -6.2 / -3.8 ps.
*   Standalone (measured at c240556 with tests/test_digital.py at tt: test_tspc_characterise,
*   deck digital_tspc_timing: clock from clkbuf 2 4 8 16 with 12 flops, q load 0.5 fF, qb
*   unloaded): clock-to-q 13.2 ps (q rising), 15.2 ps (q falling); setup 6.6 ps (d=0, 10 %
*   clock-to-q push-out; capture fails below 4.8 ps; d=1 0.9 ps); hold 2.3 ps (d=0; d=1
*   -4.7 ps); and (deck digital_tspc, test_tspc_captures_0_and_1_at_6ghz, tt / ss / ff) q
*   rises by 6.5 / 9.9 / 6.8 mV when the flop keeps 0, and clock-to-q at a 15 ps setup
*   13.2..14.9 / 17.2..20.0 / 10.8..11.9 ps.
* The earlier stage 3 and its figures: doc/design/tspc_dff.md.
* Each local net (a s1 b s2 qb s3 q) carries {cw*wscale} to vss (qb and q plus cqb and cq).
.subckt tspc_dff d ck q qb vdd vss wscale=1 cq=0 cqb=0
* stage 1
N1p s1 d vdd vdd pmos_slvt l=20n nfin=2
N2p a ck s1 vdd pmos_slvt l=20n nfin=2
N1n a d vss vss nmos_slvt l=20n nfin=1
* stage 2
N3p b ck vdd vdd pmos_slvt l=20n nfin=2
N2n b a s2 vss nmos_slvt l=20n nfin=3
N3n s2 ck vss vss nmos_slvt l=20n nfin=3
* stage 3 (its node is the qb port)
N4p qb b vdd vdd pmos_slvt l=20n nfin=1
N4n qb ck s3 vss nmos_slvt l=20n nfin=1
N5n s3 b vss vss nmos_slvt l=20n nfin=1
* output inverter
N6p q qb vdd vdd pmos_slvt l=20n nfin=2
N6n q qb vss vss nmos_slvt l=20n nfin=2
Cw1 a vss {cw*wscale}
Cw2 s1 vss {cw*wscale}
Cw3 b vss {cw*wscale}
Cw4 s2 vss {cw*wscale}
Cw5 qb vss {cw*wscale+cqb}
Cw6 s3 vss {cw*wscale}
Cw7 q vss {cw*wscale+cq}
.ic v(qb)=0 v(s2)=0
.ends tspc_dff
