* sampler_ladder: ref_ladder taps at tt, normal (x1, cal low) and calibration (x2, cal high).
* Bias stand-in for rx_bias: the bench's 20 uA into a diode-connected nmos_lvt of
* 4 fins (rx_bias's N1); vbn is that gate voltage. Operating point only.
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param lscale=1.0
.param cw=1.5e-16
.param wire_th=1
.include ../../spice/ref_ladder.sp
vdd vdd 0 {vdd}
ib vdd vbn 20u
Ndio vbn vbn 0 0 nmos_lvt l=20n nfin=4
vlo lo 0 0
vhi hi 0 {vdd}
x1 vbn lo a1 a2 a3 a4 a5 a6 a7 vdd 0 ref_ladder
x2 vbn hi b1 b2 b3 b4 b5 b6 b7 vdd 0 ref_ladder
.control
op
print v(vbn) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7)
print @n.x1.nsk[ids] @n.x1.npm[ids]
.endc
.end
