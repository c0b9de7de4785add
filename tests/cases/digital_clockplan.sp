* digital_clockplan: the lane's clock plan end to end (tt header; the test swaps the corner).
* ck0, ck180: ideal complementary 6 GHz phases, 10 ps edges, ck0 rising at t=0 (50 % at 5 ps).
* Lane wiring under test (one clkbuf per load):
*   bank a: th clock = clkbuf(ck0) [2 4 10 24, 4 fF lumped], comparator clock =
*           clkbuf(ck180) [2 6 2 24, 8 fF lumped], demux4 ck = clkbuf(ck0) [2 4 8 16]; bank b
*           the same with ck0 and ck180 swapped. The lumped loads gave the same clkbuf delays
*           as one NMOS th and seven sa_comp at tt; the th chains are the lane's first ones
*           (the lane's th chains now: spice/rafter_lane.sp, 4 8 12 24 nf3n=4).
*   clkdiv4 ck = clkbuf(ck180) [1 2 4 8]; ckw drives both demux4 ckw pins and 2 fF of port load.
*   (clkdiv4 is fed from ck180, not ck0: the word a0 b0 a1 b1 .. a3 b3 needs ckw to rise after
*   bank b's shift update and before bank a's; from ck0 the word comes out b-first.)
* Code sources: ideal 3-bit codes per bank. Sample k (time order) is held by bank b (k even) at
* t = k*T/2 or by bank a (k odd); its code appears tcode after the ideal comparator phase edge
* (50 %), i.e. 40 ps after the buffered comparator clock: tcode = 40 ps + clkbuf delay of the
* comparator clock (set per corner by tests/test_digital.py from this deck's ccma delay).
* Codes of samples k = 0, 1, 2, ... (numpy default_rng(1).integers(0, 8, 92)):
* codes: 3 4 6 7 0 1 6 7 1 2 6 3 2 6 2 3 5 4 0 0 6 6 6 4 6 2 3 6 0 2 0 3 7 1 3 3 7 1 4 2
* codes: 0 6 0 2 3 3 0 7 5 7 0 5 2 4 7 2 5 1 2 7 3 4 2 0 3 4 3 6 2 4 6 7 3 0 5 4 6 3 2 0
* codes: 3 5 6 6 1 4 6 2 2 6 4 4
* Expected: at each ckw rising edge after the pipeline fills, (da0 db0 da1 db1 .. da3 db3) read
* just before the next ckw edge = codes k0 .. k0+7 with k0 odd, k0 stepping by 8.
* Supplies: vdda = demux4 a + its clkbuf, vddb = bank b, vddw = clkdiv4 + its clkbuf,
* vddc = the four th/comparator clkbufs with their lumped loads.
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param lscale=1.0
.param cw=1.5e-16
.param wire_th=1
.param tcode=67.1p
.include ../../spice/clkbuf.sp
.include ../../spice/tspc_dff.sp
.include ../../spice/demux4.sp
.include ../../spice/clkdiv4.sp
* supplies ramp from 0 in 100 ps (power-up; the operating point is then trivial)
vdda vdda 0 PWL(0 0 100p {vdd})
vddb vddb 0 PWL(0 0 100p {vdd})
vddw vddw 0 PWL(0 0 100p {vdd})
vddc vddc 0 PWL(0 0 100p {vdd})
vck0 ck0 0 PULSE(0 {vdd} 0 10p 10p 73.3333p 166.6667p)
vck180 ck180 0 PULSE(0 {vdd} 83.3333p 10p 10p 73.3333p 166.6667p)
* th and comparator clocks (for the th/comparator skew; lumped loads)
xbtha ck0 ctha vddc 0 clkbuf nf1=2 nf2=4 nf3=10 nf4=24
cltha ctha 0 4f
xbcma ck180 ccma vddc 0 clkbuf nf1=2 nf2=6 nf3=2 nf4=24
clcma ccma 0 8f
xbthb ck180 cthb vddc 0 clkbuf nf1=2 nf2=4 nf3=10 nf4=24
clthb cthb 0 4f
xbcmb ck0 ccmb vddc 0 clkbuf nf1=2 nf2=6 nf3=2 nf4=24
clcmb ccmb 0 8f
* demux clocks and word clock
xbda ck0 cka vdda 0 clkbuf nf1=2 nf2=4 nf3=8 nf4=16
xbdb ck180 ckb vddb 0 clkbuf nf1=2 nf2=4 nf3=8 nf4=16
xbdw ck180 ckdiv vddw 0 clkbuf nf1=1 nf2=2 nf3=4 nf4=8
xdiv ckdiv ckw vddw 0 clkdiv4
clw ckw 0 2f
* code sources (delayed by tcode)
vab0 ab0 0 PWL(0 0 251.00p 0 259.00p {vdd} 751.00p {vdd} 759.00p 0 917.67p 0 925.67p {vdd} 1084.33p {vdd} 1092.33p 0 1251.00p 0 1259.00p {vdd} 1417.67p {vdd} 1425.67p 0 2584.33p 0 2592.33p {vdd} 3251.00p {vdd} 3259.00p 0 3751.00p 0 3759.00p {vdd} 4417.67p {vdd} 4425.67p 0 4751.00p 0 4759.00p {vdd} 5084.33p {vdd} 5092.33p 0 5917.67p 0 5925.67p {vdd} 6084.33p {vdd} 6092.33p 0 6417.67p 0 6425.67p {vdd} 6584.33p {vdd} 6592.33p 0 6751.00p 0 6759.00p {vdd} 6917.67p {vdd} 6925.67p 0) td={tcode}
vab1 ab1 0 PWL(0 0 251.00p 0 259.00p {vdd} 417.67p {vdd} 425.67p 0 584.33p 0 592.33p {vdd} 1417.67p {vdd} 1425.67p 0 1751.00p 0 1759.00p {vdd} 1917.67p {vdd} 1925.67p 0 2084.33p 0 2092.33p {vdd} 2751.00p {vdd} 2759.00p 0 2917.67p 0 2925.67p {vdd} 3084.33p {vdd} 3092.33p 0 3251.00p 0 3259.00p {vdd} 4251.00p {vdd} 4259.00p 0 4584.33p 0 4592.33p {vdd} 4751.00p {vdd} 4759.00p 0 4917.67p 0 4925.67p {vdd} 5084.33p {vdd} 5092.33p 0 5584.33p 0 5592.33p {vdd} 5751.00p {vdd} 5759.00p 0 5917.67p 0 5925.67p {vdd} 6084.33p {vdd} 6092.33p 0 6417.67p 0 6425.67p {vdd} 6584.33p {vdd} 6592.33p 0 6917.67p 0 6925.67p {vdd} 7084.33p {vdd} 7092.33p 0 7251.00p 0 7259.00p {vdd} 7584.33p {vdd} 7592.33p 0) td={tcode}
vab2 ab2 0 PWL(0 {vdd} 417.67p {vdd} 425.67p 0 584.33p 0 592.33p {vdd} 751.00p {vdd} 759.00p 0 1084.33p 0 1092.33p {vdd} 1251.00p {vdd} 1259.00p 0 1417.67p 0 1425.67p {vdd} 1584.33p {vdd} 1592.33p 0 1751.00p 0 1759.00p {vdd} 2084.33p {vdd} 2092.33p 0 2251.00p 0 2259.00p {vdd} 2417.67p {vdd} 2425.67p 0 3417.67p 0 3425.67p {vdd} 3584.33p {vdd} 3592.33p 0 3917.67p 0 3925.67p {vdd} 4584.33p {vdd} 4592.33p 0 4917.67p 0 4925.67p {vdd} 5251.00p {vdd} 5259.00p 0 5417.67p 0 5425.67p {vdd} 6084.33p {vdd} 6092.33p 0 6251.00p 0 6259.00p {vdd} 6417.67p {vdd} 6425.67p 0 6751.00p 0 6759.00p {vdd} 7251.00p {vdd} 7259.00p 0 7417.67p 0 7425.67p {vdd}) td={tcode}
vbb0 bb0 0 PWL(0 {vdd} 167.67p {vdd} 175.67p 0 667.67p 0 675.67p {vdd} 834.33p {vdd} 842.33p 0 1334.33p 0 1342.33p {vdd} 1501.00p {vdd} 1509.00p 0 2167.67p 0 2175.67p {vdd} 2334.33p {vdd} 2342.33p 0 2667.67p 0 2675.67p {vdd} 3167.67p {vdd} 3175.67p 0 3667.67p 0 3675.67p {vdd} 3834.33p {vdd} 3842.33p 0 4001.00p 0 4009.00p {vdd} 4167.67p {vdd} 4175.67p 0 4501.00p 0 4509.00p {vdd} 4834.33p {vdd} 4842.33p 0 5001.00p 0 5009.00p {vdd} 5167.67p {vdd} 5175.67p 0 5334.33p 0 5342.33p {vdd} 5667.67p {vdd} 5675.67p 0 6001.00p 0 6009.00p {vdd} 6334.33p {vdd} 6342.33p 0 6667.67p 0 6675.67p {vdd} 6834.33p {vdd} 6842.33p 0 7001.00p 0 7009.00p {vdd} 7167.67p {vdd} 7175.67p 0) td={tcode}
vbb1 bb1 0 PWL(0 {vdd} 334.33p {vdd} 342.33p 0 501.00p 0 509.00p {vdd} 667.67p {vdd} 675.67p 0 834.33p 0 842.33p {vdd} 1334.33p {vdd} 1342.33p 0 1667.67p 0 1675.67p {vdd} 2334.33p {vdd} 2342.33p 0 2667.67p 0 2675.67p {vdd} 3167.67p {vdd} 3175.67p 0 3667.67p 0 3675.67p {vdd} 3834.33p {vdd} 3842.33p 0 4334.33p 0 4342.33p {vdd} 4667.67p {vdd} 4675.67p 0 4834.33p 0 4842.33p {vdd} 6167.67p {vdd} 6175.67p 0 6334.33p 0 6342.33p {vdd} 7001.00p {vdd} 7009.00p 0 7167.67p 0 7175.67p {vdd} 7501.00p {vdd} 7509.00p 0) td={tcode}
vbb2 bb2 0 PWL(0 0 167.67p 0 175.67p {vdd} 334.33p {vdd} 342.33p 0 501.00p 0 509.00p {vdd} 667.67p {vdd} 675.67p 0 834.33p 0 842.33p {vdd} 1001.00p {vdd} 1009.00p 0 1334.33p 0 1342.33p {vdd} 1501.00p {vdd} 1509.00p 0 1667.67p 0 1675.67p {vdd} 2167.67p {vdd} 2175.67p 0 2667.67p 0 2675.67p {vdd} 2834.33p {vdd} 2842.33p 0 3001.00p 0 3009.00p {vdd} 3334.33p {vdd} 3342.33p 0 4001.00p 0 4009.00p {vdd} 4167.67p {vdd} 4175.67p 0 4501.00p 0 4509.00p {vdd} 4834.33p {vdd} 4842.33p 0 5834.33p 0 5842.33p {vdd} 6001.00p {vdd} 6009.00p 0 6167.67p 0 6175.67p {vdd} 6501.00p {vdd} 6509.00p 0 6834.33p 0 6842.33p {vdd} 7001.00p {vdd} 7009.00p 0 7167.67p 0 7175.67p {vdd} 7334.33p {vdd} 7342.33p 0 7501.00p 0 7509.00p {vdd}) td={tcode}
xdma ab0 ab1 ab2 cka ckw da0_0 da0_1 da0_2 da1_0 da1_1 da1_2 da2_0 da2_1 da2_2 da3_0 da3_1 da3_2 vdda 0 demux4
xdmb bb0 bb1 bb2 ckb ckw db0_0 db0_1 db0_2 db1_0 db1_1 db1_2 db2_0 db2_1 db2_2 db3_0 db3_1 db3_2 vddb 0 demux4
cla00 da0_0 0 1f
cla01 da0_1 0 1f
cla02 da0_2 0 1f
cla10 da1_0 0 1f
cla11 da1_1 0 1f
cla12 da1_2 0 1f
cla20 da2_0 0 1f
cla21 da2_1 0 1f
cla22 da2_2 0 1f
cla30 da3_0 0 1f
cla31 da3_1 0 1f
cla32 da3_2 0 1f
clb00 db0_0 0 1f
clb01 db0_1 0 1f
clb02 db0_2 0 1f
clb10 db1_0 0 1f
clb11 db1_1 0 1f
clb12 db1_2 0 1f
clb20 db2_0 0 1f
clb21 db2_1 0 1f
clb22 db2_2 0 1f
clb30 db3_0 0 1f
clb31 db3_1 0 1f
clb32 db3_2 0 1f
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p 7333.3p
wrdata digital_clockplan.dat v(ck0) v(ck180) v(ctha) v(ccma) v(cthb) v(ccmb) v(cka) v(ckb) v(ckdiv) v(ckw) v(xdma.ckd) v(xdmb.ckd) v(xdiv.f2q) v(ab0) v(ab1) v(ab2) v(bb0) v(bb1) v(bb2) v(xdma.s1_0) v(xdma.s1_1) v(xdma.s1_2) v(xdma.s4_0) v(xdma.s4_1) v(xdma.s4_2) v(xdmb.s1_0) v(xdmb.s1_1) v(xdmb.s1_2) v(xdmb.s4_0) v(xdmb.s4_1) v(xdmb.s4_2) v(da0_0) v(da0_1) v(da0_2) v(da1_0) v(da1_1) v(da1_2) v(da2_0) v(da2_1) v(da2_2) v(da3_0) v(da3_1) v(da3_2) v(db0_0) v(db0_1) v(db0_2) v(db1_0) v(db1_1) v(db1_2) v(db2_0) v(db2_1) v(db2_2) v(db3_0) v(db3_1) v(db3_2) i(vdda) i(vddb) i(vddw) i(vddc)
.endc
.end
