* rx_buf: resistively loaded buffer of RAFTER between the equaliser and the two
* track-and-holds (hand-written, ASAP7 pre-layout).
*
* Topology: source-degenerated NMOS differential pair, one NMOS tail per side from vbn,
* resistive divider load per side:
*
*   vdd --RL-- outn --R2-- vss        vdd --RL-- outp --R2-- vss
*              |                                 |
*        N1 (gate inp)                     N2 (gate inn)
*              sp ----------Rdeg----------- sn
*        Nt1 (gate vbn)                    Nt2 (gate vbn)
*              vss                               vss
*
* outp - outn = +A (inp - inn): the inp device drives outn.
* - Load RL = 360 ohm to vdd with R2 = 840 ohm to vss: Thevenin 0.70*vdd behind 252 ohm.
*   A fixed tail current through a plain resistor to vdd would move the output common mode by
*   +-15 % of its drop with rscale and vdd in opposite directions (0.32 V at ss, 0.48 V at
*   ff); the divider makes the open-circuit level a ratio of vdd and leaves only a 0.09 V
*   drop (0.36 mA x 252 ohm) to spread: 0.399/0.365/0.435 V at tt/ss/ff (bench/frontend.py).
* - Rdeg = 520 ohm: gain A = Rth/(1/gm + Rdeg/2), 0.53/0.50/0.53 at tt/ss/ff, set mostly by
*   the resistor ratio; it keeps the pair linear for the equaliser's +-0.3 V peaks and puts
*   the lane's signal in the ADC's range (thresholds 0, +-36, +-72, +-108 mV): PRBS7 through
*   the bench channel peaks at +-133 mV with a 105 mV eye at tt.
* - N1, N2: nmos_slvt, 64 fins, 0.36 mA each (6 uA per fin, Vgs ~0.29 V): the sources sit
*   near 0.16 V with the equaliser's 0.45 V common mode, leaving the tails saturated.
* - Nt1, Nt2: nmos_lvt, 80 fins on vbn (rx_bias: 5 uA per fin), 0.36 mA per side (0.15 V
*   across them against 0.34 V across the diode of rx_bias).
* - Bandwidth: 252 ohm with the two track-and-holds (2 x 15 fF per side) and wire: -3 dB at
*   21/19/25 GHz (tt/ss/ff).
* - cw on every local net.
.subckt rx_buf inp inn outp outn vbn vdd vss wscale=1
N1 outn inp sp vss nmos_slvt l=20n nfin=64
N2 outp inn sn vss nmos_slvt l=20n nfin=64
Rdeg sp sn {520*rscale}
Nt1 sp vbn vss vss nmos_lvt l=20n nfin=80
Nt2 sn vbn vss vss nmos_lvt l=20n nfin=80
RLp vdd outp {360*rscale}
RLn vdd outn {360*rscale}
R2p outp vss {840*rscale}
R2n outn vss {840*rscale}
Cw_outp outp vss {cw*wscale}
Cw_outn outn vss {cw*wscale}
Cw_sp sp vss {cw*wscale}
Cw_sn sn vss {cw*wscale}
.ends rx_buf
