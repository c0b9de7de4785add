* RAFTER bench transmitter (bench IP, not product IP)
*
* .subckt tx_driver tp tn vss filep="tx_p.pwl" filen="tx_n.pwl"
*   tp tn : transmitter pads (connect to channel tp tn)
*   vss   : reference of the sources and pads
*   filep, filen : PWL files of the p and n open-circuit voltages, written by
*                  bench/prbs.py (write_pwl_pair); absolute paths are safest,
*                  a relative path is taken from ngspice's working folder.
*
* Topology, per side: XSPICE filesource (open-circuit voltage, linear
* interpolation, time points as breakpoints) -- 50 ohm -- pad -- 150 fF to vss.
*  - 50 ohm per side: the source impedance of a matched driver; with the
*    prbs.py levels (vcm +- 0.4 V open circuit) it gives 800 mVppd into a
*    matched 50 ohm per side load.
*  - 150 fF per side: pad and ESD load of the transmitter (bench spec).
* ngspice has no "pwl file=" for V sources (tested: "parameter value out of
* range"), so the files go through filesource, whose file name is a subckt
* string parameter (tested in ngspice 45 with two instances).
* A filesource repeats its file after the last point: prbs.py holds the last
* level to 1 us. No rscale/cscale: the bench is the same at every corner.

.subckt tx_driver tp tn vss filep="tx_p.pwl" filen="tx_n.pwl"
Asrcp %vd([sp vss]) txsrc_p
Asrcn %vd([sn vss]) txsrc_n
.model txsrc_p filesource (file={filep} amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model txsrc_n filesource (file={filen} amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Rsp sp tp 50
Rsn sn tn 50
Cpadp tp vss 150f
Cpadn tn vss 150f
.ends tx_driver
