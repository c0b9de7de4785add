* sampler_trim: the offset trim of sa_comp moves the switching point monotonically, tt.
* Five comparators at trim codes 0, 8, 16, 24, 31 (t4 the MSB) see the same input: a slow
* differential ramp from -200 mV to +200 mV over 100 clock periods (4 mV per decision), at a
* 0.35 V common mode on the signal and the reference pair (rp = rn = 0.35 V). The switching
* point of each comparator is the input at its first decision q = 1 (evaluation starts at
* (k + 1/2) T); it falls as the code rises (about +160, +56, 0, -60, -144 mV at tt, measured
* while the trim pair was chosen; doc/design/sa_comp.md).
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
vs s 0 pwl(0 -100m 16670p 100m)
ep ip r s 0 1
en in r s 0 -1
vhi hi 0 {vdd}
* code 0
xc0 ip in r r ck 0 0 0 0 0 q0 qb0 vdd 0 sa_comp
* code 8 (t3)
xc8 ip in r r ck 0 0 0 hi 0 q8 qb8 vdd 0 sa_comp
* code 16 (t4)
xc16 ip in r r ck 0 0 0 0 hi q16 qb16 vdd 0 sa_comp
* code 24 (t4 t3)
xc24 ip in r r ck 0 0 0 hi hi q24 qb24 vdd 0 sa_comp
* code 31
xc31 ip in r r ck hi hi hi hi hi q31 qb31 vdd 0 sa_comp
c0 q0 0 1.5f
c8 q8 0 1.5f
c16 q16 0 1.5f
c24 q24 0 1.5f
c31 q31 0 1.5f
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p 16870p
wrdata sampler_trim.dat v(ip,in) v(q0) v(q8) v(q16) v(q24) v(q31)
.endc
.end
