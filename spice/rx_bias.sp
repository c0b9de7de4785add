* rx_bias: bias reference of RAFTER's front end (hand-written, ASAP7 pre-layout).
*
* Topology:  iref (bench 20 uA in) -- N1 (diode: drain = gate = iref) -- vss
*            iref -- Rlp (2 kohm) -- vbn -- Clp (1 pF) -- vss
* - N1, nmos_lvt, 4 fins: 20 uA is 5 uA per fin (Vgs ~0.35 V at tt): a low current density,
*   so that a mirror device on vbn stays saturated with ~0.1 V across it (the rx_buf tails
*   sit near that). A load mirrors about n x 5 uA with n lvt fins of its own, a little less
*   at a low drain voltage (rx_buf.sp: 88 fins per side for 0.35 mA at tt).
* - Rlp, Clp: an 80 MHz low-pass between the diode and the gates on vbn: Clp holds vbn
*   against kick-back from the loads (comparators above the ladders), Rlp keeps it off the
*   diode; vbn draws no DC current (gate leakage only), so vbn = Vgs of N1: 0.337 / 0.348 /
*   0.322 V at tt / ss / ff (the blocks bench's front-end operating point, bench/frontend.py,
*   in the CI run of 15aedce).
* - vdd is not used (the bench current comes in at iref).
.subckt rx_bias iref vbn vdd vss wscale=1
N1 iref iref vss vss nmos_lvt l=20n nfin=4
Rlp iref vbn {2k*rscale}
Clp vbn vss {1p*cscale}
Cw_iref iref vss {cw*wscale}
Cw_vbn vbn vss {cw*wscale}
.ends rx_bias
