* digital_tspc: tspc_dff captures 0 and 1 at 6 GHz (tt). Clock: ideal 6 GHz phase through a
* clkbuf (2 4 8 16) driving the DUTs and 10 dummy flops (about one demux4 clock load).
* xdut1: d1 changes half a period before its edge (relaxed). xdut2: d2 changes 15 ps before
* the buffered clock edge (setup stress; the setup time is 5.5-8.5 ps over corners).
* Pattern captured at buffered edges n = 1..12 (edge n near n*T + 22 ps): 0 1 1 0 1 0 0 1 1 1 0 0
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
vdd vdd 0 {vdd}
vck ckin 0 PULSE(0 {vdd} 0 10p 10p 73.3333p 166.6667p)
xcb ckin ck vdd 0 clkbuf nf1=2 nf2=4 nf3=8 nf4=16
* d1: bit n changes at the middle between buffered edges n-1 and n (relaxed)
vd1 d1 0 PWL(0 0 268.5p 0 276.5p {vdd} 601.8p {vdd} 609.8p 0 768.5p 0 776.5p {vdd} 935.2p {vdd} 943.2p 0 1268.5p 0 1276.5p {vdd} 1768.5p {vdd} 1776.5p 0)
* d2: same values, each change 15 ps before the buffered edge of its bit (edge ~22 ps into the period)
vd2 d2 0 PWL(0 0 336.8p 0 344.8p {vdd} 670.2p {vdd} 678.2p 0 836.8p 0 844.8p {vdd} 1003.5p {vdd} 1011.5p 0 1336.8p 0 1344.8p {vdd} 1836.8p {vdd} 1844.8p 0)
xdut1 d1 ck q1 qb1 vdd 0 tspc_dff
xdut2 d2 ck q2 qb2 vdd 0 tspc_dff
cq1 q1 0 0.5f
cq2 q2 0 0.5f
xl0 0 ck l0 lb0 vdd 0 tspc_dff
xl1 0 ck l1 lb1 vdd 0 tspc_dff
xl2 0 ck l2 lb2 vdd 0 tspc_dff
xl3 0 ck l3 lb3 vdd 0 tspc_dff
xl4 0 ck l4 lb4 vdd 0 tspc_dff
xl5 0 ck l5 lb5 vdd 0 tspc_dff
xl6 0 ck l6 lb6 vdd 0 tspc_dff
xl7 0 ck l7 lb7 vdd 0 tspc_dff
xl8 0 ck l8 lb8 vdd 0 tspc_dff
xl9 0 ck l9 lb9 vdd 0 tspc_dff
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p 2300p
wrdata digital_tspc.dat v(ck) v(d1) v(d2) v(q1) v(qb1) v(q2) v(qb2) i(vdd)
.endc
.end
