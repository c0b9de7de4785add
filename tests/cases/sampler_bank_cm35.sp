* sampler_bank_cm35: th + flash_bank (ladder, seven sa_comp at trim code 16, therm2bin) turn DC
* levels at the track-and-hold input into codes 0..7, tt.
* Clocks: ideal 6 GHz, 10 ps edges; the th tracks while ck is high (0..T/2), the comparators
* evaluate while ckc is high (from T/2 + 3 ps), as bank a in the lane (ck0 / ck180).
* Input: one differential level per period (changed at k T + 2 ps, while the th tracks) from
* 252 ohm per side at a 0.35 V common mode (vdd/2: rx_buf's output common mode with its
* common-mode feedback; tests/cases/sampler_bank.sp is the same deck at the earlier buffer's
* 0.40 V): -140
* (three periods), -100, -60, -20, 20, 60, 100, 140 mV, each between two nominal thresholds
* of the ladder (0, +-36, +-72, +-108 mV at tt).
* Expected code after period k = 2..9: 0 1 2 3 4 5 6 7 (c_k read at (k+1) T - 2 ps, b2..b0
* read at (k+1) T + 40 ps, after therm2bin).
* Bias stand-in for rx_bias: the bench's 20 uA into a diode-connected nmos_lvt of 4 fins.
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param lscale=1.0
.param cw=1.5e-16
.param wire_th=1
.include ../../spice/th.sp
.include ../../spice/sa_comp.sp
.include ../../spice/ref_ladder.sp
.include ../../spice/therm2bin.sp
.include ../../spice/flash_bank.sp
.option klu
vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
ib vdd vbn 20u
Ndio vbn vbn 0 0 nmos_lvt l=20n nfin=4
vck ck 0 pulse({vdd} 0 78.35p 10p 10p 73.35p 166.7p)
vckc ckc 0 pulse(0 {vdd} 81.35p 10p 10p 73.35p 166.7p)
vcm cm 0 0.35
vs s 0 pwl(0 -0.070
+ 2.0p -0.070 166.7p -0.070
+ 168.7p -0.070 333.4p -0.070
+ 335.4p -0.070 500.1p -0.070
+ 502.1p -0.050 666.8p -0.050
+ 668.8p -0.030 833.5p -0.030
+ 835.5p -0.010 1000.2p -0.010
+ 1002.2p 0.010 1166.9p 0.010
+ 1168.9p 0.030 1333.6p 0.030
+ 1335.6p 0.050 1500.3p 0.050
+ 1502.3p 0.070 1667.0p 0.070)
ep sp cm s 0 1
en sn cm s 0 -1
rp sp ip 252
rn sn in 252
xth ip in ck hp hn vdd 0 th wscale={wire_th}
xfb hp hn ckc lo vbn lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ b0 b1 b2 vdd 0 flash_bank
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p 1750p
wrdata sampler_bank_cm35.dat v(hp,hn) v(xfb.c1) v(xfb.c2) v(xfb.c3) v(xfb.c4) v(xfb.c5) v(xfb.c6) v(xfb.c7) v(b0) v(b1) v(b2)
.endc
.end
