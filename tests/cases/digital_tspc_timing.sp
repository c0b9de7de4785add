* digital_tspc_timing: setup, hold and clock-to-q of tspc_dff (used by the characterisation in
* tests/test_digital.py, RAFTER_DIGITAL_CHAR=1). Clock: ideal 6 GHz phase through clkbuf
* (2 4 8 16) driving the DUT and 11 dummy flops (one demux4 clock load). q carries 0.5 fF;
* qb (the flop's stage-3 node) is left unloaded, as demux4 leaves it.
* d goes from v0 to v1 at t1 and back to v0 at t2 (8 ps edges); the harness places t1 and t2
* around the buffered clock edge near T + 22 ps and reads q before the next edge.
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param lscale=1.0
.param cw=1.5e-16
.param wire_th=1
.param v0=0
.param v1=0.7
.param t1=130p
.param t2=600p
.include ../../spice/clkbuf.sp
.include ../../spice/tspc_dff.sp
vdd vdd 0 {vdd}
vck ckin 0 PULSE(0 {vdd} 0 10p 10p 73.3333p 166.6667p)
xcb ckin ck vdd 0 clkbuf nf1=2 nf2=4 nf3=8 nf4=16
vd d 0 PWL(0 {v0} {t1-4p} {v0} {t1+4p} {v1} {t2-4p} {v1} {t2+4p} {v0})
xdut d ck q qb vdd 0 tspc_dff
cq q 0 0.5f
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
xl10 0 ck l10 lb10 vdd 0 tspc_dff
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5p 700p
wrdata digital_tspc_timing.dat v(ck) v(d) v(q) v(qb)
.endc
.end
