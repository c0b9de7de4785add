# th: design notes

The netlist `spice/th.sp` gives the track-and-hold as it is: its ports, topology, each size
with its reason and its figures at tt / ss / ff from the CI run of 15aedce. This note keeps
what was tried on the way there, with its figure, where that figure came from and why it was
left. "Design-time measurement" means a run made while the change was being made whose
folder is not kept; the commit named is the one that recorded the figure (found with
`git log -S`). A figure of a kept run names the commit and the command.

Most figures below are from bench/th_margin.py run standalone while the transmission gate was
made (`python bench/th_margin.py --corner C --out DIR --spice VARIANT` on a variant of this
file with the lane's chains), with the buffer replaced by ideal sources at vdd/2 through
252 ohm a side (3 fF each), the stand-in used while rx_buf's common-mode feedback was being
made. Their runs are not kept.

## The NMOS switch (f2f5dfd), replaced in 6ca5226

An NMOS switch alone with 5 fF of hold: at the earlier 0.499 V common mode at ff it left
strong inversion (Ron 179 / 344 / 1561 ohm at CM - 70 / CM / CM + 70 mV; design-time
measurement, recorded with 6ca5226). With the buffer's output at vdd/2 (0.350 / 0.3325 /
0.3675 V at tt / ss / ff) and vdd 0.665 to 0.735 V an NMOS has only 33 to 64 mV of
Vgs - vth at the signal's top. The hold node's -3 dB was 30.4 GHz at ss with the NMOS switch
and 5 fF. Replaced by the transmission gate (6ca5226).

## Switch size (6ca5226)

With the ideal buffer (design-time, recorded with 6ca5226): on-resistance of one side (both
devices, Vds 5 mV) 165 / 170 / 186 ohm at the held CM - 70 / CM / CM + 70 mV at tt, 232 / 247
/ 277 at ss, 123 / 123 / 131 at ff (spread 1.13 / 1.20 / 1.07); Vgs - vth NMOS / PMOS at
CM - 70 / CM / CM + 70 mV: tt 188 / 74, 118 / 144, 48 / 214 mV; ss 173 / 98, 103 / 168,
33 / 238; ff 204 / 74, 134 / 144, 64 / 214; th_ov_gate_mv 144 / 168 / 144 mV. The held common
mode at the hold edge was within 0.4 mV of the buffer's vdd/2 at tt (th_cm_hold_v 0.3504 V).

48 fins each (with a 24-fin inverter), not taken: 113 ohm at tt, but the hold node's -3 dB
rose only from 19.1 to 19.4 GHz (the buffer's 252 ohm and the hold capacitance dominate) and
the held fraction 20 ps after the comparator clock fell from 0.902 to 0.877 (chain 2 4 10 24;
design-time, recorded with 6ca5226).

## The gate signals (6ca5226)

The taken pair (Nckn/Nckp 24 fins, Ndln/Ndlp 8 fins) with the ideal buffer: the PMOS turned
off after the NMOS by th_skew_ps 0.79 ps on average at tt (-0.84 to 2.11 ps over the edges,
rising 1.7 ps per 100 mV of the held level: the NMOS turns off sooner the higher the level,
the PMOS later), 0.97 (-1.07 to 2.77) at ss, 0.60 (-0.93 to 1.79) at ff. Tried and left
(design-time, recorded with 6ca5226):

- a plain 8-fin inverter with the NMOS gates on ck: a skew of 5.2 ps (3.7 to 6.7) at tt, and
  the two banks' switches overlapped by 0.7 ps;
- a 16-fin inverter with pass gates of 16 and 6 fins: 2.4 and 0.74 ps.

From th_margin's deck with ckt and ckb saved, at tt / ff (design-time, recorded with 327b8a1
and dc461a5): ckt falls 2.7 / 2.3 ps and ckb rises 3.3 / 2.8 ps after the
th clock's 50 % fall; 20-80 % edges ck 4.3 / 3.7, ckt 5.7 / 4.9 (the pass gate's RC), ckb
2.9 / 2.6 ps; at ss with wire_th = 2, 3.7 and 4.3 ps, edges 5.6 / 7.3 / 3.7 ps.

## Hold capacitance (2c323b0, 6ca5226, 4bb0e80)

With these switches (inverter 16 fins, pass gate 6 fins, 16 at 10 fF; chain 2 4 10 24) and
the ideal buffer, held_fraction_20ps / th_bw_ghz (design-time, recorded with 6ca5226):

