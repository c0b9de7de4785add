# Design failures

Each failure met while building RAFTER: what failed, its cause, its fix. Newest last within
each part.

## Bench: channel and transmitter
- **`pwl file=` on a voltage source.** ngspice rejected the deck ("parameter value out of range
  or the wrong type"). Cause: ngspice has no file form of PWL for V sources. Fix: the XSPICE
  `filesource`, its file name a string parameter of `tx_driver`.
- **The transmitter replayed its pattern.** The source jumped back to the first point after the
  last one. Cause: `filesource` repeats its file. Fix: `bench/prbs.py` holds the last level to 1 us.
- **Negative capacitance in early ladders.** With 96 to 120 ps of ladder delay the dielectric
  branches needed more capacitance at 6 GHz than the line had. Fix: 20 sections of 7 ps.
- **Ripple of the first skin fit.** One cell a decade on fixed corners gave 5 to 9 % ripple of
  R/sqrt(f) and 0.7 dB too little loss at 3 GHz. Fix: a nonlinear fit of corners and values.
- **Skin cells outside their own bound.** The first committed cells missed +-2 % of the
  sqrt(f) target below 105 MHz and above 25 GHz (3.6 % at 30 GHz); the fit script was not
  kept. Cause: fitted over a band about 5 % low. Fix: `bench/channel_fit.py`, least squares
  then minimax with Re Zs(6 GHz) held; every value of `channel_sec` is what it prints.
- **Channel test measured at t = 0 and on an edge.** `meas when ... fall=1` failed because the
  wave starts at exactly 0, and a level check sampled inside the next edge's ramp. Fix: a
  delayed pulse, and samples at bit centres.

## Bench: lane
- **Singular matrix at a node named `{vdd}`.** In the behavioural stand-ins, `V(vdd)` in a
  B-source inside a subcircuit nested in another became the node `{vdd}`: numparam substituted
  the corner's parameter `vdd` into the expression. Fix: the stand-ins use the parameter
  `{vdd}` itself, not the port's voltage.
- **A word came out b0 a0 b1 a1.** The divider ran on ck0, so ckw loaded both banks just after
  bank a had captured: bank a held the newest sample of each word. Fix: the divider runs on
  ck180, so ckw loads just after bank b has captured and a word is a0 b0 a1 b1 a2 b2 a3 b3.
- **Alignment 127 bits off.** Searching every lag found the PRBS7 pattern one period away.
  Fix: the window of lags is bounded by causality to one period.
- **ngspice warnings taken as failures.** "gmin stepping failed" is printed on the way to an
  operating point that source stepping then finds. Fix: an error, an aborted run, a failed
  operating point or a too-small time step fails the bench, and every transient must reach its
  stop time.
- **The whole lane unpowered.** The first transistor lane's buffer output sat at 0 V and its
  supply current was zero; the behavioural lane had closed anyway, as its stand-ins take their
  levels from the parameter `vdd`, not from the supply pin (its power figure, 7 uW, said so and
  was not read). Cause: on an instance line of more than about 95 nodes (rafter_lane has 108)
  ngspice's numparam takes the node `vdd` for the parameter `vdd` and makes a floating node
  `{vdd}` of it (a 100-node test deck shows it; 95 nodes do not). Fix: the bench's supply net
  is `vsup`, and the lane bench fails if the lane draws under 0.5 mW or its buffer's common
  mode is off.
- **The lane's transient took 11 CPU seconds a bit.** About 1750 BSIM-CMG devices at about
  60 ms a time point (the model's evaluation is three quarters of it), over 1.5 time points a
  picosecond. Causes and fixes: the transmitter's XSPICE filesources made ngspice cut trtol
  from 7 to 1 for the whole deck, as its log says (now plain PWL sources; the gain of this one
  alone was not measured); measured on the first 1.5 ns of the tt lane, the largest step of
  1 ps forced a time point every picosecond where
  nothing moves (now 2 ps: 32 % less transient time, the buffer output at the bit instants
  within 0.2 mV of the 1 ps run, 3 mV on kick-back spikes); each comparator buffered its five
  static trim bits twice (now once, 140 transistors fewer in the lane); 432 bits simulated
  (now 368: 24 settling, 48 training, 256 compared, 40 of latency). A clock made of tanh
  B-sources (no breakpoints) saved as much as the 2 ps step, but with the 2 ps step it stopped
  on a too-small time step, so the ideal PULSE phases stay.
- **No operating point for the lane.** At ff, dynamic and true gmin stepping, source stepping
  and the transient operating point all failed ("trouble with node xlane.ckth_a"); at tt only
  the transient operating point got through. Cause: the TSPC flops' dynamic nodes have no DC
  path but the devices' leakage. First fix, `.option gshunt=1e-12`: ff then converged at once,
  but tt failed every method. Fix: `.option gshunt=1e-9` (1 Gohm from every node to ground,
  0.7 nA at vdd, about a dynamic node's own leakage): tt converges by gmin stepping and ss by
  source stepping (each tested on its lane deck). A 1 ohm split of the track-and-hold's dummy
  switches (drain on source) alone did not help.
- **`make lane` would have copied a plot that no run wrote.** The blocks part of the bench ran
  the channel check without its plot, so `channel/channel_loss.png` did not exist. Fix: the
  bench writes it in each run's channel folder.
- **The venv rebuilt on every `make`, and `touch` reached the system Python.** The target was
  `.venv/bin/python`, a link: make read the age of the system's interpreter and `touch`
  followed the link. Fix: a stamp file `.venv/.installed`.
- **`make lane` failed although the lane closed.** `signoff sim` ends non-zero while a row of a
  part not built yet (model_eye) is not measured, and make stopped before the plots. Fix: the
  target reports that status and fails only if the lane printed no figures or plots.

## Front end: termination, equaliser, buffer, budget
- **Signs of the reference's equations as read from its scan.** The first budget put the zero
  of the feedback path in the left half plane and gave Mπ the wrong sign; its curve did not
  look like the ngspice AC at all. Cause: two signs of the equations as read from the scanned
  reference. Fix: the equations re-derived from the small-signal circuit (Mπ = −Δ/M, the zero
  in the right half plane), written in `model/budget.py` with a note at each correction.
- **The lossless budget 2.8 to 3.9 dB off ngspice.** The reference's equations have ideal
  inductors; the blocks carry the series resistance of Q = 10 at 6 GHz. Fix: each winding of
  the budget is sL + R, so the budget is the same circuit as the netlist (0.04 to 0.06 dB off
  over the corners in the blocks bench).
- **The first eye search locked on the wrong phase.** A coarse search over one UI found a
  local best near the crossing. Fix: every 0.5 ps delay over 40 UI, the eye at each.
- **The buffer's output common mode outside the track-and-hold's window.** A fixed tail
  current into a plain load resistor moved the output common mode with rscale and vdd in
  opposite directions: 0.32 V at ss and 0.48 V at ff, too little gate drive for the slvt
  switches at ss. Fix: a divider load (360 ohm to vdd, 840 ohm to vss) makes the open-circuit
  level a ratio of vdd: 0.399 / 0.365 / 0.435 V at tt / ss / ff.
- **Q above 10 at ff.** With lscale 0.9 and rscale 0.85 a series resistance sized for Q = 10 at
  tt gave Q above 10 at ff. Fix: the series resistance is sized for Q = 10 at ff
  (Rs = (0.90/0.85) 2π 6 GHz L / 10), so Q is below 10 at tt and ss.
- **`ac lin 2` gave no 10 MHz point.** The boost read its low frequency from the wrong point.
  Fix: a decade sweep that holds 10 MHz, 6 GHz and the budget band.
- **Singular first matrix in the blocks decks.** The track-and-hold's dummy switches (drain on
  source) are off while the front end is measured in track, and the first operating-point
  matrix is singular at their internal node; gmin stepping then completes. The front-end
  script took the warning for a failure. Fix: the warning fails a deck (the blocks bench's
  and the block tests') only if neither the gmin nor the source stepping after it completes.

## Samplers and digital
- **The held level read too early.** The track-and-hold's own test read the held value 5 ps
  after the 50 % point of the clock's fall, when the 10 ps edge has just ended and the dummy's
  charge is still settling (7 mV off at tt). Fix: the test reads it 10 ps after, where the
  lane's comparators fire (0.3 and 1.9 mV off for +100 and -100 mV).
