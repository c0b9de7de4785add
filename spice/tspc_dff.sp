* tspc_dff: true single-phase clocked D flip-flop, rising edge (Yuan-Svensson 9T core).
* Stage 1 (ck low: a = not d; ck high: a can only fall):  N1p/N2p series pull-up, N1n pull-down.
* Stage 2 (ck low: b precharged high; ck high: b = not a):  N3p precharge, N2n/N3n series.
* Stage 3 (ck high: x = not b; ck low: x holds):           N4p pull-up, N4n/N5n series.
* Output: q = not x (static inverter), qb = not q.
* All slvt (fast at ss, 0.665 V / 100 C). Stage 1 pull-up 2+2 fins in series: a must rise
* before the edge when d=0, which sets the setup time; N1n 1 fin only has to pull a down.
* Stage 2 pull-down (3+3 fins) is stronger than the stage 3 pull-down (2+2) so that b falls
* before x dips when the flop keeps q=0 (the TSPC glitch: q rises by < 80 mV at all corners).
* q inverter 2 fins (drives a flop d pin or clkbuf plus wire), qb inverter 1 fin.
* Clock pins: N2p N3p N3n N4n, 8 fins in all (~0.7 fJ per cycle from the clock buffer).
* Measured (clock from clkbuf 2 4 8 16 with 12 flops, q load 0.5 fF, tt / ss / ff):
*   clock-to-q 10.4 / 13.6 / 8.4 ps (q rising), 13.6 / 17.9 / 10.9 ps (q falling); qb ~8 ps more
*   setup 6.8 / 8.5 / 5.5 ps (d=0, 10 % clock-to-q push-out; d=1 ~0 ps)
*   hold 1.8 / 2.6 / 1.4 ps (d=0; d=1 negative)
* Each local net (a s1 b s2 x s3 q qb) carries {cw*wscale} to vss.
.subckt tspc_dff d ck q qb vdd vss wscale=1
* stage 1
N1p s1 d vdd vdd pmos_slvt l=20n nfin=2
N2p a ck s1 vdd pmos_slvt l=20n nfin=2
N1n a d vss vss nmos_slvt l=20n nfin=1
* stage 2
N3p b ck vdd vdd pmos_slvt l=20n nfin=2
N2n b a s2 vss nmos_slvt l=20n nfin=3
N3n s2 ck vss vss nmos_slvt l=20n nfin=3
* stage 3
N4p x b vdd vdd pmos_slvt l=20n nfin=2
N4n x ck s3 vss nmos_slvt l=20n nfin=2
N5n s3 b vss vss nmos_slvt l=20n nfin=2
* output inverters
N6p q x vdd vdd pmos_slvt l=20n nfin=2
N6n q x vss vss nmos_slvt l=20n nfin=2
N7p qb q vdd vdd pmos_slvt l=20n nfin=1
N7n qb q vss vss nmos_slvt l=20n nfin=1
Cw1 a vss {cw*wscale}
Cw2 s1 vss {cw*wscale}
Cw3 b vss {cw*wscale}
Cw4 s2 vss {cw*wscale}
Cw5 x vss {cw*wscale}
Cw6 s3 vss {cw*wscale}
Cw7 q vss {cw*wscale}
Cw8 qb vss {cw*wscale}
.ends tspc_dff
