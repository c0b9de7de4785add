* sampler_comp: sa_comp at trim code 16 decides +-5 mV and +-100 mV, tt.
* Ideal 6 GHz comparator clock, 10 ps edges, evaluating while high (from T/2 of each period).
* Inputs change sign every period (at t = k T, during reset): x1 +-5 mV, x2 +-100 mV, both at
* a 0.35 V common mode on the signal and the reference pair (rp = rn = 0.35 V: the ladder's
* r4 at tt), 1.5 fF on q and qb (therm2bin inputs and wire).
* Expected q after evaluation k (k = 0..7): 1 0 1 0 1 0 1 0.
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param lscale=1.0
.param cw=1.5e-16
.param wire_th=1
.include ../../spice/sa_comp.sp
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 78.35p 10p 10p 73.35p 166.7p)
vref r 0 0.35
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
vs1 s1 0 pulse(-2.5m 2.5m 0 1p 1p 165.7p 333.4p)
e1p i1p r s1 0 1
e1n i1n r s1 0 -1
x1 i1p i1n r r ck t0 t1 t2 t3 t4 q1 qb1 vdd 0 sa_comp
c1 q1 0 1.5f
c1b qb1 0 1.5f
vs2 s2 0 pulse(-50m 50m 0 1p 1p 165.7p 333.4p)
e2p i2p r s2 0 1
e2n i2n r s2 0 -1
x2 i2p i2n r r ck t0 t1 t2 t3 t4 q2 qb2 vdd 0 sa_comp
c2 q2 0 1.5f
c2b qb2 0 1.5f
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.25p 1400p
wrdata sampler_comp.dat v(ck) v(i1p,i1n) v(q1) v(qb1) v(q2) v(qb2) i(vdd)
.endc
.end