| Corner | 10 fF | 14 fF | 18 fF | 22 fF | 26 fF |
|---|---|---|---|---|---|
| tt | 0.889 / 23.8 | 0.902 / 19.1 | 0.919 / 15.9 | | |
| ss | | 0.939 / 14.2 | | 0.958 / 9.9 | 0.964 / 8.6 |
| ff | | 0.849 / 25.2 | 0.873 / 21.4 | 0.891 / 18.6 | 0.904 / 16.4 |

14 fF meets 0.9 at tt, ss and ss with wire_th = 2 but not at ff (0.857 with these sizes): ff
would need about 26 fF, for 8.6 GHz at ss. Kept at 14 fF: the ss bandwidth (14.2 GHz, from
30.4 GHz with the NMOS switch and 5 fF) is the limit.

20 fF on the merged buffer (4bb0e80, design-time), not taken: 0.891 at 21.2 GHz at ff and
0.956 at 11.2 GHz at ss, whose residual rose to 1.20 mV rms (settling).

## On the merged buffer (bd9d31c, 954dd6e)

With rx_buf's common-mode feedback and the lane's clocking (Xckth_a/b 4 8 12 24 nf3n=4),
bench/th_margin.py standalone on spice/ (design-time, recorded with 954dd6e), at tt / ss / ff
(ss with wire_th = 2 in brackets): held fraction at the comparator clock 0.929 / 0.953 / 0.887
(0.954), 20 ps after it 0.906 / 0.941 / 0.859 (0.942); th_bw_ghz 20.4 / 15.0 / 27.3 GHz
(14.8); -th_overlap_ps 4.74 / 3.71 / 4.53 ps (3.90); track time 74.9 / 74.8 / 75.9 ps (74.4);
the comparator clock 10.0 / 10.7 / 9.4 ps after the later switch device stops (9.1);
th_skew_ps 1.04 / 1.35 / 0.79 ps; th_ov_gate_mv 154 / 161 / 150 mV; held common mode at the
hold edge 0.361 / 0.347 / 0.374 V, against the ladder's r4 +1.6 / +7.9 / -8.4 mV at the
comparator clock (+9.1 / +11.8 / -0.6 after only 2 UIs of warm-up, before 954dd6e gave the
bench 36) and -18.5 / -7.5 / -33.5 mV 20 ps after it; th_cm_drop_mv 25.1 / 21.7 / 31.4 mV;
residual 0.31 / 0.42 / 0.53 mV rms; the other bank's switch moved the buffer output by 59.1 /
51.2 / 60.2 mV rms and its common mode by up to 53 / 50 / 64 mV (15 / 15 / 18 mV with the
ideal buffer, whose common-mode resistance is 126 ohm). The netlist now gives the CI run's
figures of the same bench in the blocks bench; the r4 figures differ from these (the CI run
reads +15.4 / +18.2 / +7.8 mV at the comparator clock).

## The lane on the transmission gate (327b8a1, 14c26e9, dc461a5)

Measured at 853ede7 with `signoff sim signoff/rafter.toml lane --corner tt --at wire_th=1`
and `--corner ff --at wire_th=1`: 0 errors in 272 bits at tt, eye_mv 115.7, margin_mv 50.1
(105.4 and 46.6 with the NMOS switch); 0 in 256 at ff, eye 106.3, margin 46.7. At ss with
wire_th = 2 (`--corner ss --at wire_th=2`, recorded with 14c26e9): 0 in 256, eye 98.3 (98.4
before), margin 39.8, held 0.963 at the clock and 0.951 20 ps after, held CM 2.3 / 17.7 mV
under r4 (0.334 V). At ss with wire_th = 1 on 14c26e9 (recorded with dc461a5): 0 in 256, eye
98.5, margin 41.5.

Read from those lanes' waveforms (hold nodes, comparator clocks, buffer, r4), against the held
value 8 ps before the comparator clock: 0.952 / 0.918 of it at the clock and 0.928 / 0.888
20 ps after (tt / ff); the held common mode at the comparator clock 0.345 / 0.362 V (sd 4.8 /
3.1 mV over the edges), 11 / 16 mV under r4 (0.356 / 0.378 V in the lane) and 31 / 41 mV
under it 20 ps later; the buffer's common mode 0.350 / 0.370 V on average, 0.304-0.399 /
0.324-0.415 V at the extremes. bench/th_margin.py's step levels read the held common mode
13 / 8 mV higher against r4 at the clock than these PRBS waveforms did.
