# sa_comp: design notes

The netlist `spice/sa_comp.sp` gives the comparator as it is: its ports, topology, each size
with its reason and its figures at tt / ss / ff from the CI run of 15aedce. This note keeps
what was tried on the way there, with its figure, where that figure came from and why it was
left. "Design-time measurement" means a run made while the change was being made whose
folder is not kept; the commit named is the one that recorded the figure (found with
`git log -S`). A figure of a kept run names the commit and the command.

## The trim pair and its DAC

### Before the parallel pair

One 1-fin lvt device a side, vtp = vdd code / 32 from rail to rail, end resistors with a
100 kohm source resistance. The CI run of 2d4ed72 (mismatch bench): reach +124.6 / -114.1 mV
on average, least 96.9 mV = 4.46 sigma at tt; 4.39 / 4.50 sigma at ss / ff; trimmed offsets
at most 4.58 mV; a trim step of 6.4 to 6.9 mV a code. Left because the least reach was short
of 5 sigma of the untrimmed offset (22.1 / 21.7 / 21.9 mV at ss / tt / ff in that run).

Earlier still, at a 0.39 V input common mode (design-time measurements, recorded with
3524656): 3-fin inputs reached 4.6 sigma at ss; a 2-fin lvt pair against 5-fin inputs
reached 5.7 sigma at ss but left a seed-2 comparator beyond the searches' +-255 mV at tt, an
88 mV nominal 8-code span and more kick-back; a 1-fin slvt pair gave a flatter curve with a
coarser middle (8.3 mV a code).

### Sizes tried for the parallel pair

Seed 1's fourteen comparators at static codes (bench/fit_decks.py static_searches over
+-255.5 mV, as the mismatch bench searches), at fit_th's held common mode 0.3312 V at ss.
Design-time measurements, recorded with 3524656. Columns: mean reach up / down (mV), least
at the nearer end (mV), mean 8-code span from code 16 to codes 8 and 24 (mV). The rows with
two devices a side are on the 43-device mismatch draws, the others on the 41-device ones.

| Trim devices and DAC | Up / down | Least | Span 8 / 24 |
|---|---|---|---|
| one 1-fin lvt a side, rail to rail (the sizes before) | 125.1 / 109.3 | 98.5 | 52.6 / 51.1 |
| the same, end resistor split (vtp = vdd (code + 1/2) / 32) | 123.0 / 111.0 | 100.0 | 51.5 / 51.8 |
| 2-fin rvt, split | 186.9 / 170.8 | 146.0 | 53.1 / 58.5 |
| 2-fin sram, split | 106.2 / 99.2 | 83.0 | 17.1 / 21.6 |
| 1-fin rvt, split | 86.8 / 80.5 | 70.5 | 27.0 / 29.6 |
| 1-fin rvt + 1-fin sram a side, split | 142.1 / 138.1 | 126.0 | 34.5 / 41.3 |
| 1-fin lvt + 1-fin sram a side, split | 182.1 / 173.0 | 156.0 | 59.5 / 63.5 |
| 2-fin lvt, narrowed to 0.2 .. 0.8 vdd | 131.0 / 119.0 | 104.0 | 57.0 / 56.8 |
| 2-fin lvt, narrowed to 0.17 .. 0.83 vdd | 149.6 / 135.5 | 118.5 | 63.5 / 63.2 |
| 2-fin lvt, narrowed to 0.15 .. 0.85 vdd | 162.8 / 147.1 | 128.5 | 67.9 / 67.8 |
| 1-fin lvt + 1-fin rvt a side, narrowed to 0.15 .. 0.85 | 127.0 / 120.7 | 111.5 | 48.6 / 50.8 |
| 1-fin lvt + 1-fin rvt a side, narrowed to 0.1 .. 0.9 | 156.9 / 149.0 | 136.5 | 57.7 / 60.7 |
| 1-fin lvt + 1-fin rvt a side, split DAC 0.131 .. 0.869 (e58fb50) | 145.2 / 138.0 | 126.5 | 54.1 / 56.7 |
| 1-fin lvt + 1-fin rvt a side, 0.110 .. 0.866 (taken) | 155.8 / 139.1 | 127.6 | (trim bench) |

