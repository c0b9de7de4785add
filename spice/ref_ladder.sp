* ref_ladder: reference taps of one flash bank (hand-written, ASAP7 pre-layout).
*
* Ports: vbn (rx_bias's diode gate), cal (high: calibration), r1..r7 (the taps), vdd, vss,
* wscale (scales cw on every local net).
* Function: seven taps r1 < ... < r7, 18 mV apart at tt, centred on r4 = 0.48 vdd;
* comparator k takes (rp, rn) = (r_k, r_8-k), i.e. a threshold of (k - 4) x 36 mV when its
* reference pair weighs 1 against its signal pair (see Anchor). With cal high the string
* current stops and every tap equals r4.
*
* Topology
*   Mirror: vbn is the gate of rx_bias's diode (nmos_lvt, 4 fins, 20 uA: 5 uA per fin).
*   gm = vbn through a transmission gate (Npg1/Npg2) when cal is low, pulled to vss by Npd
*   when cal is high. Nsk (4 fins, gate gm) sinks 20 uA from the bottom tap r1; Nfd (4 fins)
*   pulls 20 uA through the PMOS diode Npdi, mirrored by Npm into the top tap r7. Npu holds
*   pd at vdd in calibration so that Npm is off.
*   String: six equal resistors R1..R6 = 900 ohm (rscale) from r1 to r7: 20 uA x 900 ohm =
*   18 mV per step, an LSB of 36 mV on inp - inn: the top threshold (+108 mV) sits inside the
*   buffer's swing, and the three thresholds a side resolve the 100 mV eye. The LSB follows
*   rscale; rx_buf's gain does not (a ratio of its resistors with its pair's 1/gm), so the
*   signal over the LSB moves with the corner: the blocks bench's fit_pulse_peak_mv /
*   fit_lsb_mv is 129.85 / 36.01, 140.22 / 40.28, 117.62 / 31.61 mV at tt / ss / ff (3.61 /
*   3.48 / 3.72; the CI run of 15aedce). The model is fitted with the corner's own LSB and
*   thresholds.
*   Anchor: Ra = 18.2 k and Rb = 16.8 k (8.75 k in parallel, 20 uA from vdd) hold r4 at
*   0.48 vdd in both modes; only the difference of the two mirror currents flows into the
*   anchor. Why 0.48 vdd and not the signal's vdd/2 (rx_buf's common-mode feedback holds its
*   output there): a comparator's switching point moves by its reference pair's
*   transconductance over its signal pair's times rp - rn (the reference weight), 1 only with
*   both pairs' gates at one common mode when the comparator decides. The held common mode
*   falls while the comparators integrate (their tails pull the hold nodes down through the
*   input devices' gate capacitance), so at the decision it sits below the buffer's; at
*   0.48 vdd the weights are near 1: the blocks bench's ref_weight_36 / _72 / _108 (the fit's
*   fit_live deck, the mean over each level's four seed-1 comparators; the CI run of 15aedce)
*   1.015 / 0.984 / 0.998 at tt, 1.005 / 0.958 / 0.979 at ss, 1.014 / 1.004 / 1.010 at ff.
*   The fit measures every comparator with its ladder live (bench/fit_decks.py fit_live), so
*   the model carries what is left. The weights with r4 at vdd/2: doc/design/ref_ladder.md.
*   Taps: 20 fF (cscale) on each tap to vss absorbs the comparators' kick-back; the tap
*   source resistance is a few kohm, so a tap recovers within the reset half-period.
* Sizes
*   Nsk, Nfd: nmos_lvt 4 fins, the same as the rx_bias diode (1:1); Nsk's drain sits at
*   r1 ~ 0.30 V, close to the diode's 0.34 V.
*   Npdi, Npm: pmos_slvt 4 fins (low current density: Vsg close to Npm's 0.24-0.28 V across
*   it), so that the two mirror currents agree within ~2 % over corners.
*   Pass gate, pull-down, inverter: 1 fin (static levels).
* Power: 20 uA string + 20 uA diode branch + 20 uA anchor, about 42 uW at tt.
* Every local net carries {cw*wscale}.
.subckt ref_ladder vbn cal r1 r2 r3 r4 r5 r6 r7 vdd vss wscale=1
Ncl1 calb cal vss vss nmos_lvt l=20n nfin=1
Ncl2 calb cal vdd vdd pmos_lvt l=20n nfin=1
Npg1 vbn calb gm vss nmos_lvt l=20n nfin=1
Npg2 vbn cal gm vdd pmos_lvt l=20n nfin=1
Npd gm cal vss vss nmos_lvt l=20n nfin=1
Nsk r1 gm vss vss nmos_lvt l=20n nfin=4
Nfd pd gm vss vss nmos_lvt l=20n nfin=4
Npdi pd pd vdd vdd pmos_slvt l=20n nfin=4
Npm r7 pd vdd vdd pmos_slvt l=20n nfin=4
Npu pd calb vdd vdd pmos_lvt l=20n nfin=1
R1 r1 r2 {900*rscale}
R2 r2 r3 {900*rscale}
R3 r3 r4 {900*rscale}
R4 r4 r5 {900*rscale}
R5 r5 r6 {900*rscale}
R6 r6 r7 {900*rscale}
Ra vdd r4 {18.2k*rscale}
Rb r4 vss {16.8k*rscale}
C1 r1 vss {20f*cscale}
C2 r2 vss {20f*cscale}
C3 r3 vss {20f*cscale}
C4 r4 vss {20f*cscale}
C5 r5 vss {20f*cscale}
C6 r6 vss {20f*cscale}
C7 r7 vss {20f*cscale}
Cw1 calb vss {cw*wscale}
Cw2 gm vss {cw*wscale}
Cw3 pd vss {cw*wscale}
Cw4 r1 vss {cw*wscale}
Cw5 r2 vss {cw*wscale}
Cw6 r3 vss {cw*wscale}
Cw7 r4 vss {cw*wscale}
Cw8 r5 vss {cw*wscale}
Cw9 r6 vss {cw*wscale}
Cw10 r7 vss {cw*wscale}
.ends ref_ladder
