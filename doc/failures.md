# Design failures

Each failure met while building RAFTER, by block: what failed, its cause, its fix, and the commit
that landed the fix; where none was made, "open" and the signoff/pending row that holds it, or
"measured, not taken" with the commit that recorded the measurement. A figure names the run that
made it: the CI run of a commit, a bench command at a corner on a commit, or "measured at
<commit>"; "at design time" marks a figure of a run that no commit reproduces, and a figure that
names no run was measured at design time on the code of the commit named at the end of its entry.

## Bench: channel and transmitter

- **`pwl file=` on a voltage source.** ngspice rejected the deck ("parameter value out of range or
  the wrong type"). Cause: ngspice has no file form of PWL for V sources. Fix: the XSPICE
  `filesource`, its file name a string parameter of `tx_driver`. Fixed in c0638ac.
- **The transmitter replayed its pattern.** The source jumped back to the first point after the last
  one. Cause: `filesource` repeats its file. Fix: `bench/prbs.py` holds the last level to 1 us.
  Fixed in c0638ac.
- **Negative capacitance in early ladders.** With 96 to 120 ps of ladder delay the dielectric
  branches needed more capacitance at 6 GHz than the line had. Fix: 20 sections of 7 ps. Fixed in
  c0638ac.
- **Ripple of the first skin fit.** One cell a decade on fixed corners gave 5 to 9 % ripple of
  R/sqrt(f) and 0.7 dB too little loss at 3 GHz. Fix: a nonlinear fit of corners and values. Fixed
  in c0638ac.
- **Skin cells outside their own bound.** The first committed cells missed +-2 % of the sqrt(f)
  target below 105 MHz and above 25 GHz (3.6 % at 30 GHz); the fit script was not kept. Cause:
  fitted over a band about 5 % low. Fix: `bench/channel_fit.py`, least squares then minimax with Re
  Zs(6 GHz) held; every value of `channel_sec` is what it prints. Fixed in c0638ac.
- **Channel test measured at t = 0 and on an edge.** `meas when ... fall=1` failed because the wave
  starts at exactly 0, and a level check sampled inside the next edge's ramp. Fix: a delayed pulse,
  and samples at bit centres. Fixed in c0638ac.

## Termination, equaliser and buffer (rx_term, ctle, rx_buf, model/budget.py)

- **Signs of the reference's equations as read from its scan.** The first budget put the zero of the
  feedback path in the left half plane and gave Mπ the wrong sign; its curve did not look like the
  ngspice AC at all. Cause: two signs of the equations as read from the scanned reference. Fix: the
  equations re-derived from the small-signal circuit (Mπ = −Δ/M, the zero in the right half plane),
  written in `model/budget.py` with a note at each correction. Fixed in f0c2414.
- **The lossless budget 2.8 to 3.9 dB off ngspice.** The reference's equations have ideal inductors;
  the blocks carry the series resistance of Q = 10 at 6 GHz. Fix: each winding of the budget is sL +
  R, so the budget is the same circuit as the netlist (0.04 to 0.06 dB off over the corners in the
  blocks bench). Fixed in f0c2414.
- **The first eye search locked on the wrong phase.** A coarse search over one UI found a local best
  near the crossing. Fix: every 0.5 ps delay over 40 UI, the eye at each. Fixed in f0c2414.
- **The buffer's output common mode outside the track-and-hold's window.** A fixed tail current into
  a plain load resistor moved the output common mode with rscale and vdd in opposite directions:
  0.32 V at ss and 0.48 V at ff, too little gate drive for the slvt switches at ss. Fix: a divider
  load (360 ohm to vdd, 840 ohm to vss) makes the open-circuit level a ratio of vdd: 0.399 / 0.365 /
  0.435 V at tt / ss / ff. Fixed in f0c2414.
- **Q above 10 at ff.** With lscale 0.9 and rscale 0.85 a series resistance sized for Q = 10 at tt
  gave Q above 10 at ff. Fix: the series resistance is sized for Q = 10 at ff (Rs = (0.90/0.85) 2π 6
  GHz L / 10), so Q is below 10 at tt and ss. Fixed in f0c2414.
- **`ac lin 2` gave no 10 MHz point.** The boost read its low frequency from the wrong point. Fix: a
  decade sweep that holds 10 MHz, 6 GHz and the budget band. Fixed in f0c2414.
- **rx_buf's divider spent half of the lane's energy** (49 % of 0.197 pJ/bit, its 840 ohm legs 0.95
  mA that did no work). Fix: the two load resistors go to a common node fed by one resistor from
  vdd; the differential currents cancel there, so the differential load stays 252 ohm: 0.722 instead
  of 1.672 mA at tt (bench/buf_margin.py). Fixed in b908f0b.
- **The buffer's gain at ss falls with its output common mode.** The first common-node load (Rc =
  290 ohm) kept 0.40 V at tt but gave 0.336 V at ss, where the pair's drains came 30 mV closer to
  its sources: gain -6.34 instead of -5.98 dB, and the blocks bench's error-rate estimate at ss fell
  from -13.20 to -10.71 (`signoff sim signoff/rafter.toml blocks --corner ss` on b908f0b). Fix: Rc =
  250 ohm, the common mode 0.43 V at tt so that ss keeps 0.366 V and -5.97 dB; ff goes to 0.499 V
  (0.24 V of switch gate drive at ff's strong devices). Fixed in 1fde546.
- **The slvt pair lost gain and linear range with its drains at vdd/2.** The first common-mode
  feedback (the earlier pair and tails, Rc 600 ohm, a PMOS into vc from a 5-transistor amplifier)
  read -5.82 / -6.58 / -5.74 dB and 214 / 221 / 212 mV of 1 dB compression at tt / ss / ff against
  -5.35 / -5.97 / -5.32 dB and 290 / 270 / 286 mV before (bench/buf_margin.py on each netlist).
  Cause: at vdd/2 on the drains the device with the high input, its gate at the ctle's 0.45 V common
  mode plus half the input, leaves saturation early (gate above drain by more than its threshold).
  Fix: nmos_lvt input pair (a higher threshold), tails 88 fins instead of 80 (the pair's sources
  near 0.1 V leave the tails near the edge of saturation), Rdeg 640 ohm instead of 520 for the tt
  gain: -5.37 / -5.55 / -5.83 dB, 250 / 233 / 265 mV. The compression is still 7 to 14 % below its
  earlier value, the cost of the lower drains. Fixed in f5981ba.
- **The common mode sat 8 mV low at ss.** The first loop read 0.3246 V against vdd/2 = 0.3325 V at
  ss (tt -2.3 mV, ff +0.2 mV). Cause: its 40-fin PMOS needed 0.40 V of Vsg at ss, which put the
  amplifier's output at 0.27 V, its output device near triode and the loop's gain low. Fix: 72 fins
  (96 put the output above the amplifier's diode node and gave a +1.7 to +2.4 mV systematic offset;
  72 leaves +0.6 / +0.2 / +1.7 mV). Fixed in f5981ba.
- **The model's error-rate estimate at ff fell short of its stretch aim.** The ff lane bench with
  this common-mode feedback (`signoff sim signoff/rafter.toml lane --corner ff --at wire_th=1` on
  53210dc) read log10_ber -11.43 at the model's own phase (31.9 ps) against the aim of -12; its
  bathtub's lowest is -15.81 at 28.0 ps, and the lane itself counted 0 errors in 256 bits (eye 109.7
  mV, margin 45.2 mV). Cause not established (the buffer's ff gain is 0.5 dB lower than before,
  -5.83 against -5.32 dB, and its compression 265 against 286 mV; the model's phase sits 3.9 ps from
  the bathtub's centre, as at tt, where the estimate is -13.67). Not fixed as such; the CI run of
  15aedce reads -14.125 at ff (ber_estimate, met).
- **The equaliser's inductors are not buildable on the kit's metals (found, not mended).** As square
  spirals on M8 and M9 (80 nm-pitch copper, the kit's top metals), Lf = 13 nH and Lg = 10 nH take
  about 110 um a side and have Q about 1.5 at 6 GHz against the netlist's 9.4, with over 100 fF to
  the silicon (doc/spirals.py, the datasheet's section on them). Cause: the netlist's ideal
  inductors assume an RF back end that the predictive kit does not describe. Not fixed: the
  datasheet states what the lane would need without them (doc/spirals.py, a6100b4); open:
  signoff/pending ctle_inductors.

## Track-and-hold (th, its clock chains, bench/th_margin.py)

- **The held level read too early.** The track-and-hold's own test read the held value 5 ps after
  the 50 % point of the clock's fall, when the 10 ps edge has just ended and the dummy's charge is
  still settling (7 mV off at tt). Fix: the test reads it 10 ps after, where the lane's comparators
  fire (0.3 and 1.9 mV off for +100 and -100 mV). Fixed in f2f5dfd.
- **Singular first matrix in the blocks decks.** The track-and-hold's dummy switches (drain on
  source) are off while the front end is measured in track, and the first operating-point matrix is
  singular at their internal node; gmin stepping then completes. The front-end script took the
  warning for a failure. Fix: the warning fails a deck (the blocks bench's and the block tests')
  only if neither the gmin nor the source stepping after it completes. Fixed in f2f5dfd.
- **The two banks' track-and-hold switches overlapped**. The th clock chains of both banks were the
  same symmetric inverter chain on complementary phases, so one bank's switch started to conduct as
  the other's stopped: bench/th_margin.py read an overlap of 0.0 / 1.4 / -0.5 ps at tt / ss / ff and
  1.5 ps at ss with wire_th=2 (at 0.1 % of the on conductance; +0.1 ps at tt with a 0.25 ps step),
  and a second reading at design time 0.6 ps (at most 1.3 ps), which lets the other bank's charge
  onto the sample. Fix: the third stage of the th chains has a weak NMOS (clkbuf nf3n=4 of 10 fins),
  so each th clock rises about 5 ps later than it falls: a gap of 5.1 / 4.6 / 5.0 ps at tt / ss / ff
  (4.8 at ss with wire_th=2), for 5.2 ps less track time (76.4 ps at tt). The residual of the held
  value against the buffer's fell from 0.67 to 0.22 mV rms and the buffer's jump at the hold edge
  from 55 to 47 mV rms at tt; the buffer's common-mode jump rose from 10 to 26 mV (the off-going
  switch's charge and the on-going one's no longer cancel), which settles within the track. Fixed in
  bec0a9b.
- **A crossing read by linear interpolation of an exponential.** The first overlap reading
  interpolated the switch's gds linearly between time points, in subthreshold, and read the overlap
  1.2 ps too high at a 2 ps step (0.6 ps at 1 ps). Fix: th_margin interpolates log(gds); 2 ps
  against 0.25 ps then differ by 0.11 ps. Fixed in bec0a9b.
- **A plain inverter for the PMOS gates made a signal-dependent aperture and an overlap.** With the
  NMOS gates on ck and ckb from an 8-fin inverter, the PMOS stopped conducting 5.2 ps (3.7 to 6.7)
  after the NMOS at tt, and the holding bank's PMOS still conducted when the other bank's switch
  started: th_overlap_ps +0.67 (bench/th_margin.py at design time, the buffer as ideal sources at
  vdd/2). Cause: ckb starts to rise only after ck has crossed the inverter's threshold, and one
  stage of delay into 48 fins of gates. Fix: the NMOS gates take ck through an always-on pass gate
  (Ndln/Ndlp) whose delay stands for the inverter's; skew 0.79 ps at tt with 8 fins (measured at
  6ca5226, ideal buffer), 1.14 ps with rx_buf's common-mode feedback (bench/th_margin.py at tt on
  bd9d31c). Fixed in 6ca5226.
- **The pass gate's first netlist had its gate and source swapped** (`Ndln ck ckt vdd vss`, d g s
  b): ckt stuck near 0.48 V, the NMOS switches never conducted, and bench/th_margin.py stopped with
  "6 hold edges, 3 of bank a, in 12 UIs" instead of printing a figure. Fix: the terminal order d g s
  b (`Ndln ck vdd ckt vss`), checked in an operating-point deck. Fixed in 6ca5226.
- **The new switch came later after the th clock and left too small a gap at ss.** The th's own
  inner stage and its load (inverter, pass gate, 64 gate fins a side) put the later switch device's
  stop about 5 ps after the th clock's fall: the comparator clock rose 7.8 / 7.4 / 7.7 ps after it
  at tt / ss / ff and 4.8 ps at ss with wire_th = 2 (10 to 11 ps before), and the gap between the
  banks was 2.53 ps at ss (tests/test_sampler.py asks more than 3 ps; at design time). Fix: the th
  chains 4 8 12 24 nf3n=4 (from 2 4 10 24): 10.0 / 10.7 / 9.4 ps and 9.1 ps, gaps 4.74 / 3.73 / 4.55
  ps and 3.94 ps (bench/th_margin.py on bd9d31c). Fixed in 6ca5226.
- **Open: the held fraction 20 ps after the comparator clock stays under 0.9 at ff** (0.860 with
  rx_buf's common-mode feedback, bench/th_margin.py at ff on bd9d31c; 0.906 / 0.941 at tt / ss,
  0.942 at ss with wire_th = 2). Cause: the comparators' kick-back is shared with the hold node; ff
  has the strongest kick-back and the least capacitance (cscale 0.85). With capacitance alone ff
  needs about 26 fF (0.904, at design time), which takes the hold node's -3 dB at ss to 8.6 GHz
  (30.4 GHz with the NMOS switch and 5 fF). Kept at 14 fF (15.0 GHz at ss). Not tried: a buffer or a
  preamplifier per bank. Open: signoff/pending kickback_not_reduced.
- **Two tests failed on the new th.** tests/test_sampler.py::test_flash_bank_codes[tt] reads codes 0
  0 1 3 4 6 7 7 for 0 .. 7. Its deck (tests/cases/sampler_bank.sp) drives the th at a 0.40 V common
  mode, the earlier buffer's, against the ladder's anchor at vdd/2: the reference pair weighs under
  1 there (the ladder, below), which the earlier th's larger kick-back loss happened to offset; with
  a held fraction of about 0.93 the outer thresholds land inside -100 and +60 mV. A copy of the deck
  at 0.35 V (the lane's common mode now) read 0 1 2 3 4 5 6 7.
  tests/test_buf_margin.py::test_buffer_at_tt asks rxbuf_bw_ghz > 45: with the lane's load (bank a's
  th in track, 14 fF and the gate's caps) the buffer output's -3 dB is 24.1 GHz at tt (30.7 at ff;
  49.5 / 59.7 with the NMOS th and 5 fF; the lanes at tt and ff, measured at 327b8a1). The lane
  stays error-free at tt and ff with a larger eye. Kept as listed misses (next entry).
- **Two tests' premises were the earlier circuits'.** tests/test_sampler.py's flash bank deck drives
  the th at 0.40 V, the earlier buffer's common mode, 50 mV above the ladder's anchor: it reads
  codes 0 0 1 3 4 6 7 7 on the new th. It stays in as a listed miss (xfail, strict) beside the same
  deck at the lane's 0.35 V (tests/cases/sampler_bank_cm35.sp). tests/test_buf_margin.py asks the
  buffer's loaded -3 dB above 45 GHz, the earlier load's 50.1 GHz less a margin; with the
  transmission gate's 14 fF it is 24.1 GHz at tt. The bound stays: that assertion is a test of its
  own, a listed miss (xfail, strict); the lane's eye and error count judge the front end's
  bandwidth. Listed misses since 5cf0809 and 431d37d (the deck at 0.35 V); signoff/pending
  listed_test_misses.

## Comparators and trim (sa_comp, the trim DACs, the comparators' noise)

- **The trim reached about 4 sigma, not the +-120 mV of sa_comp.sp's comments of the time.** In circuit, clocked
  as in the lane, the trim moved the switching point by +105 / -97 mV on average and +88 / -85 mV at
  the least comparator at tt (at design time): the comments gave the nominal comparator's points
  from the ramp deck sampler_trim, not the reach over mismatched comparators, and code 31 sits only
  15 codes above 16. The mismatch bench now prints the least reach over its 112 comparators at the
  nearer end (trim_reach_min_mv, trim_reach_min_sigma): 84.5 / 87.1 / 82.4 mV, 4.02 / 3.98 / 3.90
  sigma at tt / ss / ff (the mismatch bench on 0ba7a2f and 03ce647). Not mended then: a 2-fin lvt
  trim pair against 5-fin inputs reached 5.7 sigma at ss in a design-time deck of seed 1's fourteen
  (at a 0.39 V input common mode; the same deck gave 3.5 sigma for these sizes), but at tt one
  comparator of seed 2 had its code-0 point beyond the +-255 mV of the searches (the mismatch
  bench's run at tt failed there), the fit's search starts (fit_decks.SP_START_MV, the old curve)
  sent most of its points to the wide searches (the tt run took 22.7 CPU minutes to its failure),
  its 8-code span near code 16 broke tests/test_sampler.py's 9 mV a code, and it held 0.79 of the
  signal 20 ps after the comparator clock against 0.807. 3-fin inputs reached 4.6 sigma at ss, a
  1-fin slvt pair had a coarser middle (8.3 mV a code at tt). A wider reach needs the fit's starts
  and search range with it (bench/fit_decks.py) and a decision on the test's step bound. Fixed in
  3524656 (below).
- **Kick-back neutralisation (measured, not taken).** Capacitors from each comparator input to the
  opposite drain raised the held fraction at the comparator clock (0.847 to 0.92 with 0.2 fF at tt)
  but 20 ps after it only from 0.807 to 0.84, and the held common mode then fell 118 mV instead of
  24 (each capacitor sees the opposite drain's whole fall); 1.4 fF more a side on the hold node. See
  spice/sa_comp.sp. Recorded in 0ba7a2f.
- **The trim reached 4.4 to 4.5 sigma, not 5.** On the circuits of 2d4ed72 the least reach at the
  nearer end over the mismatch bench's 112 was 96.9 / 97.0 / 98.6 mV, 4.46 / 4.39 / 4.50 sigma (CI
  run of 2d4ed72). Cause: one 1-fin lvt device a side on DACs from rail to rail, whose code-31 end
  sits 15 codes from code 16 (the code-0 end 16), with a curve not steep enough at the ends for 5
  sigma under the 8-code span that tests/test_sampler.py allows (9 mV a code near code 16). Fix
  (spice/sa_comp.sp): a parallel lvt + rvt pair, 1 fin each a side, on narrowed DACs. Measured with
  the DACs split evenly to both rails (vtp = vdd (code + 5.5) / 42, 0.131 .. 0.869 vdd; commit
  e58fb50): the least reach 122.8 / 116.6 / 123.5 mV at tt / ss / ff (the mismatch bench at each
  corner on e58fb50), 5.66 / 5.28 / 5.64 sigma of the earlier sample's 21.7 / 22.1 / 21.9 mV, 7.20 /
  6.77 / 7.24 of this sample's 17.0 to 17.2 mV; the trimmed offsets at most 4.15 / 4.25 / 4.20 mV,
  the trim step at the trims 6.3 to 6.7 mV, seed 1's 8-code span from code 16 55.5 / 58.5 mV at tt.
  The sample's sigma fell because the two added devices redraw every comparator (bench/mismatch.py
  draws in instance order, 43 devices a comparator): the same device weights (a fit of the 112
  offsets at ss on their draws) give 17.5 mV on the new draws and 22.4 mV on the old, 21.0 mV for
  the population; the reach in sigma of the bench's own sample flatters the trim, and sa_comp.sp
  gives both. Taken: the same pair on DACs with code 16 at their middle (vtp = vdd (code + 4.5) /
  41, 0.110 .. 0.866 vdd), code 31's end where the split DAC's was: seed 1's fourteen at ss (the
  trim bench at ss, measured at 3524656) reach 155.8 / 139.1 mV on average up / down, 127.55 mV at
  the least, against 145.0 / 138.0 and 126.49 on the split DAC (the same bench on e58fb50); the
  mismatch bench at ss (measured at 3524656, the only corner run on it): least 117.6 mV, 6.86 sigma
  of 17.13 mV (5.32 of 22.1), trimmed offsets at most 3.87 mV. Fixed in 3524656.
