* th: differential CMOS track-and-hold (hand-written, ASAP7 pre-layout; part h3, the switch a
* transmission gate since issue 20).
*
* Function: outp/outn follow inp/inn while ck is high and hold the value at ck falling.
*
* Topology (per side): a transmission gate from inp to outp, NMOS Nswp (gate ckt) beside PMOS
* Npswp (gate ckb); hold capacitor Chp from outp to vss; two half-size dummies on outp with
* drain and source tied, NMOS Ndmp (gate ckb) and PMOS Npdmp (gate ckt). The side n is the
* mirror image. When ck falls each switch releases its channel charge, about half of it onto
* outp, and couples its gate overlap; the dummy of the same type, switching on at the same
* time with the opposite edge, takes that charge back (the NMOS's and the PMOS's charges are
* of opposite sign, so what the dummies miss partly cancels too).
* The two gate signals are made here from ck by a matched pair of paths, so that the NMOS and
* the PMOS turn off together whatever the signal level:
*   ckb = not ck, inverter Nckn/Nckp;
*   ckt = ck through an always-on pass gate Ndln/Ndlp (gates at vdd and vss), whose delay
*         into the NMOS gates stands for the inverter's into the PMOS gates.
* A transmission gate rather than an NMOS alone: with the buffer's output common mode at
* vdd/2 (0.350 / 0.3325 / 0.3675 V at tt / ss / ff) and vdd 0.665-0.735 V an NMOS has only
* 33 to 64 mV of Vgs - vth at the signal's top (CM + 70 mV), and at the earlier 0.499 V
* common mode at ff it left strong inversion (issue 20: Ron 179 / 344 / 1561 ohm at CM - 70 /
* CM / CM + 70 mV); the PMOS conducts best where the NMOS is weakest.
*
* Sizes (figures: bench/th_margin.py standalone, `python bench/th_margin.py --corner C --out
* DIR --spice VARIANT` on this file with the lane's chains, the buffer replaced by ideal
* sources at vdd/2 through 252 ohm a side (3 fF each), as the lead set while rx_buf's
* common-mode feedback was being made; helper runs i20-th run_k4_tt, run_k4_ss, run_k4_ff,
* run_k4_ss_w2)
*   Nswp/Nswn 32 and Npswp/Npswn 32 slvt fins: on-resistance of one side (both devices,
*   Vds 5 mV) 165 / 170 / 186 ohm at the held CM - 70 / CM / CM + 70 mV at tt, 232 / 247 /
*   277 at ss, 123 / 123 / 131 at ff (spread 1.13 / 1.20 / 1.07, th_ron_*); Vgs - vth from
*   BSIM-CMG's op vth, NMOS / PMOS, at CM - 70 / CM / CM + 70 mV: tt 188 / 74, 118 / 144,
*   48 / 214 mV; ss 173 / 98, 103 / 168, 33 / 238; ff 204 / 74, 134 / 144, 64 / 214; the
*   least over the swing of the larger of the two (th_ov_gate_mv) 144 / 168 / 144 mV. 48 fins
*   each (with a 24-fin inverter) were tried: 113 ohm at tt, but the hold node's -3 dB rose
*   only from 19.1 to 19.4 GHz (the buffer's 252 ohm and the hold capacitance dominate) and
*   the held fraction 20 ps after the comparator clock fell from 0.902 to 0.877 (helper runs
*   i20-th run_s48_tt, run_c14_tt; their chain 2 4 10 24).
*   Ndmp/Ndmn 16 and Npdmp/Npdmn 16 fins: half of each switch. The held common mode at the
*   hold edge is within 0.4 mV of the buffer's vdd/2 at tt (th_cm_hold_v 0.3504 V).
*   Nckn/Nckp 24 fins into 48 fins of gates (the PMOS switches and NMOS dummies); Ndln/Ndlp
*   8 fins: the PMOS turns off after the NMOS by th_skew_ps 0.79 ps on average at tt (-0.84
*   to 2.11 ps over the edges, rising 1.7 ps per 100 mV of the held level: the NMOS turns off
*   sooner the higher the level, the PMOS later), 0.97 (-1.07 to 2.77) at ss, 0.60 (-0.93 to
*   1.79) at ff. With a plain 8-fin inverter and the NMOS gates on ck the skew was 5.2 ps
*   (3.7 to 6.7) at tt and the banks' switches overlapped by 0.7 ps (helper run i20-th
*   run_tg10_tt); with a 16-fin inverter, pass gates of 16 and 6 fins read 2.4 and 0.74 ps (runs
*   run_a_tt, run_c14_tt).
*   Chp/Chn 14 fF (cscale): the comparators' kick-back is shared with the hold node, so the
*   held fraction 20 ps after the comparator clock rises with the capacitance, and the hold
*   node's bandwidth falls with it. With these switches (inverter 16 fins, pass gate 6 fins,
*   16 at 10 fF; chain 2 4 10 24; helper runs i20-th run_a_tt, run_c14_* ... run_c26_*),
*   held_fraction_20ps / th_bw_ghz:
*     tt  10 fF 0.889 / 23.8   14 fF 0.902 / 19.1   18 fF 0.919 / 15.9
*     ss  14 fF 0.939 / 14.2   22 fF 0.958 / 9.9    26 fF 0.964 / 8.6
*     ff  14 fF 0.849 / 25.2   18 fF 0.873 / 21.4   22 fF 0.891 / 18.6   26 fF 0.904 / 16.4
*   14 fF meets 0.9 at tt, ss and ss with wire_th = 2 but not at ff (0.857 with these sizes):
*   ff would need about 26 fF, for 8.6 GHz at ss. Kept at 14 fF: the ss bandwidth (14.2 GHz,
*   from 30.4 GHz with the NMOS switch and 5 fF) is the limit. kT/C about 0.5 mV rms a side.
*   On the merged buffer (below) 20 fF read 0.891 / 21.2 GHz at ff and 0.956 / 11.2 GHz at ss,
*   whose residual rose to 1.20 mV rms (settling; helper runs i20-th run_r20_ff, run_r20_ss).
* With rx_buf's common-mode feedback (issue 20, branch i20-cm merged) and the lane's clocking
* (Xckth_a/b 4 8 12 24 nf3n=4), bench/th_margin.py standalone on spice/ (helper runs i20-th
* run_m2_tt, run_m2_ss, run_m2_ff, run_m2_ss_w2), at tt / ss / ff (ss with wire_th = 2):
*   held fraction at the comparator clock 0.929 / 0.953 / 0.887 (0.954), 20 ps after it
*   0.906 / 0.941 / 0.859 (0.942): the aim of 0.9 is met except at ff;
*   hold node -3 dB (th_bw_ghz) 20.4 / 15.0 / 27.3 GHz (14.8);
*   gap between one bank's switch stopping and the other's starting (-th_overlap_ps) 4.74 /
*   3.71 / 4.53 ps (3.90); track time 74.9 / 74.8 / 75.9 ps (74.4); the comparator clock
*   rises 10.0 / 10.7 / 9.4 ps after the later switch device stops (9.1);
*   PMOS turn-off less NMOS turn-off (th_skew_ps) 1.04 / 1.35 / 0.79 ps on average, 0.06 to
*   2.39 / 0.01 to 3.13 / -0.18 to 1.91 ps over the edges, rising with the held level by
*   1.5 / 2.2 / 1.4 ps per 100 mV;
*   Vgs - vth NMOS / PMOS at CM - 70 / CM / CM + 70 mV: tt 177 / 84, 107 / 154, 37 / 224 mV;
*   ss 161 / 110, 91 / 180, 21 / 250; ff 198 / 80, 128 / 150, 58 / 220; the gate's figure
*   (th_ov_gate_mv) 154 / 161 / 150 mV; on-resistance 165-190 / 233-284 / 123-132 ohm
*   (spread 1.15 / 1.22 / 1.08);
*   held common mode at the hold edge 0.361 / 0.347 / 0.374 V; against the ladder's r4 +1.6 /
*   +7.9 / -8.4 mV at the comparator clock and -18.5 / -7.5 / -33.5 mV 20 ps after it (the
*   comparators' common-mode kick-back, th_cm_drop_mv 25.1 / 21.7 / 31.4 mV);
*   residual of the held value 0.31 / 0.42 / 0.53 mV rms (th_track_error_mv); the other
*   bank's switch turning on moves the buffer output by 59.1 / 51.2 / 60.2 mV rms
*   differential (84 / 73 / 85 mV at most) and its common mode by up to 53 / 50 / 64 mV
*   (th_jump_cm_mv_max; 15 / 15 / 18 mV with the ideal buffer, whose common-mode resistance
*   is 126 ohm): the hold node's charge shared with the buffer, settling within the track.
* The lane on it (signoff sim signoff/rafter.toml lane --at wire_th=1 on 853ede7, helper runs
* i20-th lane_tt1 and lane_ff1): 0 errors in 272 bits at tt, eye_mv 115.7, margin_mv 50.1
* (105.4 and 46.6 with the NMOS switch); 0 in 256 at ff, eye 106.3, margin 46.7; 0 in 256 at
* ss with wire_th = 2 (lane_ss2, --corner ss --at wire_th=2), eye 98.3 (98.4 before), margin
* 39.8, held 0.963 at the clock and 0.951 20 ps after, held CM 2.3 / 17.7 mV under r4 (0.334
* V); 0 in 256 at ss (lane_ss1, on 14c26e9), eye 98.5, margin 41.5. Read from its
* waveforms (hold nodes, comparator clocks, buffer, r4), against the held value 8 ps before the
* comparator clock: 0.952 / 0.918 of it at the clock and 0.928 / 0.888 20 ps after (tt / ff);
* the held common mode at the comparator clock 0.345 / 0.362 V (sd 4.8 / 3.1 mV over the
* edges), 11 / 16 mV under r4 (0.356 / 0.378 V in the lane) and 31 / 41 mV under it 20 ps
* later; the buffer's common mode 0.350 / 0.370 V on average, 0.304-0.399 / 0.324-0.415 V at
* the extremes. (bench/th_margin.py's step levels read the held common mode 13 / 8 mV higher
* against r4 at the clock than these PRBS waveforms do: +1.6 / -8.4 mV.) The gate signals
* (th_margin's deck with ckt and ckb saved, run_m1_tt / _ff rerun): ckt falls 2.7 / 2.3 ps
* and ckb rises 3.3 / 2.8 ps after the th clock's 50 % fall;
* 20-80 % edges ck 4.3 / 3.7, ckt 5.7 / 4.9 (the pass gate's RC), ckb 2.9 / 2.6 ps; at ss
* with wire_th = 2 (run_m2_ss_w2 rerun) 3.7 and 4.3 ps, edges 5.6 / 7.3 / 3.7 ps.
* Every local net (outp, outn, ckb, ckt) carries {cw*wscale}; the lane passes wscale={wire_th}.
.subckt th inp inn ck outp outn vdd vss wscale=1
Nckn ckb ck vss vss nmos_slvt l=20n nfin=24
Nckp ckb ck vdd vdd pmos_slvt l=20n nfin=24
Ndln ck vdd ckt vss nmos_slvt l=20n nfin=8
Ndlp ck vss ckt vdd pmos_slvt l=20n nfin=8
Nswp inp ckt outp vss nmos_slvt l=20n nfin=32
Nswn inn ckt outn vss nmos_slvt l=20n nfin=32
Npswp inp ckb outp vdd pmos_slvt l=20n nfin=32
Npswn inn ckb outn vdd pmos_slvt l=20n nfin=32
Ndmp outp ckb outp vss nmos_slvt l=20n nfin=16
Ndmn outn ckb outn vss nmos_slvt l=20n nfin=16
Npdmp outp ckt outp vdd pmos_slvt l=20n nfin=16
Npdmn outn ckt outn vdd pmos_slvt l=20n nfin=16
Chp outp vss {14f*cscale}
Chn outn vss {14f*cscale}
Cw1 outp vss {cw*wscale}
Cw2 outn vss {cw*wscale}
Cw3 ckb vss {cw*wscale}
Cw4 ckt vss {cw*wscale}
.ends th