Why left: the rvt and sram pairs alone and the pairs with sram bend the curve most: their
steps at the outer codes reach 15 to 21 mV a code (half a step of residual for a comparator
that trims there). The 2-fin lvt pair is nearly linear, so its middle is nearly as coarse as
its ends (at 0.15 .. 0.85 vdd, for a reach like the taken pair's, 8.5 mV a code near code 16
against the taken pair's 6.3 at tt).

At tt (design-time measurements, recorded with 3524656): the taken DAC gave 162.6 / 145.3 mV,
least 132.0, span 59.0 / 58.7 mV and 6.3 mV a code from code 12 to 20 (the nine codes of the
fit, whose search starts bench/fit_decks.SP_START_MV are that run's mean curve); the split
one 151.9 / 144.0, 130.5, 55.5 / 58.5 and 6.2.

### The split DAC (e58fb50), not kept

vtp = vdd (code + 5.5) / 42: 0.131 .. 0.869 vdd, symmetric, with vtp = vtn at code 15.5. The
mismatch bench (bench/mismatch_bench.py) measured it on the circuit of e58fb50 at each corner
(on average up / down, and the least of the 112 at the nearer end):

| Corner | Up / down (mV) | Least (mV) | Sigma of the bench's sample | Of the earlier sigma | Of 21.0 mV |
|---|---|---|---|---|---|
| tt | +150.0 / -146.1 | 122.8 | 7.20 of 17.04 mV | 5.66 of 21.7 | 5.85 |
| ss | +143.8 / -139.8 | 116.6 | 6.77 of 17.22 mV | 5.28 of 22.1 | 5.55 |
| ff | +154.2 / -149.7 | 123.5 | 7.24 of 17.07 mV | 5.64 of 21.9 | 5.88 |

The least was every time seed 4's cb6 at its down end. The trim bench (seed 1's fourteen)
read 130.48 / 126.49 / 135.51 mV (99.1 before the pair at tt and ss). The logic's trims left
at most 4.15 / 4.25 / 4.20 mV (the limit is 10 mV), a mean step at the trims of 6.35 / 6.30
/ 6.69 mV a code, 6 / 7 / 8 comparators beyond half a step, no calibration failure and no
point searched again over +-255.5 mV. The fractions beyond the trim (trim_beyond_*, each
comparator's own reach, Gaussian offsets) were 4.6e-15 / 8.5e-14 / 2.4e-15 of comparators and
6.5e-14 / 1.2e-12 / 3.3e-14 of lanes at the bench's sigma; with the earlier 21.7 / 22.1 /
21.9 mV (beyond_trim() on the same reaches by hand, not printed by the bench) 2.5e-10 /
2.1e-9 / 1.6e-10 of comparators and 3.5e-9 / 2.9e-8 / 2.2e-9 of lanes.

Why left: its half code put 3 to 4 mV of correction at code 16 (the nominal comparator at
-3.9 mV there, against tests/test_sampler.py's 4 mV), and bench/comp_margin.py's comp_regen
deck (four comparators at code 16 with +-1 and +-0.25 mV inputs) saw every input on one side
of the switching point (regen_tau_meta_ps -0.40 ps against regen_tau_ps 2.38;
tests/test_comp_margin.py failed). It evened the reach by only about 2 mV a side at ss
(design-time measurement, recorded with 3524656).

### The taken DAC (3524656)

vtp = vdd (code + 4.5) / 41, code 16 at vdd/2, code 31's vtp where the split DAC had its ends
(0.866 against 0.869 vdd), code 0's vtn one code further (0.890 vdd). On its circuit the
mismatch bench at ss (bench/mismatch_bench.py; recorded with d7cffb1) read +154.1 / -140.9 mV, least 117.6 mV = 6.86 sigma of 17.13 mV (5.32 of
22.1), trimmed offsets at most 3.87 mV, the mean at code 16 -0.48 mV against -3.42 on the
split DAC, no calibration failure; the trim bench at ss 127.55 mV, up / down mean 155.8 /
139.1 mV (145.0 / 138.0 on the split DAC). The CI run of 15aedce repeats the ss least reach
to the printed digit (117.56 mV, 6.86 sigma of 17.13 mV); the netlist gives its figures at
every corner.

### The nominal comparator's trim curve

tests/test_sampler.py's sampler_trim deck (no mismatch, a 4 mV ramp step: +-2 mV), design-time
runs of the test recorded with 3524656: on the taken DAC at tt +160.1 / +56.1 / +0.1 / -59.9 /
-143.9 mV at codes 0 / 8 / 16 / 24 / 31, an 8-code span of 60.0 mV against the test's 70; at
ff +184.1 / +68.1 / +0.1 / -67.9 / -167.9 mV, a span of 68.0 mV, the nearest to the test's 70
(ss not run on it). On the split DAC: code 16 at -3.9 mV at every corner, spans 56.0 / 48.0 /
68.0 mV at tt / ss / ff (the deck's 0.35 V common mode is under ff's held 0.368 V).

### The bench's sample against the population

The two added devices changed bench/mismatch.py's draws of every comparator (43 devices a
comparator, drawn in instance order), so seeds 1 to 8 became a new sample of offsets: its
untrimmed sigma is 17.2 mV at ss against 22.1 mV before. That is the sample's, not the
circuit's: a least-squares fit of the 112 offsets at ss on their draws (the mismatch bench at
e58fb50 at ss; residual 0.65 mV) weighs Nin2/Nin1 +1.03/-0.98, Nrf2/Nrf1 +0.93/-0.95, Nln
+-0.47, Nlp -+0.24, Nrs1/2 +-0.16, Ntr1/2 -+0.14; the same weights give 17.5 mV on the new
draws, 22.4 mV on the old ones and 21.0 mV as the population's sigma (design-time
computation, recorded with 3524656). The netlist gives the reach in both the bench's sigma
and 21.0 mV.

