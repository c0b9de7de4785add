* digital_therm2bin: therm2bin truth table (tt): the 8 clean codes (in a walk with large steps)
* and every 7-bit word one bit away from a clean code (36 bubble words). One word per 120 ps
* slot, 10 ps input edges; word i is applied at i*120 ps. Words are written c1..c7 (c1 first).
* The outputs are read at the end of each slot. Loads: one tspc_dff d input per output (the
* demux4 capture flop). therm2bin has its own supply vdde for its power.
* words: 0000000 1111111 0000000 1110000 1111000 1000000 1111110 1100000 1111100 0000000
* words: 0100000 0010000 0001000 0000100 0000010 0000001 1010000 1001000 1000100 1000010
* words: 1000001 1101000 1100100 1100010 1100001 0110000 1110100 1110010 1110001 0111000
* words: 1011000 1111010 1111001 0111100 1011100 1101100 1111101 0111110 1011110 1101110
* words: 1110110 0111111 1011111 1101111 1110111 1111011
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
vc1 c1 0 PWL(0 0 120.0p 0 130.0p {vdd} 240.0p {vdd} 250.0p 0 360.0p 0 370.0p {vdd} 1080.0p {vdd} 1090.0p 0 1920.0p 0 1930.0p {vdd} 3000.0p {vdd} 3010.0p 0 3120.0p 0 3130.0p {vdd} 3480.0p {vdd} 3490.0p 0 3600.0p 0 3610.0p {vdd} 3960.0p {vdd} 3970.0p 0 4080.0p 0 4090.0p {vdd} 4440.0p {vdd} 4450.0p 0 4560.0p 0 4570.0p {vdd} 4920.0p {vdd} 4930.0p 0 5040.0p 0 5050.0p {vdd})
vc2 c2 0 PWL(0 0 120.0p 0 130.0p {vdd} 240.0p {vdd} 250.0p 0 360.0p 0 370.0p {vdd} 600.0p {vdd} 610.0p 0 720.0p 0 730.0p {vdd} 1080.0p {vdd} 1090.0p 0 1200.0p 0 1210.0p {vdd} 1320.0p {vdd} 1330.0p 0 2520.0p 0 2530.0p {vdd} 3600.0p {vdd} 3610.0p 0 3720.0p 0 3730.0p {vdd} 4080.0p {vdd} 4090.0p 0 4200.0p 0 4210.0p {vdd} 4560.0p {vdd} 4570.0p 0 4680.0p 0 4690.0p {vdd} 5040.0p {vdd} 5050.0p 0 5160.0p 0 5170.0p {vdd})
vc3 c3 0 PWL(0 0 120.0p 0 130.0p {vdd} 240.0p {vdd} 250.0p 0 360.0p 0 370.0p {vdd} 600.0p {vdd} 610.0p 0 720.0p 0 730.0p {vdd} 840.0p {vdd} 850.0p 0 960.0p 0 970.0p {vdd} 1080.0p {vdd} 1090.0p 0 1320.0p 0 1330.0p {vdd} 1440.0p {vdd} 1450.0p 0 1920.0p 0 1930.0p {vdd} 2040.0p {vdd} 2050.0p 0 3000.0p 0 3010.0p {vdd} 4200.0p {vdd} 4210.0p 0 4320.0p 0 4330.0p {vdd} 4680.0p {vdd} 4690.0p 0 4800.0p 0 4810.0p {vdd} 5160.0p {vdd} 5170.0p 0 5280.0p 0 5290.0p {vdd})
vc4 c4 0 PWL(0 0 120.0p 0 130.0p {vdd} 240.0p {vdd} 250.0p 0 480.0p 0 490.0p {vdd} 600.0p {vdd} 610.0p 0 720.0p 0 730.0p {vdd} 840.0p {vdd} 850.0p 0 960.0p 0 970.0p {vdd} 1080.0p {vdd} 1090.0p 0 1440.0p 0 1450.0p {vdd} 1560.0p {vdd} 1570.0p 0 2040.0p 0 2050.0p {vdd} 2160.0p {vdd} 2170.0p 0 2520.0p 0 2530.0p {vdd} 2640.0p {vdd} 2650.0p 0 3480.0p 0 3490.0p {vdd} 4800.0p {vdd} 4810.0p 0 4920.0p 0 4930.0p {vdd} 5280.0p {vdd} 5290.0p 0 5400.0p 0 5410.0p {vdd})
vc5 c5 0 PWL(0 0 120.0p 0 130.0p {vdd} 240.0p {vdd} 250.0p 0 720.0p 0 730.0p {vdd} 840.0p {vdd} 850.0p 0 960.0p 0 970.0p {vdd} 1080.0p {vdd} 1090.0p 0 1560.0p 0 1570.0p {vdd} 1680.0p {vdd} 1690.0p 0 2160.0p 0 2170.0p {vdd} 2280.0p {vdd} 2290.0p 0 2640.0p 0 2650.0p {vdd} 2760.0p {vdd} 2770.0p 0 3120.0p 0 3130.0p {vdd} 3240.0p {vdd} 3250.0p 0 3960.0p 0 3970.0p {vdd} 5400.0p {vdd} 5410.0p 0)
vc6 c6 0 PWL(0 0 120.0p 0 130.0p {vdd} 240.0p {vdd} 250.0p 0 720.0p 0 730.0p {vdd} 840.0p {vdd} 850.0p 0 1680.0p 0 1690.0p {vdd} 1800.0p {vdd} 1810.0p 0 2280.0p 0 2290.0p {vdd} 2400.0p {vdd} 2410.0p 0 2760.0p 0 2770.0p {vdd} 2880.0p {vdd} 2890.0p 0 3240.0p 0 3250.0p {vdd} 3360.0p {vdd} 3370.0p 0 3720.0p 0 3730.0p {vdd} 3840.0p {vdd} 3850.0p 0 4440.0p 0 4450.0p {vdd})
vc7 c7 0 PWL(0 0 120.0p 0 130.0p {vdd} 240.0p {vdd} 250.0p 0 1800.0p 0 1810.0p {vdd} 1920.0p {vdd} 1930.0p 0 2400.0p 0 2410.0p {vdd} 2520.0p {vdd} 2530.0p 0 2880.0p 0 2890.0p {vdd} 3000.0p {vdd} 3010.0p 0 3360.0p 0 3370.0p {vdd} 3480.0p {vdd} 3490.0p 0 3840.0p 0 3850.0p {vdd} 3960.0p {vdd} 3970.0p 0 4320.0p 0 4330.0p {vdd} 4440.0p {vdd} 4450.0p 0 4920.0p 0 4930.0p {vdd})
xdut c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 vdde 0 therm2bin
xl0 b0 0 l0 lb0 vdd 0 tspc_dff
xl1 b1 0 l1 lb1 vdd 0 tspc_dff
xl2 b2 0 l2 lb2 vdd 0 tspc_dff
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p 5520p
wrdata digital_therm2bin.dat v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(b0) v(b1) v(b2) i(vdde)
.endc
.end
