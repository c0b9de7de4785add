# rx_buf: design notes

The netlist `spice/rx_buf.sp` gives the buffer as it is: its ports, topology, each size with
its reason and its figures at tt / ss / ff from the CI run of 15aedce. This note keeps what
was tried on the way there, with its figure, where that figure came from and why it was left.
"Design-time measurement" means a run made while the change was being made whose folder is
not kept; the commit named is the one that recorded the figure (found with `git log -S`). A
figure of a kept run names the commit and the command.

## Before the common-mode feedback

- f0c2414: a 360 / 840 ohm divider per side as the load.
- b908f0b: load resistors to a common node fed by one resistor (Rc 290 ohm, RL 252 ohm).
- 1fde546: Rc 290 to 250 ohm, the output common mode 0.40 to 0.43 V at tt, so that ss kept
  the divider's 0.365 V and its gain (-6.34 to -5.97 dB at ss).
- a4d3ab9 (the fixed-current load): Rc 250 ohm, no feedback, N1/N2 nmos_slvt on 80-fin
  tails, Rdeg 520 ohm. Its output common mode was 0.429 / 0.366 / 0.499 V at tt / ss / ff,
  fixed by the tails' current and Rc, so it did not follow vdd as the ladder's anchor does,
  and a comparator's reference pair then weighed 0.75 / 0.86 / 0.64 of rp - rn (design-time
  measurement, recorded with f5981ba). Replaced by the feedback (24b64b2, f5981ba).

## The feedback against the fixed-current load

bench/buf_margin.py at tt / ss / ff on this file and, for "before", the same bench on the
fixed-current load of a4d3ab9 (design-time runs, recorded with f5981ba, 53210dc and dfd291d):

| Figure | Fixed-current load (a4d3ab9) | Common-mode feedback (design time) |
|---|---|---|
| output common mode | 0.429 / 0.366 / 0.499 V | 0.3506 / 0.3327 / 0.3692 V |
| current | 722 / 691 / 740 uA | 727 / 658 / 776 uA |
| gain | -5.35 / -5.97 / -5.32 dB | -5.37 / -5.55 / -5.83 dB |
| -3 dB with a4d3ab9's NMOS th and 5 fF | 50.1 / 42.2 / 65.9 GHz | 49.5 / 41.7 / 59.7 GHz |
| 1 dB compression | 290 / 270 / 286 mV | 250 / 233 / 265 mV |
| vdd to the CM at 10 MHz | 1 to 1 | 0.52 / 0.53 / 0.52 |

With the transmission-gate th and its 14 fF hold the loaded -3 dB became 24.1 / 19.2 /
30.7 GHz (recorded with dfd291d; the CI run of 15aedce prints the same, rxbuf_bw_ghz). The
common-mode loop read 73 / 82 / 74 degrees of phase margin, unity at 195 / 101 / 238 MHz
(53210dc); the CI run of 15aedce reads 72 / 81 / 74 and 194 / 101 / 237.

bench/th_margin.py (the blocks bench's th_* lines) with this file against a4d3ab9's (in
brackets), spice/th.sp as at a4d3ab9 (design-time, recorded with 53210dc): th_track_error_mv
0.12 / 0.14 / 0.29 (1.09 / 0.70 / 1.56), th_hold_gain 1.069 / 1.056 / 1.081 (1.094 / 1.085 /
1.099), th_cm_drop_mv 10.8 / 5.9 / 12.7 (30.4 / 12.4 / 56.3), th_jump_cm_mv_max 21.4 / 14.5 /
22.4 (47.0 / 24.6 / 63.7), th_jump_mv_rms 51.6 / 45.1 / 47.6 (47.9 / 42.6 / 45.8),
held_fraction_clk 0.864 / 0.888 / 0.813 (0.860 / 0.887 / 0.797), held_fraction_20ps 0.817 /
0.863 / 0.759 (0.809 / 0.861 / 0.732), th_bw_ghz 42.2 / 32.6 / 53.0 (35.6 / 30.5 / 38.8).

## Sizes tried

- The input pair: the slvt pair of the fixed-current load with this loop read -5.79 / -6.42 /
  -5.73 dB and 217 / 222 / 214 mV of 1 dB compression (bench/buf_margin.py on that variant;
  design-time, recorded with f5981ba). Not taken: with the drains at vdd/2 the device on the
  high input leaves saturation sooner; the lvt pair keeps it saturated further. The lvt
  pair's sources sit near 0.10 / 0.09 / 0.12 V (tt / ss / ff; the operating point of
  buf_margin.py's DC deck, nodes xbuf.sp/sn; design-time).
- Tails: 80 fins before, 88 now, to bring the current back to 0.35 mA per side at tt with the
  sources near 0.1 V.
- Rdeg: 520 ohm before, 640 now, to bring the gain at tt back to the earlier -5.35 dB with
  the lvt pair's larger transconductance.
- Rc: 250 ohm before, 600 now. Ncm then adds about 0.27 / 0.29 / 0.19 mA at tt / ss / ff (the
  tails' current less (vdd - vc) / Rc, vc 0.440 / 0.427 / 0.450 V at the DC deck's operating
  point; design-time).
- Ncm: 96 fins read +1.7 / +2.2 / +2.4 mV from vdd/2, 64 fins +0.2 / -0.7 / +1.4 mV; 72 taken
  (design-time, recorded with f5981ba).
- Na1, Na2 at 8 fins keep 0.14 V or more across the amplifier's tail at ss (design-time).
- Cc: without Cvh/Cvl, a broken-loop AC as buf_margin.py's loop deck makes it, on the draft
  with a 96-fin Ncm (design-time, recorded with 24b64b2 and f5981ba): 1 pF gave 91 / 93 / 91
  degrees at a third of the bandwidth (unity at 71 / 37 / 83 MHz), 0.3 pF 90 / 92 / 91,
  0.15 pF 89 / 92 / 89. 0.3 pF taken.
- Cvh, Cvl (53210dc; design-time): without them (this file otherwise) th_margin.py at tt read
  th_track_error_mv 0.88, th_hold_gain 1.119, th_jump_cm_mv_max 38.9, and the CM's distance
  from vdd/2 per volt of supply was 0.46 / 0.42 / 0.48 at 1 GHz; with 1 pF each 0.095 mV,
  1.069 and 21.0 mV, for less phase margin (46 / 56 / 48 degrees with Cc 0.3 pF, 71 / 80 / 72
  with Cc 1 pF) and a ripple of 0.45 / 0.39 / 0.45 at 100 MHz (Cc 1 pF); 0.25 pF does nearly
  as well at the edges (0.12 mV, 1.069, 21.4 mV) for the margin the netlist gives. 0.25 pF
  taken.

## Sensitivities (8d71377)

- Offset: a 10 mV delvtrand on one device at a time (an alter in buf_margin.py's DC deck at
  tt; design-time) moved the CM by -9.7 / +9.8 mV (Na1 / Na2), +4.3 / -4.8 mV (Npa1 / Npa2),
  +0.5 mV (Nat, Ncm). At 10 mV a device this amplifier would spread the CM by about 15 mV
  sigma; the specification's 10 mV sigma is on the comparators' devices only.
- Input common mode: the same deck's AC at 10 MHz with the input common mode moved by -30 /
  +30 mV (design-time): the gain moved +6.1 / -6.0 % (tt), +4.1 / -6.1 % (ss), +5.6 / -3.9 %
  (ff); on the fixed-current file +2.6 / -2.4, +5.8 / -7.7, +1.0 / -0.8 %. The output CM
  stayed put.
