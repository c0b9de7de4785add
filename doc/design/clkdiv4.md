# clkdiv4: design notes

The netlist `spice/clkdiv4.sp` gives the divider as it is, with its figures from the CI run of
15aedce. This note keeps the earlier versions' figures. "Design-time measurement" means a run
made while the change was being made whose folder is not kept; the commit named is the one that
recorded the figure (found with `git log -S`). Figures tt / ss / ff.

## Where ckw rises

- Two 1 10 1 10 delay stages, flops without extra load (3307896): ckw rose 39.9 / 49.6 /
  34.7 ps after bank b's shift update and 40.0 / 28.0 / 46.0 ps before bank a's (deck
  digital_clockplan, test_clockplan_word_order, which asks for 20 ps; recorded with 3307896).
- The sizes of c240556 (1 4 1 10 then 2 4 2 10, cq / cqb): 29.5 / 39.0 / 24.4 ps after bank
  b's and 44.7 / 31.3 / 52.3 ps before bank a's, the word a0 b0 a1 b1 .. a3 b3 at tt, ss and
  ff (the same test; recorded with c240556).

## Hold of the divider's flops

- With tspc_dff's earlier stage 3 (2 and 2+2 fins) and no extra loads: hold slack 5.6 / 6.9 /
  5.2 ps and 9.4 ps at ss with doubled wires on the sharp 4.4 ps (20-80 %, ss) edge of ck
  (bench/tspc_margin.py at 945526b).
- The 1-fin stage 3 with cq = 2 fF on f1 and cqb = 1 fF on f2 (c240556): f2 19.7 / 26.6 /
  15.5 ps, f1 20.4 / 27.9 / 15.9 ps, 30.9 and 33.0 ps at ss with doubled wires
  (bench/tspc_margin.py on 945526b with this change; recorded with c240556). The CI run of
  15aedce prints the same.

## The delay stages on ckw's path (c240556)

- Two 1 4 1 10 delay stages: the output register kept 20.7 ps of hold slack at ss but 8.2 ps
  at ss with doubled wires (bank a's s4 changing after ckw). Not taken.
- One 1 10 1 10 stage alone: 11.1 ps of setup slack at ff. Not taken.
- 1 4 1 10 then 2 4 2 10 (taken): output register hold slack 44.3 / 31.2 / 51.6 ps and
  20.5 ps at ss with doubled wires; its setup slack (bank b's update before ckw) 21.3 / 27.7
  / 18.2 ps and 29.6 ps (at 945526b 31.1 / 39.3 / 27.7 and 43.4 ps). bench/tspc_margin.py,
  recorded with c240556; the CI run of 15aedce prints the same.
