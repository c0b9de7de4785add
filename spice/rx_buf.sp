* rx_buf: resistively loaded buffer of RAFTER between the equaliser and the two
* track-and-holds, its output common mode held at vdd/2 by a common-mode feedback
* (hand-written, ASAP7 pre-layout; issue 20).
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
* outp - outn = +A (inp - inn): the inp device drives outn.
*
* Why the common mode is vdd/2: the reference ladder's taps are anchored at vdd/2 (ref_ladder.sp,
* Ra/Rb), and a comparator's reference pair weighs 1 against its signal pair only with both
* pairs at one common mode (issue 20: 0.75 / 0.86 / 0.64 of rp - rn at tt / ss / ff with the
* earlier, fixed-current load's 0.429 / 0.366 / 0.499 V). The CM now follows vdd like the
* ladder's anchor does.
*
* Figures: bench/buf_margin.py at tt / ss / ff (the blocks bench's rxbuf_* lines, e.g.
* `signoff sim signoff/rafter.toml blocks --corner tt`), on this file; "before" is the same
* bench on the fixed-current load of a4d3ab9 (Rc 250 ohm, no feedback, N1/N2 nmos_slvt on
* 80-fin tails, Rdeg 520 ohm):
*   output common mode  0.3506 / 0.3327 / 0.3692 V: vdd/2 + 0.6 / +0.2 / +1.7 mV (rxbuf_cm_v,
*                       rxbuf_cm_vdd2_mv); 0.35 V + 0.6 / -17.3 / +19.2 mV over the corners
*                       (before 0.429 / 0.366 / 0.499 V); it moves by 0.9 / 1.2 / 0.8 mV at
*                       the 1 dB compression input (rxbuf_cm_p1db_mv)
*   current             727 / 658 / 776 uA (before 722 / 691 / 740 uA)
*   gain                -5.37 / -5.55 / -5.83 dB (before -5.35 / -5.97 / -5.32 dB)
*   -3 dB, lane's load  24.1 / 19.2 / 30.7 GHz with the transmission-gate th of issue 20
*                       (14 fF hold; blocks runs r_a48_* of the merged tree); 49.5 / 41.7 /
*                       59.7 GHz with a4d3ab9's NMOS th and 5 fF (before 50.1 / 42.2 / 65.9)
*   1 dB compression    250 / 233 / 265 mV of input (before 290 / 270 / 286 mV)
*   common-mode loop    30.8 / 25.8 / 30.1 dB at 100 kHz, unity at 195 / 101 / 238 MHz, phase
*                       margin 73 / 82 / 74 degrees; a 20 uA common-mode current step settles
*                       within 5 % in 2.1 / 4.3 / 1.8 ns, 0.7 / 0.0 / 0.2 % past its final
*                       value
*   supply ripple       vdd to the CM 0.52 / 0.53 / 0.52 at 10 MHz (the CM follows vdd/2, as
*                       the ladder's anchor does; it was 1 to 1 through the fixed load); to the
*                       CM's distance from vdd/2 0.026 / 0.047 / 0.024 at 10 MHz, 0.26 / 0.21 /
*                       0.34 at 1 GHz, at most 0.46 / 0.42 / 0.48 (near 300 MHz, above the
*                       loop's bandwidth and below Cvh/Cvl's)
*   track-and-hold      bench/th_margin.py (the blocks bench's th_* lines) with this file
*                       against a4d3ab9's, spice/th.sp as at a4d3ab9: th_track_error_mv 0.12 /
*                       0.14 / 0.29 (1.09 / 0.70 / 1.56), th_hold_gain 1.069 / 1.056 / 1.081
*                       (1.094 / 1.085 / 1.099), th_cm_drop_mv 10.8 / 5.9 / 12.7 (30.4 / 12.4 /
*                       56.3), th_jump_cm_mv_max 21.4 / 14.5 / 22.4 (47.0 / 24.6 / 63.7),
*                       th_jump_mv_rms 51.6 / 45.1 / 47.6 (47.9 / 42.6 / 45.8), held_fraction_clk
*                       0.864 / 0.888 / 0.813 (0.860 / 0.887 / 0.797), held_fraction_20ps 0.817 /
*                       0.863 / 0.759 (0.809 / 0.861 / 0.732), th_bw_ghz 42.2 / 32.6 / 53.0
*                       (35.6 / 30.5 / 38.8)
*
* Sizes and their reasons
* - RL = 252 ohm per side from vc: the differential load (the signal currents cancel at vc),
*   unchanged, so the gain and bandwidth stay where the lane and the model have them.
* - N1, N2: nmos_lvt, 64 fins (5.5 uA per fin at tt). With the drains at vdd/2 instead of
*   0.43 V the device on the high input leaves saturation first (its gate at the ctle's
*   0.45 V common mode plus half the input, its drain at vdd/2 less half the output): a higher
*   threshold keeps it saturated further. The slvt pair of the earlier file with this loop read
*   -5.79 / -6.42 / -5.73 dB and 217 / 222 / 214 mV of 1 dB compression (the same bench on
*   that variant, measured in issue 20 and not taken). The lvt pair's larger Vgs puts its
*   sources near 0.10 / 0.09 / 0.12 V (tt / ss / ff; the operating point of buf_margin.py's
*   DC deck, nodes xbuf.sp/sn).
* - Nt1, Nt2: nmos_lvt, 88 fins on vbn (rx_bias: 5 uA per fin): with the sources near 0.1 V the
*   tails sit close to the edge of saturation and carry a little less than 5 uA a fin; 88 fins
*   (were 80) bring the current back to 0.35 mA per side at tt.
* - Rdeg = 640 ohm (was 520): the lvt pair on its tails has more transconductance; 640 ohm
*   brings the gain at tt back to the earlier -5.35 dB, and the added degeneration is linear
*   range.
* - Rc = 600 ohm (was 250): without Ncm the common mode would sit far below vdd/2 at every
*   corner (0.7 mA x 600 ohm), so Ncm always adds current: about 0.27 / 0.29 / 0.19 mA at tt /
*   ss / ff (the tails' current less (vdd - vc) / Rc, vc 0.440 / 0.427 / 0.450 V at the DC
*   deck's operating point), the rest of the tails' current through Rc. Ncm's share sets the
*   loop's gain (its transconductance times Rc).
* - Ncm: pmos_slvt, 72 fins: with it the amplifier's output cmg sits close to its diode node
*   cmd at every corner, so that the amplifier's own systematic offset is under 2 mV (the
*   bench with 96 fins read +1.7 / +2.2 / +2.4 mV from vdd/2, with 64 fins +0.2 / -0.7 /
*   +1.4 mV).
* - Rsp, Rsn: 50 kohm: they load each output by 50 kohm to the differential ground, -0.04 dB
*   of gain; with the amplifier's gate they are a pole in the GHz.
* - Rr1, Rr2: 50 kohm each, vdd/2 for 7 uA at tt.
* - Na1, Na2: nmos_slvt, 8 fins (1.25 uA per fin): a low Vgs at vdd/2 on the gates, so that
*   the amplifier's tail keeps 0.14 V or more across it at ss.
* - Nat: nmos_lvt, 4 fins on vbn: 20 uA (the same density as rx_bias's diode).
* - Npa1, Npa2: pmos_slvt, 2 fins (5 uA per fin).
* - Cc = 0.3 pF (cscale) from cmg to vdd: the loop's dominant pole; to vdd, so that Ncm's
*   gate follows the supply above the loop's bandwidth. Without Cvh/Cvl (a broken-loop AC as
*   buf_margin.py's loop deck makes it, on the draft with a 96-fin Ncm, issue 20) 1 pF gave 91
*   / 93 / 91 degrees at a third of the bandwidth (unity at 71 / 37 / 83 MHz), 0.3 pF 90 / 92 /
*   91, 0.15 pF 89 / 92 / 89.
* - Cvh, Cvl = 0.25 pF each (cscale), vc to vdd and to vss: vc's node, and with it the
*   outputs' common mode, is then low in impedance at the track-and-holds' edges (vc about
*   600 ohm at 6 GHz without them: Rc, with Ncm and the tails as current sources; 53 ohm with
*   them), and vc follows vdd/2 of a supply ripple above the loop's bandwidth. Without them
*   (this file otherwise) th_margin.py at tt read th_track_error_mv 0.88, th_hold_gain 1.119,
*   th_jump_cm_mv_max 38.9, and the CM's distance from vdd/2 per volt of supply was 0.46 / 0.42
*   / 0.48 at 1 GHz; with 1 pF each 0.095 mV, 1.069 and 21.0 mV, for less phase margin (46 /
*   56 / 48 degrees with Cc 0.3 pF, 71 / 80 / 72 with Cc 1 pF) and a ripple of 0.45 / 0.39 /
*   0.45 at 100 MHz (Cc 1 pF); 0.25 pF does nearly as well at the edges (0.12 mV, 1.069,
*   21.4 mV) for the margin above (the same benches and broken-loop AC, issue 20).
* - The loop's current: the amplifier's 20 uA and the divider's 7 uA; Ncm's current is the
*   tails' own, moved from Rc.
* - Offset: the amplifier's input offset is the CM's. A 10 mV delvtrand on one device at a time
*   (an alter in buf_margin.py's DC deck at tt, issue 20) moved the CM by -9.7 / +9.8 mV (Na1 /
*   Na2), +4.3 / -4.8 mV (Npa1 / Npa2), +0.5 mV (Nat, Ncm). The specification's 10 mV sigma is
*   on the comparators' devices only; at 10 mV a device this amplifier would spread the CM by
*   about 15 mV sigma.
* - Input common mode: the tails near the edge of saturation make the gain follow the ctle's
*   output common mode: +6.1 / -6.0 % (tt), +4.1 / -6.1 % (ss), +5.6 / -3.9 % (ff) for -30 /
*   +30 mV on it (the same deck's AC at 10 MHz with the input common mode moved, issue 20;
*   the fixed-current file: +2.6 / -2.4, +5.8 / -7.7, +1.0 / -0.8 %); the output CM stays put.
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
