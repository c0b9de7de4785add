* RAFTER bench transmitter (bench IP, not product IP)
*
* .subckt tx_driver tp tn vss
*   tp tn : transmitter pads (connect to channel tp tn)
*   vss   : reference of the sources and pads
* The deck also includes the pattern that bench/prbs.py writes into its run folder
* (write_pattern): `.subckt tx_pattern sp sn vss`, two PWL sources, the open-circuit voltages
* of the two sides.
*
* Topology, per side: PWL source (open-circuit voltage) -- 50 ohm -- pad -- 150 fF to vss.
*  - 50 ohm per side: the source impedance of a matched driver; with the
*    prbs.py levels (vcm +- 0.4 V open circuit) it gives 800 mVppd into a
*    matched 50 ohm per side load.
*  - 150 fF per side: pad and ESD load of the transmitter (bench spec).
* Plain PWL sources rather than XSPICE filesources: with an XSPICE device in the deck ngspice
* cuts the transient's trtol from 7 to 1 for the whole deck, as its log says. No rscale/cscale: the bench is the same at
* every corner.

.subckt tx_driver tp tn vss
Xpat sp sn vss tx_pattern
Rsp sp tp 50
Rsn sn tn 50
Cpadp tp vss 150f
Cpadn tn vss 150f
.ends tx_driver
