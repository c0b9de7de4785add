* sampler_th_dc: th tracks and holds a DC level. Ideal 6 GHz clock, 10 ps edges,
* tracking while ck is high (0..T/2 of each period). Two track-and-holds:
*   x1: +100 mV differential at a 0.40 V common mode, x2: -100 mV at 0.35 V,
* each from 252 ohm per side (the rx_buf Thevenin resistance) and loaded by 2 fF per side
* (about the gates of seven sa_comp inputs; the comparators themselves are not here, so this
* deck shows the track-and-hold's own pedestal and droop, without kick-back).
* Read: the held differential and common mode 10, 20 and 75 ps after ck falls (cycle 3).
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
vdd vdd 0 {vdd}
vck ck 0 pulse({vdd} 0 78.35p 10p 10p 73.35p 166.7p)
vp1 sp1 0 0.45
vn1 sn1 0 0.35
rp1 sp1 ip1 252
rn1 sn1 in1 252
x1 ip1 in1 ck op1 on1 vdd 0 th wscale={wire_th}
cp1 op1 0 2f
cn1 on1 0 2f
vp2 sp2 0 0.30
vn2 sn2 0 0.40
rp2 sp2 ip2 252
rn2 sn2 in2 252
x2 ip2 in2 ck op2 on2 vdd 0 th wscale={wire_th}
cp2 op2 0 2f
cn2 on2 0 2f
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.25p 700p
wrdata sampler_th_dc.dat v(ck) v(op1) v(on1) v(op2) v(on2)
.endc
.end
