* rx_buf: resistively loaded buffer of RAFTER between the equaliser and the two
* track-and-holds, its output common mode held at vdd/2 by a common-mode feedback
* (hand-written, ASAP7 pre-layout).
*
* Ports
*   inp inn     input: the ctle's outputs (common mode about 0.45 V, set by the ctle)
*   outp outn   output: the two th inputs; outp - outn = +A (inp - inn) (the inp device
*               drives outn)
*   vbn         bias: the gate of rx_bias's diode (5 uA per lvt fin)
*   vdd vss     supplies
*   wscale      scales cw on every local net
*
* Topology: source-degenerated NMOS differential pair, one NMOS tail per side from vbn, a
* load resistor per side to a common node vc that Rc feeds from vdd; a PMOS Ncm from vdd into
* vc adds the current that puts the outputs' common mode at vdd/2, its gate driven by a
* 5-transistor error amplifier (tail from vbn) that compares the outputs' common mode, sensed
* through Rsp/Rsn, with vdd/2 from the divider Rr1/Rr2:
*
*   vdd --Rc-- vc --RLn-- outn            vc --RLp-- outp        vdd --Ncm (gate cmg)-- vc
*                          |                          |
*                    N1 (gate inp)              N2 (gate inn)    outp --Rsp-- cms --Rsn-- outn
*                          sp --------Rdeg-------- sn            vdd --Rr1-- cmr --Rr2-- vss
*                    Nt1 (gate vbn)             Nt2 (gate vbn)
*                          vss                        vss
*
*   error amplifier: Na1 (gate cms, drain cmd) and Na2 (gate cmr, drain cmg) on the tail Nat
*   (gate vbn); PMOS mirror Npa1 (diode on cmd) / Npa2 (drain cmg); Cc from cmg to vdd.
*   Cvh / Cvl: equal capacitors from vc to vdd and to vss.
*   cms above cmr raises cmg, which turns Ncm down and lowers vc and both outputs: a negative
*   loop. The differential signal cancels at vc and at cms, so the loop sees the common mode
*   alone.
*
* Why the common mode is vdd/2: the reference ladder's taps are anchored near vdd/2
* (ref_ladder.sp, Ra/Rb), and a comparator's reference pair weighs 1 against its signal pair
* only with both pairs at one common mode; a fixed-current load put the common mode 0.37 to
* 0.50 V over the corners and the weight well off 1 (doc/design/rx_buf.md). The CM follows
* vdd like the ladder's anchor does.
*
* Sizes and their reasons
* - RL = 252 ohm per side from vc: the differential load (the signal currents cancel at vc),
*   which sets the gain and bandwidth where the lane and the model have them.
* - N1, N2: nmos_lvt, 64 fins (5.5 uA per fin at tt). With the drains at vdd/2 the device on
*   the high input leaves saturation first (its gate at the ctle's 0.45 V common mode plus
*   half the input, its drain at vdd/2 less half the output): a higher threshold than slvt
*   keeps it saturated further (more gain and compression range). The lvt pair's larger Vgs
*   puts its sources near 0.1 V.
* - Nt1, Nt2: nmos_lvt, 88 fins on vbn (rx_bias: 5 uA per fin): with the sources near 0.1 V
*   the tails sit close to the edge of saturation and carry a little less than 5 uA a fin;
*   88 fins bring the current to 0.35 mA per side at tt.
* - Rdeg = 640 ohm: sets the gain at tt to about -5.4 dB with the lvt pair's
*   transconductance; the degeneration is linear range.
* - Rc = 600 ohm: without Ncm the common mode would sit far below vdd/2 at every corner
*   (0.7 mA x 600 ohm), so Ncm always adds current (the tails' current less (vdd - vc) /
*   Rc), the rest of the tails' current through Rc. Ncm's share sets the loop's gain (its
*   transconductance times Rc).
* - Ncm: pmos_slvt, 72 fins: with it the amplifier's output cmg sits close to its diode node
*   cmd at every corner, so that the amplifier's own systematic offset is under 2 mV
*   (rxbuf_cm_vdd2_mv below).
* - Rsp, Rsn: 50 kohm: they load each output by 50 kohm to the differential ground, -0.04 dB
*   of gain; with the amplifier's gate they are a pole in the GHz.
* - Rr1, Rr2: 50 kohm each, vdd/2 for 7 uA at tt.
* - Na1, Na2: nmos_slvt, 8 fins (1.25 uA per fin): a low Vgs at vdd/2 on the gates, so that
*   the amplifier's tail device keeps enough voltage across it to stay saturated at ss.
* - Nat: nmos_lvt, 4 fins on vbn: 20 uA (the same density as rx_bias's diode).
* - Npa1, Npa2: pmos_slvt, 2 fins (5 uA per fin).
* - Cc = 0.3 pF (cscale) from cmg to vdd: the loop's dominant pole; to vdd, so that Ncm's
*   gate follows the supply above the loop's bandwidth.
* - Cvh, Cvl = 0.25 pF each (cscale), vc to vdd and to vss: vc's node, and with it the
*   outputs' common mode, is then low in impedance at the track-and-holds' edges (vc about
*   600 ohm at 6 GHz without them: Rc, with Ncm and the tails as current sources; 53 ohm with
*   them: 1 / (2 pi 6 GHz 0.5 pF)), and vc follows vdd/2 of a supply ripple above the
*   loop's bandwidth; larger ones cost phase margin (doc/design/rx_buf.md).
* - The loop's current: the amplifier's 20 uA and the divider's 7 uA; Ncm's current is the
*   tails' own, moved from Rc.
* - Offset: the amplifier's input offset is the CM's (about one to one for Na1/Na2). The
*   specification's 10 mV sigma is on the comparators' devices only.
* - Input common mode: the tails near the edge of saturation make the gain follow the ctle's
*   output common mode (a few % for +-30 mV); the output CM stays put.
* - cw on every local net.
*
* Figures, tt / ss / ff: the CI run of 15aedce, the blocks bench's rxbuf_* lines
* (bench/buf_margin.py: rx_bias and rx_buf, inputs at the ctle's output common mode, loaded as
* in the lane: cw, bank a's th in track and bank b's in hold, each with its flash bank;
* `signoff sim signoff/rafter.toml blocks --corner C`):
*   output common mode  0.3506 / 0.3327 / 0.3692 V: vdd/2 + 0.6 / +0.2 / +1.7 mV (rxbuf_cm_v,
*                       rxbuf_cm_vdd2_mv); 0.35 V + 0.6 / -17.3 / +19.2 mV; it moves by 0.9 /
*                       1.2 / 0.8 mV at the 1 dB compression input (rxbuf_cm_p1db_mv)
*   current             727 / 658 / 776 uA, 0.042 / 0.036 / 0.048 pJ/bit (rxbuf_current_ua,
*                       rxbuf_energy_pj_bit)
*   gain                -5.37 / -5.55 / -5.83 dB at 10 MHz (rxbuf_gain_db)
*   -3 dB, lane's load  24.1 / 19.2 / 30.7 GHz (rxbuf_bw_ghz)
*   1 dB compression    250 / 233 / 265 mV of input (rxbuf_p1db_mv)
*   common-mode loop    30.8 / 25.8 / 30.1 dB at 100 kHz, unity at 194 / 101 / 237 MHz, phase
*                       margin 72 / 81 / 74 degrees; a 20 uA common-mode current step (10 uA
*                       into each output) settles within 5 % in 2.1 / 4.3 / 1.8 ns, 1.0 / 0.0 /
*                       0.4 % past its final value (rxbuf_cm_*)
*   supply ripple       vdd to the CM 0.52 / 0.53 / 0.52 at 10 MHz (the CM follows vdd/2, as
*                       the ladder's anchor does); to the CM's distance from vdd/2 0.026 /
*                       0.047 / 0.024 at 10 MHz, 0.27 / 0.21 / 0.33 at 1 GHz, at most 0.46 /
*                       0.42 / 0.48 (near 300 MHz, above the loop's bandwidth and below
*                       Cvh/Cvl's) (rxbuf_vdd_cm_*)
* Sizes tried, their figures and the block's history: doc/design/rx_buf.md.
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
Cvh vc vdd {0.25p*cscale}
Cvl vc vss {0.25p*cscale}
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