- **Splitting the end resistor did not even the ends, and it moved code 16 off the middle.** vtp =
  vdd (code + 1/2) / 32 (half a unit to each rail) moved 2 mV from the up end to the down end at ss
  (seed 1's fourteen at design time: 123.0 / 111.0 mV against 125.1 / 109.3): the down end's
  shortfall is mostly the circuit's (every size tried had it, 4 to 16 mV), not the DAC's half code.
  With the pair the split DAC put code 16 half a code (about 3 mV) past the middle: the nominal
  comparator's code-16 point was -3.9 mV at tt, ss and ff against tests/test_sampler.py's 4 mV, and
  bench/comp_margin.py's comp_regen deck (four comparators at code 16, inputs +-1 and +-0.25 mV) had
  every input on one side of the switching point: regen_tau_meta_ps -0.40 ps against regen_tau_ps
  2.38 ps, and tests/test_comp_margin.py failed. Fix: code 16 at the DACs' middle again, with code
  31's end kept where the split had it (code 0's end one code further). Fixed in 3524656.
- **Stronger pairs put too much of the reach in the outer codes or coarsened the middle.**
  Design-time runs of seed 1's fourteen at ss (sizes and figures in doc/design/sa_comp.md): a 2-fin
  rvt pair reached 146 mV at the least but with steps of 20 mV a code at the ends; the pairs with an
  sram device bent the curve as much; a 2-fin lvt pair on narrowed DACs is nearly linear, so that
  its 118.5 mV at the least (0.17 .. 0.83 vdd; 5.4 sigma of 22.1 mV) came with a 63.5 mV 8-code
  span, 8.3 mV a code near code 16, against the taken pair's 6.2 at tt. Measured, not taken
  (recorded in 3524656).
- **The fit's search starts and bounds were the earlier trim's.** fit_decks.SP_START_MV (the search
  starts at the nine codes) gave about 190 mV from code 0 to 31, the new trim about 296; a
  comparator's 4-code change from code 0 to 4 differs from the table's by up to 9.0 mV (TABLE_ERR
  was 12 mV from 8.6), one code moves the switching point by up to about 0.45 of the DAC outputs'
  change (DAC_SENS was 0.2), the mismatch bench's pass B searched its ends +-15 mV where the reach
  differs by up to 19 mV from the mean, and dac_tau() assumed the 100 kohm DACs. Fix: the table from
  the new trim's seed-1 mean curve at tt (at design time), TABLE_ERR 15 mV, DAC_SENS 0.5, pass B's
  ends +-31 mV (34 cycles a comparator, 32 before), dac_tau() from DAC_R_PAR and DAC_C_GATES, which
  tests/test_fit.py reads from sa_comp.sp. Fixed in 3524656.
- **The planted trim fault would have left half the trim working.** With two trim devices a side,
  tests/faults/trim_pair_gate.patch's one line (Ntr2's gate on vtp) leaves Ntr4 on vtn. Fix: the
  patch re-made with the same deliberate bug on both N-side lines (Ntr2 and Ntr4 copied from the P
  side's lines above them): trim_reach_mv -21.74 mV at tt, 14 of 14 trims dead (the trim bench at tt
  on a patched copy of 3524656; 130.48 mV without it). Fixed in 3524656.
