* rx_buf: resistively loaded buffer of RAFTER between the equaliser and the two
* track-and-holds (hand-written, ASAP7 pre-layout).
*
* Topology: source-degenerated NMOS differential pair, one NMOS tail per side from vbn,
* a load resistor per side to a common node vc that one resistor feeds from vdd:
*
*   vdd --Rc-- vc --RLn-- outn                 vc --RLp-- outp
*                          |                               |
*                    N1 (gate inp)                   N2 (gate inn)
*                          sp ----------Rdeg----------- sn
*                    Nt1 (gate vbn)                  Nt2 (gate vbn)
*                          vss                             vss
*
* outp - outn = +A (inp - inn): the inp device drives outn.
* - Load: RL = 252 ohm per side from vc, Rc = 250 ohm from vdd to vc. The differential
*   signal currents of the two sides cancel at vc, so the differential load is RL alone:
*   the same 252 ohm as the Thevenin resistance of the earlier divider (360 ohm to vdd with
*   840 ohm to vss per side), hence about the same gain and bandwidth. Rc carries only the
*   two tail currents (0.72 mA): 0.72 mA x 250 ohm + 0.36 mA x 252 ohm = 0.27 V below vdd.
*   The divider's 840 ohm legs to vss carried 0.95 mA that did no work; without them rx_buf
*   takes 0.722 mA instead of 1.672 mA at tt (0.042 instead of 0.098 pJ/bit), 0.691 / 0.740
*   mA at ss / ff instead of 1.447 / 1.958 mA (bench/buf_margin.py on this file and on the
*   divider, h14-rxbuf: build/explore; the same figures in the blocks part of
*   build/lane_tt_c250, build/blocks_ss_c250, build/blocks_ff_c250 at 1fde546). The lane at
*   tt (build/lane_tt_c250): 0.142 instead of 0.197 pJ/bit, rx_buf 30 % of it (was 49 %).
* - Rc = 250 ohm sets the common mode: a fixed current through resistors, no longer a ratio
*   of vdd, so it spreads with vdd and rscale together: 0.429 / 0.366 / 0.499 V at tt/ss/ff
*   (the divider: 0.399 / 0.365 / 0.435 V). It is set by ss: there the pair's drains are
*   lowest and its gain falls with them (-6.34 dB at 0.336 V with Rc = 290 ohm, -5.97 dB at
*   0.366 V with 250 ohm; the divider -5.98 dB at 0.365 V); the blocks bench's error-rate
*   estimate at ss fell from -13.2 to -10.7 with Rc = 290 ohm (build/blocks_ss_b908f0b) and
*   is -13.29 with 250 ohm (build/blocks_ss_c250).
*   The track-and-hold switches get less gate drive at tt and ff: the held nodes' -3 dB
*   through the tracking th is 35.6 / 30.4 / 38.8 GHz at tt / ss / ff (the divider: 38.9 /
*   30.5 / 49 GHz). The blocks bench at ff with this file against the divider
*   (build/blocks_ff_c250, build/blocks_ff_base): th gain 0.869 / 0.845, log10 BER estimate
*   -13.10 / -13.24, short-channel eye 240.7 / 234.5 mV.
* - N1, N2: nmos_slvt, 64 fins, 0.36 mA each (6 uA per fin, Vgs ~0.29 V): the sources sit
*   near 0.16 V with the equaliser's 0.45 V common mode, leaving the tails saturated.
* - Nt1, Nt2: nmos_lvt, 80 fins on vbn (rx_bias: 5 uA per fin), 0.36 mA per side (0.15 V
*   across them against 0.34 V across the diode of rx_bias).
* - Bandwidth: 252 ohm with the lane's load (bank a's th in track with its flash bank, bank
*   b's th in hold, cw): -3 dB at 50.1 / 42.2 / 65.9 GHz (tt/ss/ff, bench/buf_margin.py;
*   49.5 / 42.2 / 59.8 GHz with the divider load).
* - cw on every local net.
.subckt rx_buf inp inn outp outn vbn vdd vss wscale=1
N1 outn inp sp vss nmos_lvt l=20n nfin=64
N2 outp inn sn vss nmos_lvt l=20n nfin=64
Rdeg sp sn {640*rscale}
Nt1 sp vbn vss vss nmos_lvt l=20n nfin=88
Nt2 sn vbn vss vss nmos_lvt l=20n nfin=88
Rc vdd vc {600*rscale}
RLp vc outp {252*rscale}
RLn vc outn {252*rscale}
Ncm vc cmg vdd vdd pmos_slvt l=20n nfin=72
Rsp outp cms {50k*rscale}
Rsn outn cms {50k*rscale}
Rr1 vdd cmr {50k*rscale}
Rr2 cmr vss {50k*rscale}
Na1 cmd cms ta vss nmos_slvt l=20n nfin=8
Na2 cmg cmr ta vss nmos_slvt l=20n nfin=8
Nat ta vbn vss vss nmos_lvt l=20n nfin=4
Npa1 cmd cmd vdd vdd pmos_slvt l=20n nfin=2
Npa2 cmg cmd vdd vdd pmos_slvt l=20n nfin=2
Cc cmg vdd {0.3p*cscale}
Cw_outp outp vss {cw*wscale}
Cw_outn outn vss {cw*wscale}
Cw_sp sp vss {cw*wscale}
Cw_sn sn vss {cw*wscale}
Cw_vc vc vss {cw*wscale}
Cw_cms cms vss {cw*wscale}
Cw_cmr cmr vss {cw*wscale}
Cw_cmd cmd vss {cw*wscale}
Cw_cmg cmg vss {cw*wscale}
Cw_ta ta vss {cw*wscale}
.ends rx_buf
