# ref_ladder: design notes

The netlist `spice/ref_ladder.sp` gives the ladder as it is, with its figures from the CI run
of 15aedce. This note keeps the anchor's earlier place and the figures measured while it was
chosen. "Design-time measurement" means a run made while the change was being made whose
folder is not kept; the commit named is the one that recorded the figure (found with
`git log -S`).

## r4 at vdd/2 (f2f5dfd), moved to 0.48 vdd in 431d37d

With rx_buf's output common mode at vdd/2, r4 at vdd/2 put the comparators' reference pair
above the held common mode at the decision (the comparators' tails pull the hold nodes down
while they integrate). The blocks bench's ref_weight_36 / _72 / _108 (design-time blocks runs,
recorded with 431d37d):

| r4 | tt | ss | ff |
|---|---|---|---|
| vdd/2 | 1.056 / 1.048 / 1.109 | 1.029 / 1.021 / 1.080 | 1.069 / 1.055 / 1.108 |
| 0.48 vdd | 0.986 / 0.976 / 1.028 | 0.961 / 0.951 / 1.008 | 1.004 / 0.991 / 1.038 |

The CI run of 15aedce reads 1.015 / 0.984 / 0.998, 1.005 / 0.958 / 0.979 and 1.014 / 1.004 /
1.010 at 0.48 vdd (on the circuits and mismatch draws of 15aedce; the netlist gives them).

## Design values (f2f5dfd, 431d37d)

r4 = 0.48 vdd is 0.336 V at tt; the LSB follows rscale, 15 to 21 mV a step over the corners;
the top threshold (+108 mV) sat inside the buffer's +-133 mV swing; r4 moved by less than
4 mV between the modes (design-time operating points, recorded with f2f5dfd and 431d37d).
