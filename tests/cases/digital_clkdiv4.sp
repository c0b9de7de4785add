* digital_clkdiv4: clkdiv4 divides the 6 GHz clock by 4 from power-up, with no reset (tt).
* xd0: its supply vddr ramps from 0 to vdd in 200 ps while the ideal 6 GHz clock runs.
* xd1..xd4: full supply, with the counter forced by .ic into each of its four states
* (q1 q2) = 00 10 11 01 (qb = not q, the flop's stage-3 node f1b/f2b, is its dynamic
* storage; these .ic replace the flop's own start state, qb = 0).
* Each is clocked through its own clkbuf (1 2 4 8) and drives 12 fF on ckw (about two
* demux4 ckw pins and the port). Expected: ckw rising every 4T = 666.7 ps, 50 % duty.
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param lscale=1.0
.param cw=1.5e-16
.param wire_th=1
.include ../../spice/clkbuf.sp
.include ../../spice/tspc_dff.sp
.include ../../spice/clkdiv4.sp
vdd vdd 0 {vdd}
vddr vddr 0 PWL(0 0 200p {vdd})
vck ck6 0 PULSE(0 {vdd} 0 10p 10p 73.3333p 166.6667p)
xb0 ck6 ck0 vddr 0 clkbuf nf1=1 nf2=2 nf3=4 nf4=8
xd0 ck0 ckw0 vddr 0 clkdiv4
cw0 ckw0 0 12f
xb1 ck6 ck1 vdd 0 clkbuf nf1=1 nf2=2 nf3=4 nf4=8
xd1 ck1 ckw1 vdd 0 clkdiv4
cw1 ckw1 0 12f
xb2 ck6 ck2 vdd 0 clkbuf nf1=1 nf2=2 nf3=4 nf4=8
xd2 ck2 ckw2 vdd 0 clkdiv4
cw2 ckw2 0 12f
xb3 ck6 ck3 vdd 0 clkbuf nf1=1 nf2=2 nf3=4 nf4=8
xd3 ck3 ckw3 vdd 0 clkdiv4
cw3 ckw3 0 12f
xb4 ck6 ck4 vdd 0 clkbuf nf1=1 nf2=2 nf3=4 nf4=8
xd4 ck4 ckw4 vdd 0 clkdiv4
cw4 ckw4 0 12f
.ic v(xd1.f1b)=0.7 v(xd1.f2b)=0.7
.ic v(xd2.f1b)=0   v(xd2.f2b)=0.7
.ic v(xd3.f1b)=0   v(xd3.f2b)=0
.ic v(xd4.f1b)=0.7 v(xd4.f2b)=0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p 4000p
wrdata digital_clkdiv4.dat v(ck6) v(ck1) v(vddr) v(ckw0) v(ckw1) v(ckw2) v(ckw3) v(ckw4) v(xd1.f1q) v(xd1.f2q) v(xd1.f2b) v(xd1.xf1.a)
.endc
.end
