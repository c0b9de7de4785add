* digital_clock_loads: the th and comparator clock buffers on their real loads
* (spice/th.sp, spice/sa_comp.sp): one th on clkbuf(ck0) [4 8 12 24 nf3n=4] and seven sa_comp on
* clkbuf(ck180) [2 6 2 24], as in bank a. The input alternates +-20 mV differential around
* 0.40 V every period (changing while the th tracks); references rp = rn = 0.40 V, trim 16.
* Checks: the comparator clock rises (50 %) at least 5 ps after the th clock falls (50 %);
* the th clock rises (50 %) at least 3 ps later after ck0 rises than it falls after ck0 falls
* (the lane's non-overlap, spice/clkbuf.sp nf3n); the comparators decide the alternating input
* every cycle. wscale=wire_th on th and its clkbuf.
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
.include ../../spice/th.sp
.include ../../spice/sa_comp.sp
vdd vdd 0 {vdd}
vck0 ck0 0 PULSE(0 {vdd} 0 10p 10p 73.3333p 166.6667p)
vck180 ck180 0 PULSE(0 {vdd} 83.3333p 10p 10p 73.3333p 166.6667p)
vinp inp 0 PWL(0 0.390 40.0p 0.390 50.0p 0.410 206.7p 0.410 216.7p 0.390 373.3p 0.390 383.3p 0.410 540.0p 0.410 550.0p 0.390 706.7p 0.390 716.7p 0.410 873.3p 0.410 883.3p 0.390 1040.0p 0.390 1050.0p 0.410 1206.7p 0.410 1216.7p 0.390 1373.3p 0.390 1383.3p 0.410 1540.0p 0.410 1550.0p 0.390)
vinn inn 0 PWL(0 0.410 40.0p 0.410 50.0p 0.390 206.7p 0.390 216.7p 0.410 373.3p 0.410 383.3p 0.390 540.0p 0.390 550.0p 0.410 706.7p 0.410 716.7p 0.390 873.3p 0.390 883.3p 0.410 1040.0p 0.410 1050.0p 0.390 1206.7p 0.390 1216.7p 0.410 1373.3p 0.410 1383.3p 0.390 1540.0p 0.390 1550.0p 0.410)
vrp rp 0 0.40
vrn rn 0 0.40
xbth ck0 thck vdd 0 clkbuf nf1=4 nf2=8 nf3=12 nf4=24 nf3n=4 wscale={wire_th}
xth inp inn thck hp hn vdd 0 th wscale={wire_th}
xbcm ck180 cck vdd 0 clkbuf nf1=2 nf2=6 nf3=2 nf4=24
xc1 hp hn rp rn cck 0 0 0 0 vdd q1 qb1 vdd 0 sa_comp
xc2 hp hn rp rn cck 0 0 0 0 vdd q2 qb2 vdd 0 sa_comp
xc3 hp hn rp rn cck 0 0 0 0 vdd q3 qb3 vdd 0 sa_comp
xc4 hp hn rp rn cck 0 0 0 0 vdd q4 qb4 vdd 0 sa_comp
xc5 hp hn rp rn cck 0 0 0 0 vdd q5 qb5 vdd 0 sa_comp
xc6 hp hn rp rn cck 0 0 0 0 vdd q6 qb6 vdd 0 sa_comp
xc7 hp hn rp rn cck 0 0 0 0 vdd q7 qb7 vdd 0 sa_comp
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p 1666.7p
wrdata digital_clock_loads.dat v(ck0) v(ck180) v(thck) v(cck) v(hp) v(hn) v(q1) v(q4) v(q7) i(vdd)
.endc
.end
