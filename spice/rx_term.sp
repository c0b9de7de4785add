* rx_term: receiver input termination of RAFTER (hand-written, ASAP7 pre-layout).
*
* Topology, per side:  pad --+-- Cpad (150 fF to vss: pad and ESD load)
*                            +-- Rt (50 ohm) -- ct (centre tap, shared) -- Cct (2 pF) -- vss
* - Rt = 50 ohm per side: the differential termination is 100 ohm, matched to the channel.
* - Cct = 2 pF decouples the centre tap (13 ohm at 6 GHz), so the common
*   mode sees ~25 ohm to ground at high frequency; there is no DC path to a supply: the
*   equaliser (ctle, self-biased) sets the input common mode, and the 100 nF board capacitors
*   block DC from the channel.
* - Cpad, Rt, Cct carry the corner spread (cscale, rscale); ct carries the wire load cw.
.subckt rx_term padp padn vss wscale=1
Cpadp padp vss {150f*cscale}
Cpadn padn vss {150f*cscale}
Rtp padp ct {50*rscale}
Rtn padn ct {50*rscale}
Cct ct vss {2p*cscale}
Cw_ct ct vss {cw*wscale}
.ends rx_term