- **The sampler test's ramp ended where the new trim's ends begin.** tests/cases/sampler_trim.sp
  ramped the input over +-150 mV; the nominal comparator's code-0 and code-31 points are now about
  +-145 mV at tt and +-168 mV at ff. Fix: the ramp over +-200 mV in 100 periods (4 mV a decision, as
  before), tests/test_sampler.py reading 100 decisions. On the taken DAC the nominal comparator
  reads +160.1 / +56.1 / +0.1 / -59.9 / -143.9 mV at codes 0 / 8 / 16 / 24 / 31 at tt (an 8-code
  span of 60.0 mV against the test's 70) and +184.1 / +68.1 / +0.1 / -67.9 / -167.9 mV at ff: a span
  of 68.0 mV, met with 2 mV to spare (the test runs at tt unless RAFTER_SAMPLER_CORNERS names more
  corners). Fixed in 3524656.

### The comparators' noise measured, not assumed (bench/fit_decks.py fit_cnoise)

Figures from the blocks bench at tt, ss and ff (`signoff sim signoff/rafter.toml blocks --corner C`
on df58f01) and from design-time calls of the noise deck at tt.

- **The analytic comparator noise was 29 to 44 % above the measured one.** noise_estimate() (gamma
  1, the gm averaged over the integration window, the regeneration left out) gave 4.94 / 5.86 / 4.41
  mV rms at tt / ss / ff on these circuits; the seeded transient of bank a's seven comparators
  (fit_cnoise: each core and precharge device's drain noise from its own .noise at the bias of the
  integration window or of the precharge, probit of P(1) over 560 decisions) gives 3.43 / 4.07 /
  3.45 mV (95 %: 2.82-4.04 / 3.30-4.84 / 2.86-4.04). The BSIM-CMG drain noise of a 4-fin input
  device in saturation is near 4 kT gm (a .noise deck at tt, Vgs 0.35 V, Vds 0.3 V: 6.36e-24 A^2/Hz
  against 4 kT gm = 6.01e-24 at 0.366 mS, gamma 1.06), so gamma 1 is not what overstates the
  estimate; which of the estimate's other terms (the integration capacitance from the charge, the
  reset's kT/C through the integration gain) carries the difference was not separated. Fix: the
  model takes the measured figure; the estimate is printed beside it (fit_noise_comp_estimate_mv).
  Fixed in 155322b.
- **The buffer output's noise integrated to 1 THz was 1.65 mV at tt**, against 1.05 mV expected: the
  buffer output has a wideband tail (about 2 nV/rtHz at 100 GHz, 1 nV/rtHz at 1 THz: the th
  switches' resistance seen through the hold capacitors, over the small capacitance of the output
  node), which the hold does not pass to the held value. Fix: the ADC input's noise
  (noise_in_measured) is the buffer output's PSD weighted by the tracking th's own transfer |h_th /
  h_th(DC)|^2 (an AC of the same deck; -3 dB near 56 GHz at tt): 0.833 / 0.789 / 0.897 mV at tt / ss
  / ff, under the specification's 1 mV. Fixed in 155322b.
- **400 decisions a comparator did not fit the CPU budget.** The seeded sources' 1 ps breakpoints
  put about 250 time points in each 6 GHz cycle (ngspice shortens the step after each breakpoint),
  1.6 to 1.9 CPU s a cycle for the seven comparators (152 CPU s for 80 cycles at tt alone at design
  time, 219 to 248 CPU s in the blocks bench under the machine's load), so 400 cycles would take 10
  to 15 CPU minutes a fit. Taken: 80 cycles (560 decisions), each sigma within about -35 / +55 % and
  the bank's rms within about +-18 % (95 %), printed with every fit, and the row's error rate again
  with noise_comp at its interval's upper end (log10_ber_noise_comp_hi: -12.62 at ff, against the
  row's -13.38). Not tried: a 2 ps sample step (250 GHz; taken later, below), levels placed where a
  decision tells most about sigma (|z| near 1.6), a second, adaptive pass. Taken in 155322b; the
  count is open: signoff/pending comp_noise_count.
- A control with every source scaled to 0 (40 cycles, at design time) gave decisions that did not
  overlap (comparator a1's 0s all below 14.27 mV, its 1s above 15.83 mV, one grid step apart): the
  spread the probit reads comes from the sources.

### The comparator noise deck's cost

Figures from design-time calls of bench/fit_decks.py comparator_noise at tt (the tt fit's data,
seed 21, the same inputs each time) and from the blocks bench (`RAFTER_FIT_JOBS=2 signoff sim
signoff/rafter.toml blocks --corner C`), against the deck of 155322b.

- **fit_cnoise took 219 to 248 CPU s a fit** (1.9 CPU s a cycle at best), over the 90 CPU s aimed
  at, about 37 CPU minutes over CI's ten fits. Cause: ngspice's rusage (the deck as it was, 20
  cycles): 252 time points and about 760 Newton iterations a cycle, the matrix load 90 % of the time
  (2.5 to 4 ms an iteration: the seven comparators' 287 BSIM-CMG devices; the PWL sources' own cost
  is small: without them 3.5 ms an iteration against 3.3). Each 1 ps sample is a breakpoint, after
  which ngspice's first step is a tenth of the distance to the next one: about 4 points a sample,
  170 of the 252 points in the 37 ps that the sources run; the rest of the cycle at the 2 ps largest
  step (the noise-free deck alone: 102 points a cycle). Besides, the gates' E TABLE sources were
  XSPICE 'A' devices, which lower trtol from 7 to 1 for the whole circuit (no effect here: the same
  560 decisions and 20132 time points with B sources). Fix (bench/fit_decks.py, each at tt, seed 21,
  80 cycles): 2 ps samples (13405 points against 20132; noise_comp 3.327 (2.714-3.940) against 3.430
  (2.823-4.036) mV), the core sources 8 ps into the regeneration instead of 15 (12586 points, 38702
  iterations; 3.417 (2.804-4.030); 8 ps is 3.3 / 2.3 regeneration time constants at tt / ss), the
  gates as B sources. Iterations a decision: about 36 % fewer (484 a cycle against about 760).
  Measured and not taken: a 4 ps largest step (10018 points, 33045 iterations, the same 560
  decisions at tt) stopped the blocks bench at ff at "timestep too small" on the bias node iref 226
  ps in, as 8 ps did at tt; with it the blocks bench's fit_cnoise took 153.1 / 112.7 CPU s at tt /
  ss against 221.9 / 221.8 before (its decisions at tt those of the 2 ps step, at ss not checked).
  The deck as committed (the blocks bench at ff on 010dc24): fit_cnoise 142.7 CPU s (219.1 and 248.3
  before), noise_comp 3.439 (2.855-4.024) mV against 3.451, log10_ber -13.40 (with noise_comp at its
  interval's upper end -12.65, against -13.38 and -12.62), the blocks bench 14.3 CPU minutes. Not
  met: 90 CPU s a fit (161 CPU s at tt at design time on a shared machine; about 97 at 2.5 ms an
  iteration), so the count stays at 80 cycles (560 decisions) and the interval does not narrow (160
  cycles would take about 195 to 320 CPU s). Not tried: levels where a decision tells most about
  sigma (|z| near 1.6), a shorter precharge window (it covers 2 time constants of the precharged
  node, 98 % of its kT/C), a largest step between 2 and 4 ps, the noise deck split in two beside
  each other (no CPU saved, only wall time). Fixed in 9b9fee2 (landed in 010dc24); the 90 CPU s is
  open: signoff/pending comp_noise_count.
- **The 2 ps samples under-state the noise by a few per cent more than 1 ps did.** Linear
  interpolation shapes the samples' PSD as sinc^4(f dt); over a 6.2 ps integration window that keeps
  85 to 87 % of the variance of white noise of the same PSD at 2 ps and 92 to 96 % at 1 ps (a sharp
  or a half-sine window; an RC node of 6.6 ps 87 / 93 %; numerical, random alignment): sigma 7 to 8
  % under white noise's at 2 ps, 3 to 5 % under 1 ps's, against a 95 % interval of about +-18 % that
  cannot resolve it (measured -3.0 %, 2 ps against 1 ps samples). The condition set for 2 ps (the
  window's 1/(2 T_int), 81 GHz at tt, far below the samples' Nyquist frequency, 250 GHz) holds by a
  factor of three only. Kept: 2 ps, the bias named in NOISE_DT's comment, the docstring and
  signoff/pending; 1 ps with the other two changes would cost, by an estimate not run, about 36 %
  more time points (about 170 a cycle against 125). (The earlier comment's -0.28 dB at 50 GHz and
  -1.2 dB at 100 GHz for 1 ps were 2 ps's figures; 1 ps's are -0.07 and -0.29 dB.) Kept (9b9fee2);
  open: signoff/pending comp_noise_bias.
- **log10_ber at tt moved from -42.35 to -21.54** (limit -12) with noise_comp 3.430 -> 3.417 mV: the
  logic's training on the refitted model ended one trim code apart (trim_6 14 for 15) with other
  taps (h1 0.078 / h2 0.420 codes against 0.089 / 0.452), and the statistical eye's best phase moved
  with the timing window (timing_margin_ps 57.9 against 63.2); at ss -21.65 against -24.16
  (noise_comp 4.463 against 4.074 mV), at ff -13.40 against -13.38. The row's figure depends on the
  training's outcome by far more than on the noise figure's last digits. The only input of the bench
  that differs is the fit's noise_comp, with which the logic trains on the model (the training's own
  noise); not traced further (recorded in 010dc24).

## Ladder (ref_ladder)

- **With the ladder anchored at vdd/2 the reference pair weighed more than 1.** With rx_buf at vdd/2
  and the transmission gate (af2dc7c, where both were merged) the blocks bench's ref_weight_36 / _72
  / _108 read 1.056 / 1.048 / 1.109 at tt, 1.029 / 1.021 / 1.080 at ss and 1.069 / 1.055 / 1.108 at
  ff (the blocks bench at each corner on af2dc7c). Cause: the held common mode falls while the
  comparators integrate (th_margin: 3.5 mV above r4 at the comparator clock, 16.7 mV below it 20 ps
  later at tt), so at the decision the signal pair sits below the reference pair. Fix: r4 at 0.48
  vdd (Ra 18.2 k, Rb 16.8 k; spice/ref_ladder.sp): 0.986 / 0.976 / 1.028, 0.961 / 0.951 / 1.008 and
  1.004 / 0.991 / 1.038 (the same, measured at 431d37d). Fixed in 431d37d.

## Encoder, TSPC flops and demultiplexers (therm2bin, tspc_dff, demux4, clkdiv4)

- **A late comparator read as a code far from its own.** therm2bin's binary outputs changed two pins
  at the step of c2 (code 1 <-> 2, 001 <-> 010) and of c6 (5 <-> 6), and all three at c4 (3 <-> 4),
  so a capture between the pins' edges, or of a comparator still resolving, read another code: 3 for
  c2 and 7 for c6, at the DFE's threshold or a full step off, and 0, 1, 5 or 7 for c4. Deck
  tests/cases/digital_therm2bin_late.sp (c2, c4 or c6 alone stepping with 10 ps and 100 ps edges and
  sitting 150 ps at vdd/2, the rest settled) on the binary cell of 945526b at tt (the deck run on
  that cell, its 1 ps points): a wrong code at vdd/2 for up to 4 ps of a c2 event (in five of its
  six), 1 to 6 ps of each c6 event and 10 to 39 ps of each c4 event. Cause: a binary code flips
  several bits at one step. Fix: a Gray encoder after the same majority cleanup (g2 = t4, g1 = t2
  m6, g0 = t1 m3 + t5 m7: each comparator's step moves one pin), decoded in the logic after the
  demultiplexer (rtl/rafter_gray2bin.sv), and the same decoding in the model (rafter_next_word gives
  the Gray code, GetWave decodes it) and in the lane bench (decide.pins_to_code). In the same deck
  the pins that a step must not move moved at most 0.1 / 0.2 / 0.1 mV at tt / ss / ff
  (tests/test_digital.py, test_therm2bin_late_comparator_moves_one_pin), so the code read is k-1 or
  k; the single-bubble tolerance is unchanged, and the cell got faster and smaller (29/37/25 to
  22.4/28.9/18.7 ps at tt/ss/ff, 9.5 to 7.3 uW at tt). Fixed in 732e554.
- **TSPC hold slack of a few picoseconds.** The divider's f2 reads f1's q and the shift register's
  s2..s4 read the flop before them on the same clock net, so each hold gap was the launching flop's
  clock-to-q, 9-11 ps, against the flop's own 1-3 ps hold on that very edge: hold slack 5.6 ps
  (divider) and 7.4 ps (shift register) at tt, 6.9 / 8.8 ps at ss (bench/tspc_margin.py at 945526b).
  Fix: tspc_dff's stage 3 at 1 fin (N4p, N4n/N5n 1+1) and extra loads where setup is free (cq 1.5 fF
  on s1..s3, cq 2 fF on f1, cqb 1 fF on f2): least hold slack 19.5 / 25.3 / 15.5 ps at tt / ss / ff,
  20.5 ps at ss with doubled wires. Fixed in c240556.
- **The word clock moved onto bank a's update.** f2's cqb (for f1's hold) delays f2's q and so ckw,
  and with the blocks' wires doubled ckw's path of 1-fin stages slows more than the demux clocks:
  the output register's hold slack (bank a's s4 changing after ckw) was 20.7 ps at ss but 8.2 ps at
  ss with doubled wires. Fix: clkdiv4's second delay stage 2 4 2 10 (was 1 10 1 10, then 1 4 1 10):
  20.5 ps at ss with doubled wires, the output register's setup slack at least 18.2 ps (ff). Fixed
  in c240556.
- **A margin read from a register that had not filled.** The first tspc_margin deck read the output
  register's hold at its one ckw edge while the shift registers still held their start state, so no
  s4 changed after it and the least gap came from s1: 27 to 33 ps at ss, where digital_clockplan
  showed s4 changing 20.8 ps after ckw. Fix: the divider starts at 11 (ckw rises at its fourth edge,
  both registers full) and codes whose bits 0 and 1 toggle at every sample, so every stage changes
  both ways at every edge. Fixed in 8b4a0e8.
- **Bench cost of the margin deck.** The circuit's operating point took 6.6 CPU s of dynamic gmin
  stepping at ss; with gminsteps=0 it goes to source stepping, 1.5 s, to the same solution (58 uV
  apart). The setup/hold sweeps replayed the recorded edges through PWL sources, whose every corner
  is a breakpoint: 5000 to 10000 time points a 360 ps deck and 60 CPU s each; through B sources (pwl
  of time) 158 points and about 1.5 s. Fixed in 8b4a0e8.

## The lane bench (bench/rafter_bench.py, bench/lane_margin.py)

- **Singular matrix at a node named `{vdd}`.** In the behavioural stand-ins, `V(vdd)` in a B-source
  inside a subcircuit nested in another became the node `{vdd}`: numparam substituted the corner's
  parameter `vdd` into the expression. Fix: the stand-ins use the parameter `{vdd}` itself, not the
  port's voltage. Fixed in 64b783b.
- **A word came out b0 a0 b1 a1.** The divider ran on ck0, so ckw loaded both banks just after bank
  a had captured: bank a held the newest sample of each word. Fix: the divider runs on ck180, so ckw
  loads just after bank b has captured and a word is a0 b0 a1 b1 a2 b2 a3 b3. Fixed in 64b783b.
- **Alignment 127 bits off.** Searching every lag found the PRBS7 pattern one period away. Fix: the
  window of lags is bounded by causality to one period. Fixed in 64b783b.
- **ngspice warnings taken as failures.** "gmin stepping failed" is printed on the way to an
  operating point that source stepping then finds. Fix: an error, an aborted run, a failed operating
  point or a too-small time step fails the bench, and every transient must reach its stop time.
  Fixed in 64b783b.
- **The whole lane unpowered.** The first transistor lane's buffer output sat at 0 V and its supply
  current was zero; the behavioural lane had closed anyway, as its stand-ins take their levels from
  the parameter `vdd`, not from the supply pin (its power figure, 7 uW, said so and was not read).
  Cause: on an instance line of more than about 95 nodes (rafter_lane has 108) ngspice's numparam
  takes the node `vdd` for the parameter `vdd` and makes a floating node `{vdd}` of it (a 100-node
  test deck shows it; 95 nodes do not). Fix: the bench's supply net is `vsup`, and the lane bench
  fails if the lane draws under 0.5 mW or its buffer's common mode is off. Fixed in f2f5dfd.
- **The lane's transient took 11 CPU seconds a bit.** About 1750 BSIM-CMG devices at about 60 ms a
  time point (the model's evaluation is three quarters of it), over 1.5 time points a picosecond.
  Causes and fixes: the transmitter's XSPICE filesources made ngspice cut trtol from 7 to 1 for the
  whole deck, as its log says (now plain PWL sources; the gain of this one alone was not measured);
  measured on the first 1.5 ns of the tt lane, the largest step of 1 ps forced a time point every
  picosecond where nothing moves (now 2 ps: 32 % less transient time, the buffer output at the bit
  instants within 0.2 mV of the 1 ps run, 3 mV on kick-back spikes); each comparator buffered its
  five static trim bits twice (now once, 140 transistors fewer in the lane); 432 bits simulated (now
  368: 24 settling, 48 training, 256 compared, 40 of latency). A clock made of tanh B-sources (no
  breakpoints) saved as much as the 2 ps step, but with the 2 ps step it stopped on a too-small time
  step, so the ideal PULSE phases stay. Fixed in f2f5dfd.
- **No operating point for the lane.** At ff, dynamic and true gmin stepping, source stepping and
  the transient operating point all failed ("trouble with node xlane.ckth_a"); at tt only the
  transient operating point got through. Cause: the TSPC flops' dynamic nodes have no DC path but
  the devices' leakage. First fix, `.option gshunt=1e-12`: ff then converged at once, but tt failed
  every method. Fix: `.option gshunt=1e-9` (1 Gohm from every node to ground, 0.7 nA at vdd, about a
  dynamic node's own leakage): tt converges by gmin stepping and ss by source stepping (each tested
  on its lane deck). A 1 ohm split of the track-and-hold's dummy switches (drain on source) alone
  did not help. Fixed in 5ab1812.
- **`make lane` would have copied a plot that no run wrote.** The blocks part of the bench ran the
  channel check without its plot, so `channel/channel_loss.png` did not exist. Fix: the bench writes
  it in each run's channel folder. Fixed in 69a64bf.
- **`make lane` failed although the lane closed.** `signoff sim` ends non-zero while a row of a part
  not built yet (model_eye) is not measured, and make stopped before the plots. Fix: the target
  reports that status and fails only if the lane printed no figures or plots. Fixed in a286d3a.
- **The lane's transient still took 5 to 6 CPU seconds a bit.** Measured on the first 8 ns (96 bits)
  of the tt lane deck that the bench writes, the old deck of f2f5dfd (the 13T flops, 27 a demux4)
  and the new one run side by side: 601 CPU s (6.3 s a bit, 8554 time points) against 283 s (2.9 s a
  bit, 4797 points); the new deck alone later took 218 s (2.3 s a bit). Causes and fixes:
  1. After every corner of the PULSE phases the step fell to about 1e-17 s and took some 20 points
     to double back to 2 ps: the phases set near-duplicate breakpoints, and XSPICE's default
     minbreak (10 x delmin, 2e-22 s at a 2 ps step) kept them apart. Fix: `.option minbreak=1e-16`:
     3386 time points on the first 3.2 ns, 1907 with it (the old deck 288.6 CPU s, with minbreak and
     KLU 164.0 s, side by side).
  2. Sparse 1.3 was the solver: `.option klu` gives the same waveforms (8 uV at the bit instants,
     3.2 ns) and the first 1.6 ns, operating point included, in 118 s instead of 145 s.
  3. The demultiplexers and the divider were half of the lane's devices, and a device costs its
     evaluation at every time point whether it switches or not (with all 27 flops of each demux4
     clocked by a static level the first 3.2 ns took 231 CPU s, 226 s clocked). Fix: a 11-transistor
     tspc_dff (qb is stage 3's own node, not a second inverter), and a demux4 of 24 flops whose
     shift register captures the code itself on one delayed clock (two clkbufs and three flops fewer
     a bank): 1455 devices instead of 1641, 168 against 188 CPU s on 3.2 ns (both with KLU, side by
     side). Its words are the same, two codes earlier (one stage less).
  The buffer output at the bit instants: over 91 bits of the 8 ns the new deck is 1.9 mV (rms 1.25)
  from a 1 ps run of the old deck, the old deck at 2 ps 1.8 mV (rms 1.07); 7 and 6 of its 80 codes
  are one LSB from the 1 ps run's, the same samples but one. The 2 ps step is itself 1.7 mV from 1
  ps on the first 3.2 ns (not 0.2 mV as first measured), with any of the settings above; 3 and 4 ps
  were 2.2 and 2.7 mV, so the step stays 2 ps. Fixed in 3307896.
- **A resumed transient took other time steps.** The bench prints the lane's progress by running its
  transient in pieces (`stop when time > T`, `resume`). Without minbreak the first resume ended the
  breakpoint cascades above, so a lane in pieces differed from one in one run (1.4 mV at the bit
  instants). With `minbreak=1e-16` the two agree within 5 uV and the same codes (8 ns, tt). The
  first pause also prints a stale "Too many iterations without convergence" left from the gmin
  stepping; the log rule does not read it as a failure, and an aborted piece ("timestep too small",
  "simulation(s) aborted") stops the run at once, since a `resume` after it would start the
  transient over. Fixed in 3307896.
- **The operating point by a different method at each corner.** With gshunt 1e-9 the lane converged
  by dynamic gmin stepping at tt and ff and by source stepping at ss (dynamic and true gmin stepping
  failed); `.nodeset` on the flops' floating nodes did the same. Fix: the flop's own start state,
  `.ic v(qb)=0 v(s2)=0` in tspc_dff (every phase is low at t = 0, so every flop is in its ck-low
  state, where only stage 3's node and the stage-2 stack node float): every corner then converges by
  dynamic gmin stepping (lane deck, about 17 CPU s with KLU). The shunt stays: without it the tt
  operating point failed even with the start state. Fixed in 3307896.
- **Three log rules.** The lane bench accepted any singular-matrix warning, the block tests and the
  front-end bench accepted one followed within ten lines by completed stepping. Fix: one rule in
  bench/ngrun.py for all: a singular matrix is accepted only when gmin or source stepping completes
  before the operating point is reported. Fixed in 3307896.
- **A larger time step buys little.** The whole tt lane (328 bits) at 2, 2.5 and 3 ps, side by side:
  2.5 ps took 2 % less CPU, 3 ps 10 % less; against a 1 ps run of the first 8 ns, the buffer output
  at the hold instants was 4.7, 6.8 and 9.2 mV off (rms 2.8, 4.0, 5.2), and 3, 2 and 2 of 80 codes
  one LSB apart. On those 8 ns at 2 ps ngspice took 4794 time points, no step rejected, and 19126
  Newton iterations (15 ms each on about 1455 BSIM-CMG devices): trtol 14 and chgtol 1e-13 changed
  neither count, reltol 2e-3 and abstol 1e-10 with vntol 1e-5 cut the iterations by 3 and 2 %, gear
  added 2 %. The step is set by its 2 ps bound and the breakpoints, the cost by about four
  iterations a point: the step stays 2 ps and the settings stay as they are. Measured, not taken
  (recorded in 7b31394).
- **The decision margin in whole codes.** lane.margin_mv was the smallest |code - 3.5 - h1 d1 - h2
  d2| times the ladder step: 1.00 code at ss, 2.00 at tt and ff, so it moved only when a code
  flipped. Cause: it was computed from the 3-bit codes, not from the held voltage. Fix:
  bench/lane_margin.py reads the held differential at each counted bit's comparator edge against the
  threshold (the fit's ladder threshold plus its offset at the logic's trim) of the comparator K
  that the DFE makes decide it; the old figure is margin_codes_mv. The tt lane, measured at 3cf0f77
  (the circuits of 945526b, the held nodes saved): 45.47 mV against 68.85 mV in codes. Fixed in
  3cf0f77.
- **The margin's edge match first failed at tt.** It asked that 90 % of each bank's codes equal the
  code that the held voltage at the matched comparator edge gives against the fit's seven levels;
  the tt lane gave 69 % (bank a) and 80 % (bank b). Cause: the outer comparators (1, 2, 6, 7) switch
  7 to 16 mV inside the fit's levels when the held voltage is read at the comparator clock's 50 %
  rise (a6: between 55.9 and 58.7 mV against the fit's 69.65 mV); the held node moves by 10 to 15 %
  within 10 ps of that edge (the hold edge's step, then kick-back), and the fit's comparator decks
  drive the comparators from ideal sources. The DFE's comparators (3, 4, 5 at tt) agree on every
  code. Fix: the match takes the offset of least mean code difference (0.31 and 0.20 codes, every
  other offset 2.4 or more) and prints the share of exact codes; margin_early_mv and margin_late_mv
  give the figure 5 ps either side. Fixed in 9e78832.
- **The lane bench stopped at ff on its decision margin.** With rx_buf's common-node load (907dfb8;
  it puts the held common mode at 0.50 V at ff) the margin's edge match read the codes 0.95 codes
  apart on average from the held voltages at the best offset (limit 0.8; next offset 3.10), so the
  bench failed after a good transient. Cause: the outer comparators (1, 2, 6, 7) switch well inside
  the fit's levels at the lane's edge, more at ff than before; the DFE's comparators agreed on every
  code. Fix: the offset is still the nearest on all seven comparators and must be clear of the
  others, but the agreement is judged on the comparators that decide under the DFE
  (bench/lane_margin.py, tests/test_lane_margin.py); the same run's raw file, analysed again: 0
  errors of 272, 0.00 codes apart on the deciding comparators, margin_mv 47.0. Fixed in ca320d3; the
  outer levels are open: signoff/pending model_outer_levels.

## The model and its fit (model/ami, model/fit.py, bench/fit_decks.py)

### The model library under bad input (tests/test_ami_bad_input.py, AddressSanitizer and UBSan)

- **A token leaked at every close.** LeakSanitizer reported 32 bytes lost at each AMI_Close and
  rafter_close. Cause: the handle registry dropped its reference to the token on close (tokens are
  never reused), so nothing pointed to it. Fix: the registry keeps every token, its object set to
  null after the close. Fixed in a5909da.
- **A NaN sample read past the buffer curve.** The C++ library's bounds check aborted in `Curve`.
  Cause: NaN compares false with every knot, so upper_bound returned the end. Fix: `Curve` passes
  NaN through, and GetWave refuses a non-finite sample before it changes any state. Fixed in
  a5909da.
- **A huge bit time overflowed.** bit_time 1 s made UBSan report a float-to-int overflow in
  AMI_Init's phase search. Cause: no bound on the samples a UI or on sample_interval against ts.
  Fix: at most 1e5 samples a UI, sample_interval within ts/1000 to ts x 1000, resampled filters at
  most 2^20 taps. Fixed in a5909da.
- **A use after free through pyibis-ami.** After its failed re-initialise pyibis-ami 10.1.0 still
  reads the msg of the handle it closed (AMIModel.msg): heap-use-after-free under ASan. Cause:
  AMI_Close deleted the object that held msg and params_out. Fix: the registry keeps the objects of
  the last 8 closed handles. Fixed in a5909da.
- **Slow opens of the sample API.** A pulse file with a UI of 1e7 model samples, or two samples 1 s
  apart, did not open within 20 s. Cause: no bound on the pad wave's or the resampled pulse's
  length. Fix: at most 1024 samples a UI and 2^20 pulse samples. Fixed in a5909da.
- **A use after free that AddressSanitizer found (tests/test_ami_bad_input.py, pyibis-ami's double
  close):** GetWave's longer params_out (the checker's counts) was move-assigned, which freed the
  string whose pointer AMI_Init had handed out; pyibis-ami reads Init's params_out lazily, after
  GetWave. model/ami_run.py's run_getwave also read Init's strings after GetWave (a
  UnicodeDecodeError of freed bytes). Fix: AMI_Init reserves 256 bytes in its params_out and GetWave
  copies its counts into that buffer; run_getwave reads Init's strings before GetWave. Fixed in
  63ea63c.
- **AMI_GetWave's error could move the string that AMI_Init had handed out.** Init reserves 256
  bytes in params_out so that GetWave's counts are written in place (pyibis-ami reads Init's pointer
  lazily), but GetWave's error path assigned a new string, which a long reason (or a failed Init's
  short, unreserved string) reallocated, freeing the text a reader still held (found while GetWave's
  decisions were built). Fix: the error is written into the reserved room, its reason cut to fit,
  and a failed Init reserves the room too; the sanitizer driver's case
  getwave_error_keeps_init_pointer reads Init's pointer after a failing GetWave, after a good and
  after a failed Init. Fixed in ca634f3.
- **AMI_Init took a channel with no energy, and a negated one, without a word.** An impulse of all
  zeros, one of 1e-30 and one negated (P and N swapped on a board) were all accepted, the first two
  with the decision phase silently at 0 ps. Cause: Init checked only that the samples were finite,
  and its phase search (eye = main cursor less the others, the main cursor the pulse's largest
  value) had no floor and no sign: with no channel every phase tied at 0. Fix: row 0 is refused (0, "no energy" in the
  message) when its pulse's main cursor is below 1e-6 V a volt of swing (model/ami/rafter_rx.h
  kMinMainCursor), and a negative main cursor is named in the message and in params_out's
  `(polarity -1)`, its phase searched on the pulse times its polarity, so it equals the plain
  channel's; tests/test_ami_bad_input.py holds each case. Fixed in 75eeb4f.

### Model parameters, sample interval and hosts

- **Mistyped parameters ran silently.** An unknown name (`dfe_hl`), a name given twice (the first
  won), another root, `ts` of 1 ps against arrays fitted at 2.6 ps, `dfe_h1` = 1e300 and three
  quoted `ctle_ir` strings (joined into one filter) all returned 1 with no message; the .ami
  declared no Range. Cause: the reader looked up the names it knew and ignored the rest, joined a
  leaf's atoms, and bounded few values. Fix: one table, model/ami/rafter_params.def (name, Type,
  Usage, Kind, Need, default, min, max, Description, each bound's reason in a comment), which
  Params::read compiles and model/fit.py and ibis/generate.py parse for the .ami's (Range typ min
  max); an unknown, repeated, out-of-range or several-valued parameter and a wrong root are refused
  by AMI_Init and rafter_open with the parameter's name (ts only at 1/384e9 s within 1e-9).
  tests/test_ami_model.py and tests/test_ami_bad_input.py hold each case. Fixed in b62f8e5.
- **The result followed the simulator's sample interval.** At UI/16 GetWave's output ran 2.5 ps
  early and Init's response 1.3 ps early against UI/32, and the decision phase moved by 0.65 ps a
  halving (9.115, 9.766, 10.417 ps at UI/16, /32, /64 on the tt fit). Cause: resample_ir spread each
  sample's area over its interval, which delays a filter by ts/2 and reads the new samples si/2
  early, while the fit's samples are point values of a filter acting on a piecewise-linear input
  (si/2 - ts/2 early a filter); and the best-phase search stepped a quarter of the simulator's
  sample. Fix: resampling through the ramp response in the fit's own convention (exact at ts's
  samples, a Catmull-Rom cubic between), and at least 128 phases a UI: the same phase at the three
  intervals, the eye within 0.35 mV (test in tests/test_ami_model.py). Fixed in b62f8e5.
- **The shipped library needed GLIBC_2.38 and GLIBCXX_3.4.29** (g++ 12.4 on glibc 2.41), so it would
  not load on older Linux hosts. Fix: -static-libstdc++ with the shared libgcc_s, no
  std::filesystem, and the few symbols that the build host's libstdc++.a and libm bind at new
  versions wrapped onto GLIBC_2.2.5 ones (model/ami/glibc_compat.cpp): GLIBC_2.18 at most
  (__cxa_thread_atexit_impl, for sample_api.cpp's thread_local string), checked by a test. Fixed in
  b62f8e5.
- **The shipped library needed GLIBC_2.29 again after the model's parts were merged.** The
  clean-clone test of the library's glibc needs (objdump -T) found exp and pow at GLIBC_2.29: the
  ctle bank's envelope (std::exp of its time constants) and the merged code brought them in after
  the glibc work had wrapped the symbols it met. Fix: exp and pow wrapped onto their GLIBC_2.2.5
  versions as fmod and log are (model/ami/glibc_compat.cpp); GLIBC_2.18 at most again. Fixed in
  80fc980.
- **Init left the aggressor rows unfiltered while the .ami said Max_Init_Aggressors 0.** Fix: each
  aggressor row (up to 8, declared) is convolved with row 0's linear response; more are refused.
  Fixed in b62f8e5.
- **The refitted models' ctle bank failed at UI/16 and under check-ami.** After the bank and the one
  parameter table were merged, ibis/generate.py's UI/16 configurations showed GetWave's output 1.22
  times the golden and 20 ps off (the comparison's search limit), and Init's impulse unfiltered:
  AMI_Init had failed. Two causes. (1) check-ami reads an empty String value of its parameters file
  as an empty list and passes `(ctle_x )` with no value, which the table's reader refused ("has no
  value"); model/fit.py writes an absent optional array as an empty string. (2) At another sample
  interval resample_ir drops each filter's own trailing zeros, so the bank's filters came out at
  other lengths than ctle_ir's and setup_bank refused them. Fix: an optional array with no value or
  an empty string is absent (Params::read's present()); the bank's filters and ctle_ir padded with
  zeros to the longest after resampling (no output changes). The six configurations then pass
  check-ami and the gain-and-delay comparison (GetWave a 0.993 to 1.002, d -0.05 to -0.26 ps), and
  the tt eye is 100.32 / 100.06 / 100.02 mV at UI/16 / UI/32 / UI/64 with the bank. Fixed in
  2adb0c8.
- **The committed fits carried no bank after the model's parts were merged.** The fits in
  tests/cases/model were rewritten from their own values (model/fit.py --rewrite), which keeps what
  they had; the bank needs the new large-signal deck, so they were refitted at tt, ss and ff from
  the corners' sign-off headers (every earlier value came out the same, digit for digit). Fixed in
  cb444eb (the merge).

### The fit and the loop between the model and the logic

- **The model's trim direction in a synthetic test case.** The synthetic parameter set of the
  model's own tests (tests/cases/ami) has switching points that rise with the trim code; the
  transistor comparator's fall (sa_comp.sp). The logic, run on it in a bench of its own, failed
  calibration at comparator 3 as it should for a comparator that can't be trimmed. Not mended in
  that case file (it tests the model's arithmetic, not the trim's direction); every fitted model
  follows the transistors (06c1c4f).
- **The fitted pulse 16 to 29 % off the ngspice buffer output.** The model's linear front end was
  checked against the buffer output for one +1 symbol among -1 symbols, where the equaliser output
  sits near -0.28 V and the buffer is no longer small-signal. Cause: the check, not the model: that
  symbol is the worst case of the buffer's curve, which the model applies after the linear part.
  Fix: the fit's own figure for the lane's signal is the PRBS7 eye through the same deck (0.4 / 5.3
  / 0.9 % at tt / ss / ff in the CI run of 06c1c4f); the pulse figure is printed beside it. Fixed in
  06c1c4f.
- **The lane bench stopped the behavioural lane for too few codes.** A pre-check asked for the
  settling, lock and compared bits in whole codes before the logic ran, and the behavioural lane,
  whose codes lead the sent bits by three, fell three short although its checker, once the pre-check
  was relaxed, counted at least 254 bits (tests/test_behavioural_lane.py passed). Cause: the
  pre-check duplicated the row that judges the count (prbs_bits). Fix: the pre-check asks only for
  enough codes to lock; the logic's checker counts and the row judges. Fixed in 06c1c4f.
- **A generated test case compared byte for byte.** tests/test_ami_model.py asked the synthetic case
  files to equal, byte for byte, what their generator writes; in a venv made on 2026-12-19 (numpy
  2.4.6, scipy 1.17.1) 10 of the 316 numbers of synthetic_rx.ami came out one digit apart in the
  tenth significant place (1.5e-9 relative at most), and the test failed in the CI run of 2893e63.
  Cause: a float printed to ten digits depends on the library's last bit. Fix: the words between the
  numbers must be equal and each number within 1e-8 of the other (or of the file's largest number,
  for the pulse's 1e-18 V tail). Fixed in 5cd1199.
- **The committed fits and IBIS files no longer matched the circuits.** ibis/generate.py on the
  merged tree of af2dc7c with the fits of the earlier circuits (tests/cases/model) printed the
  project's comparison failing at every configuration (GetWave gain 1.028 / 0.976 / 1.078 and delay
  -2.6 / -3.2 / -2.1 ps at tt / ss / ff, against 2.5 % and 1 ps). Cause: the fits are the circuits'
  and the circuits had changed. Fix: both regenerated by their generators on the new circuits (every
  comparison passes: gain 0.988 to 1.000, delay -0.27 to -0.04 ps). Fixed in dfd291d.

### Timing margin on the model (timing_margin_ps; the rows read the lane's)

- **A phase sweep one UI on gave other codes.** Setting the model's phase modulo one UI renumbered
  the codes and swapped the banks. Cause: the model's phase wraps at one UI and each code's bank is
  set by its index. Fix: the phase is split into a part inside the UI and a delay of the pulse by
  whole samples (exact); a test compares it with setting the phase directly. Fixed in a5f18a4.
- **A clean NRZ at the pads gave a 13 ps window.** Through the fitted model with no channel the eye
  was 8 to 65 mV against about 60 ps of window through the channel. Cause: the equaliser's boost,
  sized for the channel, over-equalises a lossless input. Fix: the zero-ISI test puts the fitted
  sampler behind a front end with no memory; the design is sized for its channel only. Fixed in
  a5f18a4.
- **The timing margin at ss moved by 7.2 ps with doubled wire loads.** Cause: the logic's h2 stopped
  at 0.500 codes at wire_th 1 and 0.494 at wire_th 2, either side of the half-code step at which a
  tap changes a decision on 3-bit codes; with the same taps the two models differ by at most one
  grid step noise-free. Fix: the bench prints timing_margin_ls_ps (the model's own least-squares
  taps) beside it; then the sign-data LMS (rtl/rafter_lms.sv), whose taps rest at least squares: in
  the CI runs of ee87ba3 and eaf4729 the window at ss moved by -1.3 ps with the doubled wires (48.2
  to 46.9 ps), the same as with the model's least-squares taps. Fixed in a5f18a4 (the least-squares
  figure) and 9a55c5a (the LMS).

### Error rate on the model (GetWave's receiver decisions, model/stat_eye.py, tests/test_ber.py)

- **The statistical estimate read 1.5 times too few errors on the late edge at tt** (measured at
  63ea63c on the committed tt model, taps 0.012 / 0.602 codes: GetWave's checker counted 202 and 223
  errors where the estimate gave 149 and 150, 4.3 and 6 Poisson deviations; with the taps at 0 both
  edges agreed within 1.1). Cause: the estimate took the decisions before each bit as correct, but
  with h2 = 0.6 codes a wrong d[n-2] moves K by two codes, so errors breed errors (the DFE's error
  propagation). Fix: the DFE's history is a Markov chain over its four states (each decision's noise
  and jitter drawn on their own, as in GetWave), solved over the 254-code period; the count's
  variance comes from the same chain (the errors cluster: variance / mean 1.2 to 1.6 on that edge).
  The same runs then read z = 2.0 and -1.7. Fixed in 63ea63c.
- **A driver of the model trained the taps at trim 16** (rafter_ls_taps before the trims were set),
  which gave h2 = 0.60 codes in place of 0.49 and log10_ber -13.3 in place of -19.0 at tt; the tests
  and the bench set the trims first. Fixed in 63ea63c.
- **GetWave's wave with the DFE on was not what the receiver decides on.** Its decisions used the
  logic's code rule, but its output wave subtracted a linear feedback lsb / th_gain (h1 d1 +
  h2 d2) that stepped at the decision instant, so the eye at the clock times depended on the
  simulator's sample interval (69.2 / 79.0 / 119.2 mV at UI/16 / 32 / 64 at tt on the models of
  7b7fae2), and a board team got the DFE off (trim was a Corner parameter, the code taps defaulted
  to 0). Fix: the wave is the buffer output less the threshold of the comparator that the DFE
  picks, fixed for each whole UI from the decision before, in either mode of the flash; the model
  trains as the logic does unless told not to (model/ami/train.cpp, model/ami/flash2.cpp, the
  C++ twins of tb/logic_bench.py's LmsRef and model/flash2.py), and its trims, taps, mode and
  training are Integer and Float parameters. tests/test_ami_model.py holds the eye at the clock
  times within 1 mV at UI/16, 32 and 64 in both modes. Fixed in f60fcbe.

### The ctle at large signals (model/fit.py fit_ctle_curve, fit_ctle_bank; bench/reach_frontend.py)

- **The model's ctle overdrove its buffer curve at short channels.** The model's eye was furthest
  from the transistors' at short channels, the model's linear ctle output running past the
  transistors' (which compresses first). Cause: ctle_ir is the small-signal AC fit, and at a short
  channel the pads carry nearly the transmitter's +-0.4 V, whose edges the ctle's boost makes into
  linear overshoots of 1.1 to 1.6 V (2 sections, tt); the transistors' ctle gives 0.5 to 0.7 V
  there. Fix: a static curve after ctle_ir (ctle_x, ctle_y: identity on its first segment), fitted
  from the ctle's own large-signal transient (fit_ctle); the ctle output's rms error over that wave
  350 mV linear, 140 mV with the curve (tt). Not fixed by it: the model's eye at short channels (19
  to 29 % under the transistors', 12 to 22 ps wide against 76 to 79 ps, doc/reach.md): what sets it
  is the linear ctle's ring-back after an edge, which a memoryless curve cannot reduce (next entry).
  Fixed in 4a7691e; the short-channel eye open: signoff/pending model_short_channel.
- **The static curve after ctle_ir left the short-channel eye 20 % off.** The model's eye at 2
  sections of the bench line was 19.6 % under the transistors' at tt with ctle_ir alone and 19.8 %
  with the curve (doc/reach.md), its width 16 ps against 79 ps. Cause: the transistors' ctle lowers
  its boost while its swing is large (|H| at 6 GHz from 4.5 to 1.24 over 50 to 500 mV of PRBS7 at
  the pads, tt), so the bit after a large edge rings back less than a filter of the small-signal
  boost does; no memoryless curve can lower that ring-back. Fix: the ctle as a bank of linear
  filters, one a level of fit_ctle (ctle_ir at the lowest), blended by a peak envelope (16 UI
  release) of the high-frequency part of ctle_ir's output (ctle_bank, ctle_env_x, ctle_env_lp,
  ctle_env_release; Init's impulse the linear one). At tt the error at 2 sections is 10.2 %, the
  width 71 ps, the bench channel's eye within 0.1 % of the transistors'; at ss and ff 5.1 % and 4.1
  % at 2 sections (doc/reach.md, the run of 08046c4). Left: -14 % and +12 % at 5 and 10 sections at
  tt; the bench channel's model eye, the lane's way, moves -5.6 % at ss (towards the transistors').
  Fixed in 08046c4; the rest open: signoff/pending model_short_channel.
- **The short-channel check's eye width was not the receiver's.** Its deck clocks the two
  track-and-holds on the bench's fixed phases; 6 ps after one holds (the th clocks' 50 % points),
  the other starts tracking and its hold capacitor, at the bit before's value, pulls the buffer
  output by up to 0.35 of the step between the two bits (13 ps after the hold, at tt). The buffer
  output's eye over delays is cut there: 17 ps open at the bench channel at tt, where the held
  values over ten clock phases are open 63.0 ps (at design time; doc/reach.md). Cause: a fixed clock
  puts the glitch at one phase of the eye, where a receiver holding at that phase has already held.
  Fix: the blocks bench's width check (bench/reach_frontend.py static_run, phase_eye_check) reads
  the eye of th a's node with th a tracking throughout (its chain's input held at vdd), within 0.5
  ps of the ten phases; the short-channel check keeps its clocked deck, its widths named as the
  fixed clock's. Fixed in ca69b80.