## The latch

- Nlp 3 fins, 2 before (0ba7a2f): the regeneration time constant (bench/comp_margin.py
  regen_tau_ps, design-time runs of its deck) 2.60 / 3.64 / 2.08 ps at tt / ss / ff with 2
  fins, 2.40 / 3.37 / 1.92 with 3, for 0.7 % more energy a cycle (comp_energy_fj 5.51 to
  5.55 fJ at tt) and 1.0 ps more clock-to-q at 5 mV (33.5 against 32.5 ps at ss, deck
  sampler_comp). Taken.
- Nln 6 fins (design-time, recorded with 0ba7a2f): no gain at ss with 5-fin inputs (its own
  load). Not taken.
- 1-fin isolating inverters Nio1..4 (design-time, recorded with 0ba7a2f): 3.0 against 3.5 ps
  at ss with 5-fin inputs, but q 2.8 ps later (they drive the SR latch). Not taken.
- A NAND latch on on/op (f2f5dfd, design-time): a few mV of decision-dependent hysteresis,
  its gate loads depending on the stored state. Replaced by the inverters and push-pull
  drivers.

## Kick-back neutralisation, measured and not taken

Capacitors from each input to the opposite drain (inp to xn, inn to xp) in a deck of th and
one bank in the lane's clocking at tt (inputs of 10 to 60 mV; Nlp 2 fins; design-time,
recorded with 0ba7a2f): the held fraction at the comparator clock rose from 0.847 to 0.891 /
0.92 (0.1 / 0.2 fF a side), but 20 ps after it only from 0.807 to 0.823 / 0.84 (the
decisions' kick-back, which they do not cancel), and the common-mode drop of the held nodes
tripled to quintupled (24 to 75 / 118 mV: each capacitor sees the opposite drain's full
fall), for 0.7 / 1.4 fF more on each side of the hold node (seven comparators), 8 / 16 % of
it.

## The first characterisation (f2f5dfd)

tests/test_sampler.py's decks with ideal 10 ps clock edges and 1.5 fF on q and qb
(design-time runs, Nlp 2 fins): a 2 mV input alternating in sign was decided every cycle at
tt / ss / ff; clock-to-q (ck 50 % to q 50 %) for 2 mV about 26 / 35 / 22 ps; with 3 Nlp fins
about 1 ps more at ss. The blocks bench now prints the decision time at 1 mV
(comp_decide_1mv_ps, in the netlist).
