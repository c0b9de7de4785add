# RAFTER sweeps outside CI

Runs of the project's benches beyond what the sign-off runs, each with the run that made it.
They judge nothing; the sign-off's figures are the datasheet's.

## Mismatch bench at more seeds (`make mismatch-seeds`)

`make mismatch-seeds SEEDS="9 10 11 12 13 14 15 16" CORNER=tt` runs the mismatch bench
(bench/mismatch_bench.py) through `signoff sim signoff/rafter.toml mismatch --corner tt` (the
bench's corner context: signoff's header, netlist and run folder
build/signoff/rafter.sim.mismatch/spec/mismatch/tt) with the seed list in
RAFTER_MISMATCH_SEEDS. The model is still fitted at seed 1 (the lane's model, whose comparator
parameters each seed's switching points replace); every seed of the list goes through the
coarse pass, its own model, the logic's calibration on that model (the RTL in Verilator) and
the fine pass at its trims. The CI's eight seeds are 1 to 8.

### Seeds 9 to 16 at tt: failed (two runs)

- A run of e6ee74f at tt (`make mismatch-seeds SEEDS="9 10 11 12 13 14 15 16" CORNER=tt`;
  12 minutes wall, two ngspice runs at a time): the fit at seed 1 and the coarse pass's main decks of seeds 9 to 16
  (mm9_a ... mm16_b) ran; the bench then ended with `error: [Errno 10] No child processes`
  and printed no figure (signoff: offset_trimmed, offset_untrimmed and mismatch_samples not
  measured).
- A run of 9960681 at tt with the traceback print of 1b7831b (the same command): the
  same, with the traceback: `bench/ngrun.py` run(), the early stop on "timestep too small",
  `proc.kill()` then `_reap(proc, block=True)`, `os.wait4` raising ChildProcessError.

What failed: ngspice's operating point of deck mm16_a (bank a of seed 16; the fit's decks
carry `.option gminsteps=0`, OP_FAST) did not converge: "singular matrix: check node
acc_ca5_s16" (comparator a5 of seed 16), source stepping failed, "Transient op failed,
timestep too small", and ngspice ended by itself. For such a deck the fit's runner
(bench/fit_decks.py Runner.run) runs the deck once more without OP_FAST when the run raises
BenchError. It never got there: ngrun's early stop called `proc.kill()`, which in Python 3.9
and later polls the child first and, the child having ended, reaps it (Popen.send_signal);
the `os.wait4` after it then finds no child, and the ChildProcessError (an OSError, not a
BenchError) ended the bench. The race needs a child that ends by itself between two polls of
the log after printing "timestep too small"; no deck of the CI runs printed it (the CI run of
eaf4729's mismatch, blocks and lane decks: none), so the early stop's path had not run in CI.

The fix belongs in bench/ngrun.py: in the early
stop, signal the child with `os.kill(proc.pid, signal.SIGKILL)` (its pid cannot be reused
before `wait4` reaps it) instead of `proc.kill()`, or take the status that `proc.poll()` left
when wait4 finds no child (that child's CPU then unknown, and said so). With it, mm16_a would
go to the runner's second try without OP_FAST. The first of these was made (in 3b123fe), and
seed 16 ran (the last section).

### Seeds 9 to 15 at tt

A run of the code of 1b7831b at tt (`make mismatch-seeds SEEDS="9 10 11 12 13 14 15"
CORNER=tt`: 545 s wall, 17.0 CPU minutes of the bench
and all its children, of which ngspice 963 s: the fit at seed 1 197 s, the coarse pass of
seeds 9 to 15 653 s, the fine pass 113 s; 29 ngspice runs, at most two at once). Seed 16 was
left out after the two failed runs above; it ran after the fix (the next section).
This run does not stand for the specification's row of 112 comparators; signoff judged its
mismatch_samples row missed (98 comparators, at least 112) and `make` ended non-zero, as it
should for a list of fewer than eight seeds.

| seeds | comparators | before trim: worst / sigma / mean (mV) | after trim: worst / sigma / mean (mV) | trim step (mV, mean) | worst residual (trim steps) | beyond half a step | calibration failures |
|---|---|---|---|---|---|---|---|
| 9 to 15 (this run) | 98 | 63.75 / 20.86 / +1.21 | 3.74 / 1.57 / +0.01 | 5.33 | 0.81 | 4 | 0 |
| 1 to 8 (the CI run of eaf4729, tt) | 112 | 63.43 / 20.95 / -1.04 | 3.69 / 1.61 / +0.01 | 5.35 | 0.72 | 2 | 0 |
| 1 to 15, both together | 210 | 63.75 / 20.89 / +0.01 | 3.74 / 1.59 / +0.01 | 5.34 | 0.81 | 6 | 0 |

The worst per seed, before / after trim (mV): seed 9 63.75 / 3.74, 10 26.92 / 1.93,
11 32.57 / 3.19, 12 37.59 / 2.43, 13 53.39 / 2.51, 14 28.43 / 2.28, 15 41.56 / 2.38. The worst
before trim is seed 9, bank b, comparator 5 (-63.75 mV); after trim seed 9, bank a,
comparator 3 at trim 10 (-3.74 mV). Before trim from the coarse pass (code 16) bracketed to
+-0.39 mV at worst; after trim from the fine pass bracketed to +-0.20 mV, none widened
(fine_pass_wide 0); coarse-pass points searched again at static codes: 10 / 3 / 0 / 9 / 5 /
2 / 3 of 98 at seeds 9 to 15. Every seed's training ended trained. The trim's reach: the
bench prints no range (the blocks bench's fit_trim_range_min_mv is seed 1's, 192.7 mV at tt in
the CI run of eaf4729); the logic's trims of these 98 lie between codes 6 and 24 of 0 to 31,
none at an end. The combined row is this document's arithmetic over the two runs'
offsets.txt (every comparator), not a bench's figure; its sigma after trim, 1.59 mV, is close
to a trim step over the square root of 12 (5.34 / 3.46 = 1.54 mV), the spread of a trim that
lands within half a step of zero.

### Seed 16 at tt, after the fix of bench/ngrun.py

Run of 8687b43 at tt (`RAFTER_MISMATCH_SEEDS="16" signoff sim signoff/rafter.toml mismatch
--corner tt`, the recipe of `make mismatch-seeds SEEDS=16 CORNER=tt`; 360 s wall, 7.4 CPU
minutes, ngspice 378 s), with bench/ngrun.py's early stop signalling the child by its pid
(tests/test_ngrun.py holds it): the seed that stopped the two runs above ran to its end.
signoff judged mismatch_samples missed (14 comparators of one seed, at least 112), as for any
list shorter than eight seeds.

| seeds | comparators | before trim: worst / sigma / mean (mV) | after trim: worst / sigma / mean (mV) | trim step (mV, mean) | worst residual (trim steps) | beyond half a step | calibration failures |
|---|---|---|---|---|---|---|---|
| 16 (this run) | 14 | 32.97 / 15.28 / -1.55 | 1.88 / 1.18 / -0.17 | 5.10 | 0.43 | 0 | 0 |

With the seven seeds of the run before it, seeds 9 to 16 hold 112 comparators: the worst
before trim 63.75 mV (seed 9) and after trim 3.74 mV (seed 9), as in the table above; seed 16
adds none beyond them.
