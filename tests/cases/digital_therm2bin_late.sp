* digital_therm2bin_late: a late or metastable comparator at the code's 1/0 boundary (tt).
* For k = 2, 4, 6: the code k-1 (c1..c_(k-1) high) is set and settles for 150 ps; then c_k
* alone rises and falls with 10 ps edges (a late comparator), rises and falls over 100 ps (a
* slow resolution), and sits at vdd/2 for 150 ps (a metastable comparator) before it falls.
* Every other input stays put, so a correct encoder moves one output pin only (g1 for c2 and
* c6, g2 for c4): the code read is k-1 or k at any instant and at any flop threshold. The
* binary encoder it replaced (doc/design/therm2bin.md) moved b0 and b1 for c2 and c6 and all
* three for c4.
* Loads: one tspc_dff d input per output (the demux4 capture flop), as digital_therm2bin.
* Event lines: k kind start_ps end_ps (the window that the test reads, after the event's start).
* event: 2 rise 250.0 450.0
* event: 2 fall 450.0 650.0
* event: 2 slowrise 650.0 900.0
* event: 2 slowfall 900.0 1150.0
* event: 2 mid 1150.0 1300.0
* event: 2 fall 1300.0 1450.0
* event: 4 rise 1600.0 1800.0
* event: 4 fall 1800.0 2000.0
* event: 4 slowrise 2000.0 2250.0
* event: 4 slowfall 2250.0 2500.0
* event: 4 mid 2500.0 2650.0
* event: 4 fall 2650.0 2800.0
* event: 6 rise 2950.0 3150.0
* event: 6 fall 3150.0 3350.0
* event: 6 slowrise 3350.0 3600.0
* event: 6 slowfall 3600.0 3850.0
* event: 6 mid 3850.0 4000.0
* event: 6 fall 4000.0 4150.0
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param lscale=1.0
.param cw=1.5e-16
.param wire_th=1
.include ../../spice/therm2bin.sp
.include ../../spice/tspc_dff.sp
vdd vdd 0 {vdd}
vdde vdde 0 {vdd}
vc1 c1 0 PWL(0.0p 0 100.0p 0 110.0p {vdd})
vc2 c2 0 PWL(0.0p 0 250.0p 0 260.0p {vdd} 450.0p {vdd} 460.0p 0 650.0p 0 750.0p {vdd} 900.0p {vdd} 1000.0p 0 1150.0p 0 1160.0p {0.5*vdd} 1300.0p {0.5*vdd} 1310.0p 0 1450.0p 0 1460.0p {vdd})
vc3 c3 0 PWL(0.0p 0 1450.0p 0 1460.0p {vdd})
vc4 c4 0 PWL(0.0p 0 1600.0p 0 1610.0p {vdd} 1800.0p {vdd} 1810.0p 0 2000.0p 0 2100.0p {vdd} 2250.0p {vdd} 2350.0p 0 2500.0p 0 2510.0p {0.5*vdd} 2650.0p {0.5*vdd} 2660.0p 0 2800.0p 0 2810.0p {vdd})
vc5 c5 0 PWL(0.0p 0 2800.0p 0 2810.0p {vdd})
vc6 c6 0 PWL(0.0p 0 2950.0p 0 2960.0p {vdd} 3150.0p {vdd} 3160.0p 0 3350.0p 0 3450.0p {vdd} 3600.0p {vdd} 3700.0p 0 3850.0p 0 3860.0p {0.5*vdd} 4000.0p {0.5*vdd} 4010.0p 0)
vc7 c7 0 PWL(0.0p 0)
xdut c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 vdde 0 therm2bin
xl0 b0 0 l0 lb0 vdd 0 tspc_dff
xl1 b1 0 l1 lb1 vdd 0 tspc_dff
xl2 b2 0 l2 lb2 vdd 0 tspc_dff
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p 4200.0p
wrdata digital_therm2bin_late.dat v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(b0) v(b1) v(b2)
.endc
.end