- **A deck with no periodic source stopped.** static_run's first form (the chains' inputs DC)
  stopped with "Timestep too small" at 1.08 ns at tt, also with a 2 ps maximum step and with the
  held nodes tied to vdd/2 through 100 kohm. Cause: not found (a breakpoint of the lossless T lines,
  by its time); the clocked decks never met it. Fix: an unconnected PULSE source of the clock's
  timing keeps the clock's breakpoints in the run. Fixed in ca69b80.

### The model's thresholds at weight 1 and the margin read at the clock's rise

All figures at tt on the circuits of a4d3ab9 (seed-1 mismatch, the lane's 272 counted bits); the
edge distances are bench/lane_margin.py's (each outer comparator's level in the model less the
held value at which the lane's codes change at it, over the bank's codes; the brackets are
+-2.2 mV at most).

- **The model's outer levels lay 14 to 31 mV outside the lane's codes.** The fit took each
  comparator's threshold as the ladder's r_k - r_(8-k) at weight 1 (fit_th's operating point), plus
  its offset measured with the ladder in calibration. In the lane (at tt on a4d3ab9, the old fit)
  comparators 1, 2, 6, 7 switched 14.3 to 31.4 mV inside those levels (at their decision instant;
  28.6 mV at most at the comparator clock's 50 % rise), and the captured codes differed from the
  held voltage's code by 0.46 / 0.35 codes on average (banks a / b; 0.61 / 0.48 with the held value
  at the decision instant). Cause: the reference pair weighs rp - rn by less than 1, because its
  gates sit at the ladder's anchor (vdd/2) and the signal pair's at the held common mode; at code 16
  with the ladder live the switching points move by 0.67 to 0.80 of r_k - r_(8-k) at the held 0.4145
  V (fit_live, the blocks bench at tt measured at 4e9f5ef). Fix: the fit searches each comparator at
  code 16 with its ladder live (bench/fit_decks.py fit_live, 14 comparators, 25.6 to 30.8 CPU s at
  tt) and takes its threshold as that point less its code-16 point in calibration. With fit_live at
  0.4145 V the lane (at tt, measured at 4e9f5ef) put the outer edges within 1.7 to 5.9 mV of the
  levels (9.8 mV at the 50 % rise), codes 0.07 / 0.04 codes off, 0 errors in 272 bits. Fixed in
  4e9f5ef.
- **At the held common mode of the clock's rise the weight was still too low.** The held common mode
  falls while the comparators integrate: 0.4138 V at the comparator clock's 50 % rise, 0.3987 /
  0.3973 V (banks a / b) over the comparators' integration windows in the a4d3ab9 lane's waves,
  0.3993 V over comparator 4's windows in fit_th (cm_decide). Every outer level lay inside its edge
  (the model's |threshold| too small by 1.7 to 5.9 mV). Fix: fit_live runs at cm_decide; on those
  waves the outer edges are then within 3.3 mV (at design time), and in the lane fitted so (at tt,
  measured at bc84c38: 0 errors in 272 bits) within 0.37 to 3.34 mV (b6; 2.67 mV at the clock's
  rise), the codes 0.058 / 0.038 codes off, the model's DFE step 27.7 mV (fit_dfe_step_mv; the
  ladder's 35.95). Now every outer level lies 1.6 to 3.3 mV outside its edge at the decision instant
  (comparators 1 and 7, whose edges are bracketed to +-0.07 to +-1.54 mV, 1.6 to 2.6 mV) and within
  0.2 to 2.7 mV of it at the clock's rise, mostly inside: what the comparators weigh lies between
  the two. Still over the 3 mV aim at b6 by 0.34 mV (its edge +-1.89 mV; signoff/pending
  model_outer_levels). fit_comp stays at cm_hold: its code-16 points differ from those at cm_decide
  by -0.75 to +1.25 mV (at design time), an error of the thresholds that one deck more would remove
  (not taken: 17 CPU s at tt). Fixed in bc84c38; b6 open: signoff/pending model_outer_levels.
- **The margin was read at the comparator clock's 50 % rise.** The StrongARM integrates from about
  0.6 ps before that rise until its latch takes over about 5.9 ps after it (the lane's comparator
  nodes on a4d3ab9), and the held differential's mean over that window is 0.96 of its value at the
  rise. lane_margin now reads each bit's held value as that mean over the deciding comparator's own
  window (margin_mv) and prints the value at the rise beside it (margin_edge50_mv): 45.34 against
  46.59 mV on the a4d3ab9 lane, 45.61 against 46.86 on that of 4e9f5ef. Fixed in 4e9f5ef.
- **With rx_buf's feedback and the transmission gate one outer level is 9.3 mV off.** A trial of
  this fit on the new spice/ (rx_buf with its common-mode feedback, the transmission-gate th; the
  lane at tt, measured at c453b90, 0 errors in 272 bits, margin_mv 36.85 mV, 37.48 at the clock's
  rise): the held common mode is 0.3498 V at the rise and 0.3432 V over comparator 4's window, the
  reference weights 1.056 / 1.048 / 1.109 at +-36 / 72 / 108 mV (0.96 to 1.24 over the 14
  comparators: the pairs' mismatch), and the outer levels lie within 0.03 to 3.0 mV of the lane's
  edges except b1: the model -123.2 mV, the lane's codes change at -113.8 +- 0.2 mV. b7 (the model
  132 mV) has no edge: no held value of bank b reaches it (-118 to +116 mV). Cause not traced. Ruled
  out in design-time decks of bank b on a live ladder at 0.3432 V (one comparator's search): the
  shared input (b1's point with the other six on its own input -87.7 mV, each on its own -88.0 mV,
  at code 16) and the trim code (at b1's trim 21: -126.3 / -126.7 mV, where the model has -123.2,
  the trim's move taken from the calibration curve); nor is the lane's common mode at those edges
  another (0.341 V over the windows of bits held beyond -90 mV, cm_decide 0.343). So b1's static
  live point lies 12.5 mV beyond the lane's edge: a dynamic effect of the new th and its held node
  at large inputs (e.g. the seven decisions' kick-back, all one way there), not measured. The same
  trial at ff (the blocks bench, measured at c453b90): weights 1.069 / 1.055 / 1.108, log10_ber
  -12.21. Open: signoff/pending model_outer_levels.

### IBIS input model (bench/ibis_bench.py, ibis/generate.py)

- **Attempt 1: the input as clamps and one C_comp.** zin_error_pct 34.7 / 29.3 / 31.6 % at tt / ss /
  ff (limit 10 %), under 10 % only to 3.4 to 4.3 GHz. Cause: the equaliser's windings (Lg 10 nH, Lf
  13 nH) behind the pad make the input admittance depart from G + jwC above about 3.5 GHz (at 6 GHz,
  tt, 20.70 - 0.91j mS per pin against 23.38 + 7.14j mS for the clamp slope and C_comp); no (G, C)
  pair is under 15 % at tt and ss. Fix: attempt 2.
- **Attempt 2: a fitted [Package] C_pkg, L_pkg with C_comp.** A minimax fit met the row in band
  (6.16 / 9.52 / 3.77 %; least squares gave 12.35 % at ss) but with values that are not physical
  (C_pkg and C_comp 370 to 555 fF against a 150 fF pad) and a resonance at 6 to 8 GHz: from 6 to 20
  GHz it was 142 to 251 % off the transistor input, worse than attempt 1's R||C (33 to 48 %). Cause:
  one lumped L-C section cannot follow the input in and out of band. Fix: not shipped; attempt 3.
- **Attempt 3: IBIS 7.1's [C Comp Model] with a passive IBIS-ISS subcircuit.** A pad capacitor and
  two series L-R-C branches, fitted per corner from 10 MHz to 20 GHz inside an envelope taken from
  the netlist: 17.02 / 17.34 / 3.20 % in band at tt / ss / ff (32 / 24 / 32 % from 6 to 20 GHz, no
  worse than attempt 1). Cause: the transistor input's conductance falls below the clamps' slope
  from about 5 to 9 GHz and again above 12 to 15 GHz (the equaliser's transformer feedback, an
  active effect), and a passive network in parallel with the clamps can only add conductance: no
  passive subcircuit beats 11.49 % at tt or 16.32 % at ss (the bench's passive_bound(), checked by a
  brute-force search in the tests). The keyword's syntax is inferred from meeting minutes, parser
  reports and a parser's test, not read in the IBIS 7.1 text; no IBIS checker is installed. Fix:
  attempt 4.
- **Attempt 4 (shipped): the subcircuit with a current-controlled branch.** Attempt 3's network and
  a third series L-R-C branch sensed by a 0 V source whose current an F element (gain -2) returns
  into the pad, so that the branch's net admittance is -1/Z3: a negative conductance about its
  resonance (5.9 to 7.5 GHz), where the equaliser's feedback takes conductance from the input.
  Fitted with Re(G + Y) >= G/2 from 1 MHz to 100 GHz: 0.92 / 0.79 / 0.36 % in band at tt / ss / ff,
  10.0 / 14.1 / 11.8 % from 6 to 20 GHz, the whole input passive to 100 GHz (min Re Y 0.73 / 0.82 /
  0.66 of the clamps' slope). Open: the F element's form in IBIS-ISS is inferred from the
  specification's table of contents (its section text was not read); whether tools take a subcircuit
  that is active on its own is not known here. Shipped in 0f66051; the IBIS-ISS forms open:
  signoff/pending ibis_unchecked.
- **The first attempt-4 fit took 16 CPU s a corner.** Cause: 501 passivity points at every
  evaluation and a population of 30 x 11. Fix: 101 points in the fit and the dense check once on the
  written file, population 15: about 2 s a corner, the same figures. Fixed in 0f66051.
- **The bench's nodal analysis stopped on the F element.** Cause: an F element carries three names
  (two nodes and the sensed source) and the code took every name after the first as a node. Fix: the
  nodes are the first two; the sensed source is looked up by name. Fixed in 0f66051.
- **The check-ami golden waveform with the track-and-holds clocked.** The first golden deck gave a
  66.6 mV worst model error at tt. Cause: the track-and-holds' kick-back (up to 55 mV) on the buffer
  output, which the model's output waveform does not carry. Fix: the golden deck holds them static,
  the load the model was fitted with (16.9 / 10.6 / 15.2 mV). Fixed in 0f66051.

### The IBIS file as an IBIS 7.1 reader reads it (ibis/generate.py)

- **Two IBIS versions in one file.** `[IBIS Ver] 8.0` in rafter.ibs, 7.1 in its notes, the README
  and the .ami's AMI_Version. Cause: the `[AMI Test Configuration]` blocks, which pyibis-ami 10.1.0
  reads as IBIS 8.0's (its source's citation), were in the shipped file. Fix: IBIS 7.1 throughout
  (the shipped file's newest keyword is 7.1's [C Comp Model]); the configurations moved to
  ami_test/rafter_check.ibs, the same model line for line. Fixed in d85c074.
- **No Vinl/Vinh: IBIS's defaults (0.8 / 2.0 V) lie above the 0.7 V supply; vdiff was 0.** Fix:
  [Diff Pin] vdiff 114 mV, the fitted data comparators' residual offset after trim plus 7.03 x their
  noise, over the pads' DC gain to them (0.37 to 0.39), worst corner; Vinl/Vinh the bias -+ half of
  it. Fixed in d85c074.
- **The clamp tables' columns did not cover the same pin voltages.** One voltage list (typ's -Vdd to
  2 Vdd) for all columns: in pin voltage the POWER table's max (ff, 0.735 V) column covered -0.665
  to 1.435 V, the GND table -0.70 to 1.40 V, neither ff's -0.735 to 1.47 V. Fix: both tables cover
  -0.75 to 1.475 V in every column (DC sweep widened to -0.85..1.60 V). Fixed in d85c074.
- **check-ami's 20 mV passed a x1.10 gain or a 2.6 ps delay; Init and UI/16 were not checked.**
  Cause: its tolerance is an absolute maximum, below which the model's own error (17 mV) leaves no
  room. Fix: Init goldens (ngspice small-signal pulse response), UI/16 configurations, and the
  project's gain-and-delay comparison (2.5 %, 1 ps), which fails x1.05, x0.95 and +-2 ps. It found
  the model 2 ps early at UI/16 (Init 1.3 ps) and GetWave's gain 1.6 to 2.5 % above the transistors'
  (Init's within 0.07 %): open then (listed misses at UI/16); the resampling of b62f8e5 (the result
  followed the simulator's sample interval, above) mended the timing, and every comparison passes on
  the refitted models of dfd291d. Fixed in d85c074.

## Mismatch and trim benches (bench/mismatch_bench.py, bench/trim_bench.py)

- **The first tt run stopped at its calibration step.** Nine minutes in, two of the eight trainings
  on the seeds' models failed with FileNotFoundError on the build folder's stamp. Cause: the
  trainings ran two at a time, the model's sources had changed in the tree during the run, and both
  trainings found the Verilator build's digest stale and rebuilt the one folder at once. Fix: the
  eight trainings run one after another (about a second each). Fixed in 087daba.
- **A coarser time step for the comparator decks (measured, not taken).** fit_comp_a at tt with the
  largest step at 3 ps took 31 % less CPU than at 2 ps (28.8 against 41.5 s alone), and 4 ps 22 %
  less; 3 ps moved the switching points by up to 0.5 mV near code 16 but by up to 4.0 mV at codes 0
  and 31, and 4 ps left 8 of the 63 points unbracketed (design-time runs of that deck, not kept).
  The step stays 2 ps: the mismatch bench measures with the fit's decks. Recorded in 5c8b7cc.
- **Cost.** With the fit's nine codes for every seed the bench took 16.1 / 16.9 / 19.6 CPU minutes
  at ff / ss / tt (the last beside other benches that loaded the machine): the seed-1 fit about 160
  s, the coarse pass of seeds 2 to 8 660 to 880 s (14 decks of seven comparators, 66 cycles each,
  and a few searches again at static codes), the fine pass 100 to 140 s, the Verilator build and the
  trainings the rest. The same deck's CPU moved by up to 40 % with the machine's load, so 20 minutes
  was not a bound by design. Fix: the coarse pass of seeds 2 to 8 at seven codes (0 8 12 16 20 24
  31: 48 cycles instead of 66), their searches again at static codes in shared decks; by count 26 %
  fewer comparator cycles in the coarse pass (4704 + about 800 again against 6468 + about 980). A
  five-code pass (0 8 16 24 31) was not taken: its curve, linear between codes 8 apart, is up to 3.3
  mV off the nine-code one at codes 12 and 20 (the design-time runs of fit_comp_a at tt above), two
  thirds of a trim step, where most trims land. With the seven codes the bench took 15.7 / 17.2 /
  16.1 CPU minutes at tt / ss / ff, the three corners side by side with other runs on the machine
  (load average about 6.7 of 8 cores; the runs on the code of 087daba). The seven-code curves moved
  the worst trimmed offset at tt from 3.88 to 4.34 mV (the calibration's choice moved at seed 4) and
  the worst residual from 0.66 to 0.62 trim steps. In the CI run of f62e95b the bench took 13.1 /
  14.6 / 13.1 CPU minutes at tt / ss / ff, 596 to 740 s wall. Fixed in 087daba.
- **A point at the end of the trim left unbracketed (the static passes).** The first ss run of the
  new passes stopped: comparator cb3 of seed 4 at code 0 had no switching point after pass B and its
  wide search. Cause: pass B started 1 mV from its switching point (a good prediction), and its
  first cycles' decisions, made while the DAC outputs still settled (vtn rose 3 mV, about 1 mV of
  switching point at code 0), contradicted the later ones; the wide search started from the same
  level and met the same. Fix: the wide searches start 8 mV off (WIDE_SHIFT). Fixed in 03ce647.
- **Cost of the coarse pass (partly mended).** The bench at tt on 945526b (`signoff sim
  signoff/rafter.toml mismatch --corner tt`) took 19.6 CPU minutes (ngspice 1106 s: the seed-1 fit
  200, the coarse pass of seeds 2 to 8 747, the fine pass 160). Fix: seeds 2 to 8 at static codes
  only, each comparator at code 16 (pass A), at codes 0 and 31 and at its predicted trim (pass B),
  32 cycles a comparator against 48 + 7, and the fine pass only where the logic's trim is not the
  predicted code (34 of 112 at tt). tt then took 15.1 CPU minutes (ngspice 838 s: the fit 190, A
  173, B 423, fine 52), ss 16.3 and ff 15.4 (19.9 and 18.2 in the CI run of 80fc980). Short of the 6
  minutes asked: a static deck of 21 comparators costs 0.17 to 0.20 CPU s a comparator cycle against
  0.14 in the fit's long decks (their operating point and first cycles), and the reach's ends (pass
  B, 270 s at tt) are a third of the bench. Not tried for want of time: the ends at a looser bracket
  (+-1 mV, one cycle less), passes A and B in one transient with the code changed in the circuit
  (the fit's successive approximation with its DAC settling), and the seed-1 fit's comparator decks
  (bench/fit_decks.py; CI's section below). Fixed in 6fe6c3a; the rest of the cost open:
  signoff/pending ci_cost.
- **A seed list without seed 2 ended in a KeyError.** The mismatch bench's seeds are a setting
  (SEEDS), but its note on the coarse pass read `comps[2]['cycles']`, and its notes and plot title
  said "seeds 2-8" whatever the list: with any list without seed 2 the bench printed every figure
  and then failed. Cause: the note indexed the specification's second seed instead of the run's.
  Fix: the notes take the cycles of the run's first coarse-pass seed and name the run's seeds; the
  list is read from RAFTER_MISMATCH_SEEDS (or --seeds), a bad list is refused (never the default);
  seed 1's fit stays the model's in every run. tests/test_mismatch_bench.py runs measure() at seeds
  9 to 16 with the simulations faked. Fixed in e6ee74f.
- **The mismatch bench at seeds 9 to 16 ended in ChildProcessError (found, not mended).** Seed 16's
  deck mm16_a found no operating point with the fit's `.option gminsteps=0` (singular matrix at
  comparator a5 of seed 16, "timestep too small"), and ngspice ended by itself; bench/ngrun.py's
  early stop then called `proc.kill()`, which polls the child first (Python 3.9 and later) and
  reaped it, so its `os.wait4` found no child and raised an OSError instead of the BenchError on
  which the fit's runner retries without that option. Cause: two reapers of one child in the early
  stop. Fixed after that work (3b123fe): the early stop signals the child with `os.kill(proc.pid,
  signal.SIGKILL)` before `wait4` (tests/test_ngrun.py's stand-in ngspice that prints an abort and
  exits between two polls fails on the old code with ChildProcessError); seed 16 then ran
  (doc/sweeps.md). Fixed in 3b123fe.

## The logic (rtl/, tb/logic_bench.py)

- **At ss and ff the DFE changed no decision.** The first mode decides code >= K with
  K = floor(4.5 + h1 d1 + h2 d2): a threshold moves only in whole ladder steps, so it moves only
  when |h1| + |h2| exceeds half a code. The trained taps were h1 0.079 / 0.040 / 0.063 and h2
  0.517 / 0.308 / 0.343 code at tt / ss / ff (the CI run of 42158c1), under half a code at ss
  and ff: K was 4 for every history there, and the DFE's reach on the bench's channel family
  was left unused (doc/reach.md: about 2 to 3.5 dB of loss at log10 BER <= -12). Fix: the
  flash's second mode (model/flash2.py, rtl/rafter_place.sv): the trims place four comparators
  at the speculative thresholds +-h1 +-h2 and two error slicers for a pattern-filtered sign-sign
  LMS, each comparator's trim curve calibrated in circuit by a live-ladder pass; the DFE picks the
  comparator nearest each history's threshold. Fixed in eaf5485; what it leaves (placement and
  taps within the trim step, not a quarter of h1) is in signoff/pending (second_mode_*).
- **The first second-mode logic doubled the core.** Four placement units in lockstep, a
  one-clock nearest-view table and the LMS's second rule over all sixteen codes added about 1,500
  flops to the 1,377 of the core (a synthesis of each module alone), and the routed flow missed
  setup by 512 ps through the views into the DFE's table (flow/flow.py run --cores 2, 94 CPU
  minutes). Cause: everything ran in parallel though the taps move by 2^-12 code a sample. Fix:
  one placement unit a bank with the next phase's error-slicer codes placed ahead, the DFE's
  second-mode table by a scan of one candidate a word clock, the second rule's counts
  registered: 905 flops added (rafter_place 715, the DFE 83, the LMS 107), setup met after
  synthesis. Fixed in 4167df4; rafter_place above its aim of about 300 flops is in
  signoff/pending (second_mode_area).
- **rafter_place did not elaborate in Icarus.** A loop variable as the first of two variable
  indices of a packed array in a process (the two banks' writes of the error slicers' codes)
  elaborated in Verilator and Yosys but not in Icarus, which the reset bench uses. Fix: the two
  banks written out and the error slicers' codes read through a flat copy. Fixed in eaf5485.

- **A second training could skip its calibration.** A start after TRAINED or FAIL with no reset
  left the sequencer in CAL a word clock before rafter_cal took its (registered) start, and the
  sequencer read the calibration's done and fail in that clock, when they were still the last
  calibration's; only the term `|| done_q || fail_q` of the calibration's clock enable kept done a
  one-clock pulse, so the sequencer rested on a detail of another module. The bench had no case of
  a second training, so nothing saw it. Fix: rtl/rafter_seq.sv reads done and fail only from the
  second clock of CAL on; the bench's second_training starts again from TRAINED, from FAIL and
  from a training driven into FAIL, and each calibration runs all its trials and finds the same
  trims; the mutant seq_cal_done_before_start (the old sequencer with a done that outlives a
  clock) fails it. Fixed in 0e6c716.
- **The LMS's arithmetic had no reference but its least squares.** A wrong rounding in the error
  path (1/64 code) or a lost carry between the accumulators' halves leaves the taps within the
  0.1 code of taps_vs_ls, so the bench passed them. Fix: tb/logic_bench.py's LmsRef, a bit-exact
  reference of rtl/rafter_lms.sv over every word of training and of the LMS clock's restarts at
  each corner (lms_reference, lms_restart), and TRAIN_CLOCKS read past 65536
  (train_clocks_read_halves); mutants for each. Fixed in 0e6c716.

- **A comparator stuck at 1 read as the one below it.** In the first calibration a comparator whose
  offset lay beyond the trim range (always 1) showed up as the toggling of its neighbour: the
  encoder's majority bubble clean-up turns a lone 1 above a run of 0s into the next lower code.
  Cause: the search looked only at the code, which the clean-up had already corrected. Fix: before
  the bottom-up search, a top-down scan with every comparator at trim 0 finds a comparator that
  reads 1 there, and reports it by index (cause cal_ones_at_0). Fixed in f5d02eb.
- **The lane's count did not ask for an unbroken lock.** The replay read the checker's errors and
  bits but not its lock_lost flag: a lock lost and regained in the counted words would have been
  caught only by the Python cross-check. Fix: bench/model_loop.replay fails when lock_lost is set
  (tests/test_logic.py replays PRBS7 codes with 20 of them inverted). Fixed in 2893e63.
- **A comparator near an end of its trim mis-trimmed its neighbour.** With one comparator 0.96 mV
  inside its reach at trim 31 (+108.5 mV on index 3), calibration reported success, gave its healthy
  neighbour trim 31 (-81 mV; its right trim was 19), and training ended in prbs_errors; beyond the
  end by less than a step it also reported success. Cause: the search reads comparator k through the
  encoder's clean-up, t_k = MAJ(c_k-1, c_k, c_k+1), and assumed that the comparators below k at trim
  31 always decide 1; one whose toggling point lies near 31 decides 1 on only part of its samples,
  so code >= k was c_k-1 AND c_k and the search pushed k until the product passed one half; and
  "fail" needed every sample 0 at 31. Fix (rtl/rafter_cal.sv): the end votes decide by half (at trim
  0 more than half ones, at 31 at most half: cal_end_low, cal_end_high, with the index), the SAR
  ends in a bracket (vote at c at most half, at c + 1 more than half), and a neighbour whose end
  vote was not unanimous is put on its strong side while its neighbour is read, the code read one
  step away. The logic bench's calend cases (0.15 of a step inside, 0.4 outside, either end, the
  three committed models, and the banks' edge comparators at tt): on the repaired RTL all pass; on
  the RTL before, 10 of 20 failed (the four outside cases of each corner reported success, two
  inside cases at ss left a neighbour two codes off). Fixed in 9a55c5a.
- **The sign-sign LMS rested on a half-code grid.** It trained h2 = 0.50 at every corner where the
  model's least squares give 0.29 to 0.49 (the level 2.00 against 1.94 to 2.25). Cause: sgn(code -
  threshold) on integer codes depends only on the threshold's integer part, so the taps can only
  rest where 3.5 + A + h1 + h2 crosses an integer. Fix (rtl/rafter_lms.sv): sign-data LMS on the
  exact multi-bit error, summed over the word from three sums of codes, three counts of agreeing
  signs and six tap-by-count products; the trained taps are now within 0.007 code of the least
  squares at every committed model (logic bench). Fixed in 9a55c5a.
- **The register bus had no clock port.** It was timed to the internal word clock, which no host or
  SDC could see; the benches reached into the hierarchy for it. Fix: `clk_w_o` (the port of
  blocks.md); both benches drive the bus from it and wait four of its edges after reset instead of
  reading the internal reset. Fixed in 9a55c5a.
- **The sequencer's and checker's corner cases.** A lock lost after TO_LOCK words in CHECK was
  reported as lock_timeout; TRAINED watched neither lock nor errors; the LMS started with
  calibration codes still in the pipeline (the first tap moved 4 words into ADAPT); CAL_VOTE = 0
  failed every healthy comparator as stuck (a full vote of 0 samples); lock_lost was not set while
  CTRL.chk_hold was on. Fixes: cause lock_lost; TRAINED watched unless CTRL.watch_off; a flush of
  CAL_SETTLE + 4 words (the first move now at word 15); a vote of 0 words acts as 1; lost set
  whatever the hold. Each has a case of the logic bench that failed on the RTL before. Fixed in
  9a55c5a.
- **The BITS latch, first form.** Reading BITS_LO latched BITS_HI at every clock of the LO address;
  the bench's host holds an address for two clocks, so the latch took the HI half of a later count
  than the LO it returned, and 3 of 2446 pairs across three wraps were one count of 65536 off (as
  without a latch). Fix: the first clock at the LO address takes a snapshot of the whole counter,
  which LO and HI then read (rtl/rafter_regs.sv; TRAIN the same). Fixed in 9a55c5a.
- **The lane's replay saw its own end as a lost lock.** With lock_lost set while held, the zeros
  that follow the replayed codes broke the lock after the count had stopped and set lock_lost, which
  the lane bench takes as a broken count. Cause: STATUS was read four words after the hold. Fix:
  tb/rafter_tb.sv reads STATUS at the edge that meets the first word after the codes
  (tests/test_logic.py: a clean replay counts, one with 20 inverted codes is refused). Fixed in
  9a55c5a.
- **The logic bench was weak where it mattered.** A mutant that fired all three time-outs at half
  their value passed 41 of 41 checks, and one whose h2 never adapted 40 of
  41. Fix: the time-outs are timed at the ports and bounded from below (no sooner than the time-out,
      at most 4 words after); the taps are held to 0.1 code of the least squares. Both mutants, on
      the repaired RTL: 3 checks fail each. Fixed in 9a55c5a.
- **LEVEL written with CTRL.bg_lms off read back one LSB low.** After the committed models were
  refitted (the ctle's swing-dependent bank added), the logic bench's background_lms failed: with
  the background LMS off, LEVEL written as 2683/1024 read 2682/1024 8192 words later. Cause: the
  bench clears CTRL.bg_lms and writes LEVEL two word clocks later, inside the LMS's five-stage
  pipeline; the write set the tap and cleared its low half, but the updates already in S1a .. S4
  (their errors computed with the taps before the write, while the LMS was on) still landed after
  it, and a small negative one borrowed from the cleared low half, one LSB off the written value.
  With the models before the refit the same sequence read back as written (the check passed), so
  those updates did not move the read value. The register map states no order for these writes, and
  CTRL.freeze and bg_lms promise that written taps stay as written, so this is the logic's fault,
  not the bench's. Fix: a write of any tap clears the enable pipeline (en0_q .. en3_q) and the
  registered updates (inc_q) in the same clock, so the write wins over every update in flight and
  the LMS restarts on the written taps six word clocks later. New logic bench cases
  bg_level_write_race_gap{0,1}_shift12 and bg_level_write_race_gap0_shift5 (LEVEL written in the
  first or second word clock after bg_lms is cleared, the pipeline full of updates that pull the
  level down): on the old RTL they read 2681, 2681 and 2469 for 2683 written; with the fix 2683, and
  all 72 checks pass (the logic bench on 63c4f82, committed tt, ss and ff models). Fixed in 63c4f82.
- **The logic bench passed small slips of the RTL** (the calibration's last choice always c or
  always c + 1, cal_end_low at "at least half", the tap range hold removed, TO_CAL's reset value
  halved, the calibration time-out one word late, the convergence test always true, slips in the
  DFE's and the LMS's arithmetic) with failures = 0: its trims were allowed one whole trim code, its
  time-outs a window of four words, its reset values came from rafter_pkg itself, no case reached
  the range hold, the DFE's clamp, an integer threshold or a convergence that binds, and a
  never-locking checker left the BITS case waiting until the 900 s wall-clock limit. Fix: a case for
  each (tb/logic_bench.py; the trims' switching points against the model's best within half a trim
  step, the calibration's rules on a deterministic comparator source of the bench, the reset values
  and time-outs read from doc/registers.md), every wait bounded by a count of word clocks, and the
  mutants as patches in tests/mutants/ with their runner (`make mutants`; the datasheet's table). Fixed in
  26d23ed.
- **trim_o stayed on the calibration's search when CTRL.trim_ovr was written during CAL**
  (rtl/rafter_core.sv, the trims' mux takes the search first) against doc/registers.md's "in every
  state", and **the small step lasted 2304 words where the first block end at least LMS_SMALL = 2048
  words in is 2048** (rtl/rafter_seq.sv ws_q, a registered comparison a word behind at the eighth
  block end). The logic bench's cases trim_ovr_during_cal and small_step_words_2048 fail on the RTL
  of 9e418ec for these reasons; with the mends (the override first in the mux; ws_q compares words_q
  + 2) both pass (at design time: failures = 0 of 92, train_clocks 6724 at each corner). Fixed in
  9893505 (landed in d1c530e).
- **Every gated register stayed unreset in Verilator.** With the clock gates of rafter_regs,
  rafter_cal, rafter_seq and rafter_lms in, the logic bench failed 48 of its 72 checks at every
  corner (at design time): calibration timed out 12 word clocks after reset, with TO_CAL at 0.
  Cause: Verilator starts every signal at 0, so a reset that is low from the start has no falling
  edge, and the flops are reset only by clock edges under reset; the word clock runs two edges under
  the word reset, but the gates were off then (no write, no calibration). Fix: each gate's enable
  includes !rst_ni, so the gated clocks run under reset as the free one does (then failures = 0). In
  silicon the asynchronous reset needs no clock. Fixed in 9893505.
- **Flops without reset cost more power in this flow.** Synthesis maps a flop without reset to
  DFFHQx4 (and DFFLQx4), a reset flop to DFFASRHQNx1 with a tie cell: fewer cells, but the x4 flop's
  clock costs more. The DFE's thr_q and half_q without reset: u_dfe 0.403 mW against 0.319 in a
  design-time estimate of TRAINED. Fix: the DFE keeps its resets; the flops without reset are those
  of the 8:16, the LMS's data stages (on a gated clock, still in TRAINED) and the calibration's read
  pipeline (gated too). Fixed in 3615c00.
- **353 hold buffers on the word bits.** The full flow of db2438d (the flow bench on it; setup +61.7
  ps at SS, hold +9.3 ps at FF, 0 router violations) put 353 hold buffers on the D pins of the 48
  word flops, 0.27 of 2.72 mW in TRAINED in a design-time estimate on its routed netlist. Cause:
  that 8:16 loaded its falling-edge pair at every falling edge, stable for only half a ckw period
  after the word clock's edge, and the clock gates made the word clock's tree deeper (CTS balanced
  the gated trees behind the four ICGs with 26 delay buffers; the word flops' clock about 490 ps
  after clk_i's at SS). Tried (3615c00): the pair loads at every other falling edge again, stable
  for one and a half periods after the word edge, enabled by a falling-edge phase flop (a
  whole-period path, not 7b7fae2's half-cycle one). Not fixed by it: the timer does not see the
  enable, checks the pair against every falling edge, and the full flow of 3615c00 (stopped in the
  detailed route) put 312 hold buffers on the word bits after the tree and 43 more after global
  routing. So the 8:16 went back to db2438d's form (72 flops of clk_i, no enable). Open: a
  word-clock tree that CTS does not balance to the gated trees, or a launch of the crossing that the
  timer sees as held longer (an enabled pair with a multicycle hold exception, an SDC decision);
  until then the gates cost these buffers. Back to the earlier form in 53e23fe. Fix (145bfa1): the
  enabled pair again, loaded only at the falling edge just before each word clock edge, with a
  hold multicycle of one clk_i period from the pair to the word flops in flow/rafter_core.sdc that
  a simulation check in rtl/rafter_deser.sv backs (a pair load at any other falling edge stops
  the logic bench's run; deser_pair_loads); the old third register of pure latency (old_q) went
  with it. The flow on a857512 (`flow/flow.py run --cores 2`) put 34 hold buffers in the whole
  logic, none on the word bits, against 357 in the CI run of 15aedce (336 on the word bits).
  Fixed in 145bfa1.

## The flow and the logic's power (flow/flow.py, the command benches flow and flow_syn)

- **OpenSTA's read_vcd stopped on the bench's VCD.** With the checker-off window's signals added,
  the flow's power session ended in `stoll` (flow/flow.py run on 56f1641). Cause: OpenSTA's
  read_vcd takes a vector or real signal whose VCD identifier code begins with '#' for a time
  stamp; the added signals shifted Verilator's codes so that comp_t[3] got `#!`. Fix:
  tb/logic_activity.py renames such identifier codes after each activity run. Fixed in a857512.
- **The logic did not fit the word clock at the slow corner.** The first floorplan of the repaired
  logic had a worst setup slack of -1.37 ns (the calibration's threshold, count and choice in one
  clock) and, once that was pipelined, -1.24 ns in the LMS: synthesised alone at SS the LMS
  (tap-by-count products and sums of sixteen errors) took 4.3 ns, the DFE's chain of sixteen
  selections 1.6 ns, the sequencer 2.0 ns and the checker's counters 1.7 ns against the 1.33 ns word
  clock. Cause: the flow maps every adder to a ripple of the kit's full adders (its ADDER_MAP_FILE),
  about 66 ps a bit with the carry's inverter, and every long chain sat in one clock. Fix: the LMS
  on two samples a word in six stages of one 15-bit carry chain at most (its error in 1/64 code),
  the DFE's chain in two halves of eight, the sequencer's comparisons and the checker's counts
  registered, the 32-bit counters in halves; each block then met 1.33 ns alone at SS (a synthesis of
  each with the flow's adder map and ABC script, no wires), and the flow met setup at SS and hold at
  FF. Fixed in 3131150 (the calibration) and 18c34cb.
- **No clock tree on clk_w (CTS-0105), a 1.3 ns buffer delay and hold -1.6 ns.** The place stage's
  port buffer on `clk_w_o` sits on the clk_w net, and the tree builder took it for a clock buffer it
  had placed. Removing it instead gave CTS-0114 (two clocks on one net). Fix: flow/pre_cts.tcl marks
  that buffer as part of the netlist, and flow/balance_clk_out.tcl moves its input to the nearest
  leaf of the register tree (the short tree of its own had let `clk_w_o` leave the block early),
  with the parasitics estimated again after the edit (without that the repair stopped with
  EST-0104). Fixed in 20ca6d5.
- **False hold misses of up to 300 ps on every port path, 2312 needless hold buffers.** With both
  library corners in one session OpenSTA gives a generated clock the slow corner's latency up to its
  divider, and no shared-path credit between clk_w and its port clock `clk_w_o`. Fix: the SDC times
  the ports against clk_w at the `clk_w_o` pin inside the flow (both corners) and against the
  generated clock on `clk_w_o` in the measuring sessions (one corner, as signoff times), with the
  outputs' hold 20 ps harder inside the flow (one output, `reg_rdata_o[8]`, had come out -0.48 ps at
  FF in the one-corner session: the shared-path credit of about 18 ps that the flow's form earns).
  Fixed in 20ca6d5.
- **Reading the SDC again after the tree left the clocks ideal.** The bus inputs showed -421 ps
  false misses, and that run's repair crashed in OpenROAD (ODB-1200, adding a buffer near a full
  adder's SN pin). Fix: the SDC sets propagated clocks once the tree is built; the crash was not
  seen again. Fixed in 20ca6d5.
- **The flow's own script.** Its session called a method that OpenSTA's path objects lack (now
  get_property), and OpenSTA's global activity took the fastest clock's period whatever clock it was
  given; the activity is set per pin (flow/flow.py ACTIVITY). Fixed in 20ca6d5.
- **The flow stopped at once in CI (clean-clone `.ci/run` of b111c49 on one host, and the project's
  CI on another machine of this kind): "No rule to make target ... 2_1_floorplan.sdc".** Run by
  hand, flow/flow.py had finished; under `make test`, which runs pytest and signoff with -j2, the
  ORFS make inherited the job server in MAKEFLAGS. ORFS's Makefile is written for a serial make: its
  rule for 2_floorplan.sdc asks for 2_1_floorplan.sdc, which only the floorplan step writes and no
  rule names, and under -j make looks for it before that step has run. Reproduced with
  `MAKEFLAGS=-j2` on the stock Makefile (stops at once) against an empty MAKEFLAGS (synthesis
  starts). Fix: flow/flow.py runs the flow's make without the parent make's variables (its threads
  are NUM_CORES inside each tool); tests/test_flow.py holds it. Fixed in 28102c5.
- **The RTL's half-cycle path misses setup at SS before placement** (the flow_syn bench on 9e418ec):
  u_clkdiv.phase_o (clk_i rising) to the 48 falling-edge u_deser.pair_q flops
  (rtl/rafter_deser.sv:38-41), -8.44 ps. The row synth_setup_slack is not eased for it; the 8:16 of
  db2438d, on falling edges only, removes the path. Fixed in db2438d.
- **The logic's power was not at the activity it stated.** flow/sta_corner.tcl set
  `set_power_activity -global` and then `-input_ports`; in this OpenSTA the global activity
  overrides every other setting and every constant (the bus, both reset trees and the tie cells at
  half a word clock). Fix: no -global and no -input; the ports from the logic bench's VCD (`read_vcd
  -scope rafter_tb/dut`), the registers and the gate-driven nets of RTL names from the bench's
  per-bit table, the tie cells constant, the rest propagated; tests/test_flow_power.py fails any
  -global or -input in the session script. Measured again on a design-time clock-tree database
  (placement parasitics; measured at fc0de6f): the old block gave 6.62 mW with code_i at 0.5 and
  6.62 mW with it at 0, the load of reg_we_i 3.75e8 transitions/s of origin global; the new session
  5.17 mW in TRAINED on the same database. Fixed in 93aba7a.
- **Tie cells at the default input activity.** With nothing global set, OpenSTA gave the 1465 tie
  cells' outputs the default input activity (origin `input`: 0.1 transitions a clk_i period at duty
  0.5), so the flops' SETN pins were "low" half the time. Fix: the session sets each tie output
  constant (density 0, duty 1 or 0); flow.py fails a session with any output pin of origin input,
  global or unknown. With SETN held high the flops' clock-pin power is the full one: on a
  design-time floorplan database the registers-only power in ADAPT rose from 3.29 to 3.66 mW. Fixed
  in 93aba7a.
- **read_vcd maps only the ports onto the flattened netlist.** `read_vcd -scope rafter_tb/dut` looks
  each VCD variable up as a pin path (u_lms/inc_q[5]), and the flat netlist has no instance u_lms:
  it annotated the top's 156 port pins alone ("Annotated 156 pin activities": 49 inputs with clk_i,
  107 outputs). Fix: the registers by name (Yosys keeps the RTL register and bit,
  `u_lms.inc_q[5]$_DFF_PN0_`): 1462 of 1462 matched on that database, set with `set_power_activity
  -pins` on QN (duty complemented); the nets that keep an RTL name likewise. Fixed in 93aba7a.
- **Verilator's dump has no window.** Verilator 5.046 dumps the whole bench whatever `$dumpvars`
  names and ignores `$dumpoff`; its SAIF writer prints the absolute time as DURATION and counts a
  bit that is 1 when the dump opens as a transition. Fix: VCD, one window a run (the run ends by
  `$finish` at the window's end; OpenSTA's read_vcd takes the span from the first to the last time
  stamp and counts no transition at the first value, and so does tb/logic_activity.py). Fixed in
  93aba7a.
- **The first TRAINED window was not bus-idle.** It started as soon as trained_o was high and the
  bus ports had held for 16 words: the poll of STATUS during training reads one address, so the bus
  had "held" for thousands of words, and the window met the 27 bus changes of the reads after
  training. Fix: the quiet count runs only while trained_o is high; the window now starts at word
  7055, in the mission, with 0 bus changes (the sub-command fails any other count). Fixed in
  93aba7a.
- **OpenSTA's propagation doubles the toggles of the logic.** On the 933 nets that keep an RTL name,
  the toggles that OpenSTA propagated from the registers and ports were 2.13 (ADAPT) and 2.32
  (TRAINED) times the bench's (on that database): its transition density treats the inputs of a gate
  as independent and counts every input transition through (a glitch model), while the RTL's are
  zero-delay. Taken: those nets set from the bench too (the propagation then starts from them), and
  the registers-only power printed beside it (logic_power_*_registers_only_mw, 8 % higher on the
  floorplan database, 5 % on the clock-tree one). The unnamed gates between them are still
  propagated. Then also taken: the bench on the flow's netlist itself (below), whose figures bound
  the energy from below. Fixed in 93aba7a.
- **The cells file stopped on the clock-tree database.** After the tree, `get_nets -of_objects`
  handed back a null net for 71 pins (STA-2204, "get_property NULL is not an object", from
  get_full_name), and the session ended without `rafter_sta done`. Fix: a pin whose net can't be
  named is left out of the cells file and counted (cells_pins_without_net). Fixed in 8900c1e.
- **A gate-level run of the bench: the kit's cell models and a reset with no edge.** The kit's
  Verilog models (platforms/asap7/verilog/stdcell) use UDP tables, which Verilator does not take.
  Fix: tb/gate_cells.py writes a model of each cell the netlist uses from the Liberty files'
  functions and ff groups. Then every register of the clock-tree netlist read its set value (29 of
  29 reset values wrong in the regs scenario, TRIM 0x001f for 0x0010): the word clock's flops see no
  clock edge in reset (the divider is held), and rst_ni started low, so Verilator saw no falling
  edge to reset them on. Fix: rst_ni starts high in tb/rafter_tb.sv and falls at time 0 (the RTL's
  train on tt came out the same to the last figure). The netlist's `_N_` nets are in the VCD only
  with Verilator's --trace-underscore. OpenSTA's read_vcd then annotated all 39036 pins of the
  clock-tree netlist (the same database): the VCD's scopes are the netlist's instances. Fixed in
  53374cb.
- **Not mended, on the open list: the gate-level run does not follow the RTL's cycle for cycle.** On
  the tt model, seed 1, the synthesised netlist (1_2_yosys.v) and the clock-tree one (4_cts) train
  alike (6980 words, the same trims, 0 mission errors, 0 DFE mismatches) but differently from the
  RTL: from word 1616 of ADAPT the taps' trace differs (h1 0.03125 against 0.0), and the trained
  taps end 1 to 3 LSB apart (h1 0.05371 / 0.05078, h2 0.48340 / 0.48242, level 2.13477 / 2.13379).
  Within the ADAPT window code_i itself already differs (code_i[0] 360 against 374 toggles) while
  trim_o toggles alike: the model is fed a different code stream, so a DUT output that the model
  reads (trim_o, cal_o, sampled by the bench at the rising edge of clk_i, the instant at which the
  word clock's registers change) reaches it in another cycle in one of the two runs. Not traced
  further (a bench sampling race, a model of tb/gate_cells.py or a difference between Verilator's
  and Yosys's reading of the RTL); an equivalence check of the netlist against the RTL was not run.
  The gate-level figures are of that run. Open: signoff/pending gate_level_vs_rtl.
- **98 uW in each Gray-code XOR of a design-time power estimate.** In OpenROAD 26Q2 the first
  `set_power_activity -input_ports ... -activity 0.5 -clock clk_i` of a session left the ports'
  activity at inf (read back with `get_property [get_ports code_i[0]] activity`), so the gates
  behind them came out at about 1e11 transitions/s; the same command after one activity query set
  7.5e8/s. `-activity 0` failed there with "domain error: argument not in valid range"; `-density 0`
  sets a constant. Fix (in that measuring only, no design change): one query before the first set,
  constants with -density 0, and every activity read back. Recorded in 424c69e.
- **The word clock came out static in the same estimate.** Propagated from the inputs alone, the
  divider's toggle flop (its D is its own inverse) got activity 0, and so did clk_w and every flop
  behind it. Fix (in that measuring only, no design change): the divider's output set to one
  transition a clk_i period; the 8:16's word flops set to one transition a word clock in both
  designs (7.5e8/s read back: `-activity 0.5 -clock clk_w` was taken on clk_i's period, twice the
  half a word clock asked for), so that the different propagated figures through the clk_i stages do
  not reach the word logic. Recorded in 424c69e.
- **The gate-level activity run stopped at its cell models** (the flow bench of a sign-off run of
  d1c530e): `tb/gate_cells.py` took only a plain `clocked_on`, and the 8:16's falling-edge flops
  (DFFLQx4, `clocked_on : "!CLK"`) are new in the routed netlist; the kit's clock gates (ICGx1, a
  statetable of kind latch_posedge_precontrol) had no model either. The flow bench then failed with
  no figure, and setup_slack, hold_slack and route_violations had no value in that run (the flow
  itself had routed with 0 violations). Fix: a negated clocked_on is the falling edge; the clock
  gate is the latch open while CLK is low and the AND of its kind (tests/test_flow_power.py). Fixed
  in 5c68c9b.
- **clk_w_o, the receiver's parallel clock, came from the LMS's gated clock tree.** With the cell
  models mended, the gate-level bench on that run's netlist stopped at once: clk_w_o did not start
  within 64 ckw periods. flow/balance_clk_out.tcl moves clk_w_o's port buffer onto the nearest leaf
  net of clk_w's register tree, and with the clock gates the nearest was clknet_leaf_4_u_lms.clk_g,
  behind the LMS's gate (off until training enables the LMS): a real fault of the routed logic that
  the RTL bench cannot see (its clk_w_o is the RTL's). Fix: the hook leaves out every leaf net whose
  chain of one-input drivers meets an ICG cell and prints how many it left out. Fixed in 5c68c9b.

## CI on any host of this kind, and its cost

- **The venv rebuilt on every `make`, and `touch` reached the system Python.** The target was
  `.venv/bin/python`, a link: make read the age of the system's interpreter and `touch` followed the
  link. Fix: a stamp file `.venv/.installed`. Fixed in 69a64bf.
- **CI took 46 minutes, the trim fault 10 to 12 of them.** The blocks bench ran the fit's decks one
  after another and built the logic's Verilator bench only after the fit (43 s at -O2), and the
  fit's search again over +-255.5 mV, to which the planted trim fault sends nearly every comparator
  point, put those 126 comparator instances in one deck. Fix: after fit_ac, fit_dc and fit_pulse run
  beside fit_th and the comparator decks; the 14 comparators in a deck a bank (the two groups share
  only ideal sources), the searches again in decks of three groups of seven, at most four ngspice
  runs at once; the Verilator bench and the model's library are built while the fit runs, the bench
  at -O0 (15 s; the 41 checks then run in 3 s instead of 1 s). Each run's CPU seconds are its own
  child's (wait4): runs side by side would mix the process-wide children's times. The blocks bench
  at tt printed the same 68 figures as before but the CPU seconds and 2.4052 for 2.40521 mV
  (fit_offset_trimmed_best_mv), in 92 s wall instead of 220 s; the trim fault's blocks bench at tt
  took 3 min 41 s (both runs beside other runs on one host). CI on a clean clone: 24 min 20 s (run
  of 2893e63; the lanes' transients 797 to 818 CPU s, the faults 330 s) and 23 min 32 s (run of
  5cd1199; 646 to 767 CPU s, the faults 395 s), against 46 minutes in the run of 06c1c4f, whose
  lanes, on the machine of that run, took 1073 to 1132 CPU s. Fixed in 2893e63.
- **The lane's CPU a bit is the machine's too.** The same tt lane deck (commit 6594790's tree) took
  3.27 CPU s a simulated bit alone on the machine of the earlier CI runs (`make lane` after the CI
  run of 06c1c4f) and 2.63 on a later one (`signoff sim signoff/rafter.toml lane --corner tt --at
  wire_th=1` on 6594790's tree, with three to seven other runs beside it); no change to the lane or
  its settings made the difference. The aim of 3 is met on that later host, not by a lower cost of
  the lane itself; the CI runs of one tree there printed 2.16 and 2.51 at tt (5cd1199, 7b31394). No
  change made (recorded in 7b31394).
- **CI's CPU minutes are the load's too.** The clean-clone CI runs of 15aedce, one under `taskset
  -c 2-7` beside one under `taskset -c 0,1` on the same eight-core host, took 225.7 and 229.2 CPU
  minutes; that of 455065c alone on all eight cores took 157.5, with the same circuits and
  benches but for the logic's (the lane transients 1.47 to 1.61 CPU s a bit against 2.05 to 2.73,
  the mismatch bench 8.3 to 8.5 CPU minutes a corner against 13.5 to 13.9, the flow 44.8 against
  52.1). Cause: the host's load (two CI runs at once against one), not traced further (the
  caches and memory the runs share are the likely part). No change made: ci_cost in signoff/pending gives each figure with its
  run and load (recorded in ea372e9).

### The fit's comparator searches, the lane's bits, the tests

Runs of bench/fit_decks.py's comparators() alone, at tt and ss on the code of 945526b
(tt from the blocks bench's own header at tt; ss the same header with the ss corner's values),
one ngspice run at a time, on a machine at a load of 13 to 16 of 8 cores (a deck's CPU moved by
up to 25 % with it; the time points are the firmer count). In the blocks bench at tt the fit
took 188.4 CPU s, of which fit_comp_a and fit_comp_b 71.1 and 72.0 s (6853 time points each,
66 cycles), and at ss 4 points went to the searches at static codes (fit_comp2 6.2 s, fit_comp3
13.0 s).

- **A bisection at the later codes (measured, not taken).** SAR_NEXT (0, 4, 2, 1, 0.5, 0) instead of
  (0, 3, 2, 1, 0.5, 0.5, 0): one cycle less a code (58 cycles, 6013 time points a deck, 12 % fewer),
  the same 0.5 mV bracket and a reach of 7.5 mV. It left 35 of the 126 points at tt and 27 at ss
  unbracketed, and their searches again at static codes cost more than the cycles saved (175.5 and
  179.6 CPU s of comparator decks against 134 to 149 and 177.4). Cause: a code's second cycle
  decides while its trim DACs still settle (about 24 % of the change left at tt), and that decision
  leads the first step; the shipped steps (3, then 2 + 1 + 0.5 + 0.5 = 4) can climb back past a
  wrong one, a plain bisection cannot (e.g. ca1 at code 8, tt: sent down from 61 mV, it ended at
  54.8 mV below its 55.05 mV point, 0 at every later decision). The shipped steps stay. Recorded in
  d759cfd.
- **The lane's solver options on the comparator decks (measured, not taken).** `.option klu
  minbreak=1e-16` gave the same 6853 time points and switching points equal to 7 nV, at the same CPU
  within the load's noise (61.7 / 72.7 s against 71.1 / 72.0 s). Recorded in d759cfd.
- **A 4 ps largest step (measured, not taken)** moved switching points by up to 17 mV at tt and left
  20 points unbracketed, as the 3 ps run of the mismatch bench's note above found. Recorded in
  d759cfd.
- **A start table of the comparators of 945526b (measured, not taken).** SP_START_MV is the mean
  switching point of the seed-1 comparators when the deck was built; their mean at tt is 111.9 79.8
  49.1 24.1 4.9 -13.8 -37.7 -66.8 -89.3 mV (fit_comp at tt), 6 mV above the table at code 0 and 4.5
  mV below it at code 31, and at ss the later codes' starts were up to 8.2 mV off. With that mean as
  the table, ss needed no search again (0 of 126 points, 121.7 CPU s of decks against 177.4 with 4
  again), tt none as before; the points moved by at most 0.54 mV (ss) and 0.50 mV (tt), all within
  the 1 mV the fit allows but 2 of 126 at ss just outside the two runs' joint brackets (by 0.03 mV:
  the search's path moves the DACs' kick-back history). Not taken then: the trim of sa_comp was
  being changed (its reach, 3524656), which moves every switching point but code 16's, so the table
  is to be measured again from the new comparators (and the fitted trims may move by a code where a
  point moves 0.5 mV). Recorded in d759cfd.
- **The trim fault's fit (measured; mended later).** With tests/faults/trim_pair_gate.patch's line
  in the tt cells (comparators() at tt as above), every one of the 126 points ran out of its
  search's range and was searched again (14 near, the rest over +-255.5 mV from 0 in six decks of 21
  comparators): 401.9 CPU s of comparator decks against 143.1 healthy, at each of the fault's three
  corners (about 13 CPU minutes of a CI run beyond a healthy fit). The wide search is what finds a
  comparator that its trim cannot move; not changed here. Fixed in 9bef826 (below).
- **The lane's bits (not cut).** The checker counted 256 to 272 bits in the CI run of 80fc980 (at
  least 254 required); it counts whole 16-bit words from its lock, so a shorter run that costs the
  corner at 256 a word leaves it at 240. Whether SPARE_BITS or SETTLE_BITS could lose a few bits
  without that depends on each corner's latency and lock word, which only a lane run at each of the
  four settings shows (about 17 CPU minutes each); not run here. Recorded in 0735cae.
- **Tests.** test_tspc_characterise ran 40 transients of 700 ps where it reads to e + T/2 (about 272
  ps at tt): they stop 20 ps after it (the same waveform points up to there), 101.5 instead of 204.9
  CPU s with the same printed setup, hold and clock-to-q. Five test files built the same model
  library (about 15 CPU s a build), and test_timing_margin and test_ber ran the same sweeps and
  GetWave checks in several tests: one build a session and the shared results kept, 339.0 instead of
  528.8 CPU s for the five files, the same 132 tests passing. Fixed in 91bb74b and e37e945.

### The blocks part twice a corner, the fit under a dead trim

- **The lane bench does the blocks bench's whole part again.** signoff runs `blocks` and `lane` at
  the same corner side by side, and the lane first runs everything the blocks bench runs (the fit,
  the model and Verilator builds, the training, the timing sweeps, the error rate and GetWave
  checks, the short-channel front end): about 5.6 CPU minutes at tt, about 17 CPU minutes of a CI
  run. Tried: a cache of the part under build/ keyed by the SHA-256 of its inputs, behind a lock
  (the first bench computed and stored, the other waited and printed the stored lines; measured with
  a blocks bench at tt beside a lane at tt at design time: the same 144 figure lines, 0.6 CPU s of
  the lane's own against about 5.6 CPU minutes). Not kept: the project's rules say that benches
  share no results, no cache and no file that one bench writes and another reads; each run works in
  its own $SIGNOFF_DIR. Removed before it landed (ca5cee6); the cost open: signoff/pending ci_cost.
- **The fit under a dead trim searched every point again over +-255.5 mV.** With
  tests/faults/trim_pair_gate.patch the trim moves each switching point by 1 to 14.5 mV over its
  whole range (a working one: about 190 mV), so the main search, which follows the start table, ran
  out of its range with one kind of decision at most codes, and all 126 points went to the static
  searches over +-255.5 mV (401.9 CPU s of comparator decks at tt against 143.1 healthy, above).
  First try (measured, not kept): the end codes of each such comparator over +-255.5 mV first, then
  the others once at static codes about the ends' mean: with a 6 mV span for a dead trim only 9 of
  14 were found dead (the others' ends were 7.5 to 14.5 mV apart) and the rest went on to the wide
  search (fit_comp 152.7 + 210.4 s of searches again); with 32 mV all 14 were, but 98 points at
  static codes (two kick-back cycles each) still cost 182.7 s beside 64.7 s of ends: 396.4 s in all,
  no gain. Fix: a comparator out of reach at both end codes (which no working trim is) is searched
  again in one deck a bank through every code, code 0 over +-255.5 mV and each later code from the
  point before it, as the main deck does (fit_compd_0, fit_compd_1); what that misses goes on to the
  static searches; a trim whose ends are less than 32 mV apart is printed DEAD TRIM. Measured (the
  blocks bench at tt on a patched copy of 9bef826): comparator decks 137.7 + 143.2 = 280.9 CPU s
  (fit_cpu_s 327.3; 451.3 with the static searches of the first try), all 14 comparators found dead,
  every point bracketed, trim_unreachable 12 (11 in the first try's runs: the points moved by up to
  1.25 mV with the search's path), trained 0 and train_clocks 400000: the training row still misses.
  A healthy fit takes none of this (no comparator out of reach at both ends): its decks were
  byte-for-byte those of the blocks bench at tt before it, and its 34 model parameters equal to
  1e-6. Fixed in 9bef826 (landed in 13fd6f2).
- **After a failed training the blocks part ran its timing sweeps, error rate and GetWave checks**
  on the trims and taps that the logic held in FAIL (about 50 CPU s at tt: timing 22.5 + 1.3, ber
  9.1 + 16.7 in a healthy run), figures with no meaning. They are skipped with a line that says so;
  the bench exits as before, and the training row is judged (under the fault the row ber_estimate
  then has no figure). Fixed in 0172ee3 (landed in 13fd6f2).

### The short benches of the flow and the trim

- **The short flow bench's first session missed setup by 122.6 ps.** flow/flow.py syn timed
  2_floorplan.odb at the slow library corner as the floorplan left it (at design time): worst setup
  -122.6 ps, 89 endpoints, all on the recovery paths from u_rst_fast.sync_q[1] into the falling-edge
  reset stages (u_rst_fall, u_deser.pair_q). Cause: the floorplan repairs setup by sizing only; the
  inverter after the synchroniser (an INVx2) still drove the whole reset net (252 ps at SS), which
  the flow buffers and sizes in its place stage (repair_design, 3_4). Fix: the session
  (flow/sta_floorplan.tcl) runs the flow's repair_design itself, with no wires and nothing written,
  before it times: 2 cells resized, no buffer, and the worst path is the RTL's own (-8.44 ps, 41
  endpoints: the flow_syn bench on 9e418ec). Fixed in b91f2c2.
- **The trim bench's end searches.** The mismatch bench's pass B starts each end from the fit's own
  mean curve at the corner and searches +-15 mV; the trim bench runs no fit, so it starts from
  fit_decks.SP_START_MV's change from code 16 (+101.1 / -89.6 mV, the table of tt) and searches +-31
  mV, since the mean reach lies 78.6 to 110.2 mV from code 16 over the corners (CI run of 15e1467);
  a point it misses is searched again over +-255.5 mV. At tt (the trim bench on b91f2c2) no point
  needed that; under the trim fault (the same on a patched copy) all 28 ends did. Fixed in b91f2c2.

### The lane's part, the trim fault, the router, the IBIS fit on another host

- **The IBIS generator's [C Comp Model] fit turned on the host's last digits.** From the same
  ngspice data the fit at tt was 0.36 % in band on one host and 16.93 % on an AMD EPYC host with
  OpenBLAS's Haswell kernels (k12 0.001 against 0.900), and the generator wrote that file with a
  note and exit 0, so three tests of tests/test_ibis.py failed on a clean clone. Cause: one
  differential-evolution start of 200 generations then SLSQP; the in-band minimax is multimodal
  (single starts ended at 0.16, 0.72, 14.7 or 16.7 % in band, or at no feasible network, with other
  seeds or with the data moved in its tenth digit). Fix (c982f27): 16 fixed starts of 20 generations
  each, the least stage-(1) in-band worst kept, stage (2) from every distinct start within CCM_SLACK
  of it; the generator exits 1 and writes nothing when a corner misses the 10 % limit. On the base
  run's data, the data moved by a seeded relative 1e-12 to 1e-9 (nine variants) and with OpenBLAS's
  Sandybridge and Zen kernels, every variant gave the same three networks to 4 digits
  (`ibis/generate.py --jobs 2 --reuse` on c982f27); tests/test_ibis.py refits the fresh data moved
  by 1e-9 at each corner. The in-band-first rule gave a new ss network, 0.52 % in band against 0.79
  %, and 35.77 % from 6 to 20 GHz against 14.09 % (the classic C_comp's there 47.70 %); the rule was
  kept. The fit costs about 23 CPU s for the three corners against 7.7. Fixed in c982f27.
- **The lane bench ran the blocks bench's every check again.** Its blocks part took the AC, buffer,
  th and comparator margin decks, the channel check, the short-channel and phase-eye decks and the
  error rate with its GetWave checks, none of which a lane row reads: 111.7 CPU s a setting
  (`signoff sim signoff/rafter.toml blocks --corner tt` on 5f10f14, its profile lines). Fix
  (b207fff): the lane runs its TSPC decks, the fit, the builds, the training and the timing part,
  and at wire_th other than 1 the th margin deck (7da1162). At tt the lane's deck, pre-run, trims,
  taps, codes and decisions were byte for byte those of 50970d3, and its 180 other printed figures
  equal to the digit (`signoff sim signoff/rafter.toml lane --corner tt --at wire_th=1` on 50970d3
  and b207fff). The lane's cost is its 328-bit transient: 985 of 1420 CPU s in that run (2.99 CPU s
  a bit on a machine at a load of 10 to 13), then the fit's decks 317 (fit_cnoise 104, fit_comp_a
  and fit_comp_b 112). Fixed in b207fff.
- **The lane's bits before its compared window (measured, not cut).** The checker counts sent bits
  38 to 309 of 328 at tt; bits 0 to 37 cost about 114 CPU s of the transient, and the 18 after the
  window about 55. A shorter run changes the stimulus's breakpoints and the time-step control, so
  its codes at the compared bits would not be the same run's; the counts stay. Recorded in 98a76a9.
- **The mismatch bench's seed-1 fit (measured, kept whole).** Its calibration reads more of the
  model than the comparators: in calibration the held value is th_gain times the buffer's DC curve
  times the sum of its impulse response, each decision drawn against noise_hold and noise_comp; the
  words before the calibration run through the whole data path and draw from the same noise
  generator, so a model with another data path leaves the generator elsewhere when calibration
  starts (with the channel's pulse scaled by 0.98, seeds 2 to 8 at tt gave 7 of 98 trims one code
  off; the same models again the same trims: tb/logic_bench.py train on the models of `signoff sim
  signoff/rafter.toml mismatch --corner tt` at 50970d3). So the fit is simulate()'s less fit_fnoise
  (0.11 CPU s), and every printed figure, offsets.txt and the nine model files are those of 50970d3
  (43f892e, the same command). Its cost at tt: 1032 CPU s on a loaded machine, the seed-1 fit's
  decks 380, passes A, B's ends and B's trims 166, 261 and 119, the fine pass 31, the logic's build
  49. Recorded in 98a76a9.
- **The trim fault searched every end over +-255.5 mV.** Under tests/faults/trim_pair_gate.patch all
  28 ends missed the trim bench's first search and went to the wide one (143.5 CPU s at tt against
  79.6 clean). Fix (43f892e): a comparator whose two ends both miss is searched again from its own
  code-16 point with the first search's 8-cycle steps (trB_dead), and only what that misses goes
  wide: 101.6 CPU s under the fault, trim_reach_mv -21.52 (was -21.44, within the +-1 mV brackets),
  dead_trims 14; the clean bench's figures and reach.txt unchanged (131.784 mV, 79.7 CPU s; `signoff
  sim signoff/rafter.toml trim --corner tt` on 50970d3 and 43f892e, on clean and patched copies).
  Fixed in 43f892e.
- **fit_cnoise at fewer cycles (measured, not taken).** The comparators' noise deck decides 80
  cycles of bank a's seven on a grid of 20 levels over +-3 expected sigma. Calls of
  fit_decks.comparator_noise() at tt on 20d268a's decks (seed 21, one core; the inputs of the lane
  run of 50970d3 at tt): as committed noise_comp 3.450 mV (2.835 to 4.065), 12586 time points, 72 to
  79 CPU s; 40 cycles at +-1 and +-2 expected sigma (10 each) left one comparator's interval open at
  its lower end (noise_comp's interval undefined); 40 cycles on a grid of 40 over +-2, 3.763 (2.722
  to 4.803), an interval 1.5 times as wide; 64 cycles on a grid of 32 over +-2, 3.796 (3.097 to
  4.494), the same width for 80 % of the points. A probit's information on sigma peaks near +-1.5
  sigma, but with a few levels near the edge a comparator's decisions often separate completely and
  the fit has no closed interval; a Python simulation of the same fit (40 banks of seven) agreed
  with the decks to 0.01 to 0.03 of the width. No design gives the same interval at half the cost; a
  new deck would also move the model's noise_comp and with it the trims and taps that the lanes run
  with. Recorded in 98a76a9.
- **The router's pin access ran on clusters of abutting cells.** With no cell padding the detailed
  router's pin access (run twice: in the global route stage and again in the detailed route) took
  319 and 347 CPU s and its later iterations started from more violations (`flow.py run --cores 2`
  on 50970d3: the detailed route 3165 CPU s, 2403, 242, 130, 4, 0 violations after its iterations;
  the whole flow 4475 CPU s). Fix (f997a50): two sites of padding in global placement and one in
  detailed placement: pin access 42 and 43 CPU s, the detailed route 2219 (2343, 244, 84, 0), the
  stages 2838 against 4113, every flow row met (setup 33.7 against 36.4 ps, hold 10.8 against 14.6
  ps, 0 violations; the logic's power about 2 % higher, 11736 cells against 11646). Measured and
  left (a307b92, the same command): a denser die (CORE_UTILIZATION 60, PLACE_DENSITY 0.78) routed
  the same cells at the same cost (3173 CPU s, the 0th iteration 985 from 2916 violations), and 65 /
  0.85 with MAX_ROUTING_LAYER M5 gave 3197 violations after a 0th iteration of 1004 CPU s; the
  router's iterations cost what its cells do, about a fifth of them the asynchronously reset flops'
  tie cells and inverters (signoff/pending flow_async_flop_overhead). Fixed in f997a50.
