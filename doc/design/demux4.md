# demux4: design notes

The netlist `spice/demux4.sp` gives the demultiplexer as it is, with its figures from the CI
run of 15aedce. This note keeps the earlier version and the figures measured while the sizes
were chosen. "Design-time measurement" means a run made while the change was being made whose
folder is not kept; the commit named is the one that recorded the figure (found with
`git log -S`). Figures tt / ss / ff.

## The first demux4 (f2f5dfd), replaced in 3307896

27 flops and two clkbufs, 367 devices. It captured on a delayed clock into a row of its own
and shifted on ck, so its codes took one clock period (two bits of the lane) more to reach the
outputs; the word order was the same. It took ideal codes arriving up to 136 / 148 / 128 ps
after the ideal comparator phase edge (deck digital_clockplan with tcode swept; recorded with
f2f5dfd). Replaced to cut the lane's transient cost (every device is evaluated at every time
point): 272 devices now.

## The capture's place (3307896)

ckd = clkbuf 1 8 1 16 rises 36.5 / 43.6 / 32.4 ps after ck; with ck = clkbuf(2 4 8 16) the
capture is 50.1 / 60.2 / 44.1 ps after the ideal phase edge, T/2 + 50 ps after the comparator
phase at tt, where the code from the comparator (20-40 ps after its buffered clock) and
therm2bin (<= 37 ps at ss) has settled (deck digital_clockplan; recorded with 3307896).
Ideal codes arriving up to 128 ps after the ideal comparator phase edge were captured in their
own period at tt, 129 ps not, and so were all earlier ones down to 1.5 ps (deck
digital_clockplan with tcode swept; recorded with 3307896); ss and ff were not swept.

## Hold of the shift register (c240556)

- With tspc_dff's earlier stage 3 (2 and 2+2 fins) and no extra load: hold slack 7.4 / 8.8 /
  6.4 ps, 11.7 ps at ss with doubled wires, on a 13.4 ps 20-80 % ckd edge at ss
  (bench/tspc_margin.py at 945526b).
- cq = 1 fF on s1..s3: 21.9 ps at ss (bench/tspc_margin.py on 945526b with the 1-fin stage
  3; recorded with c240556). Not taken: 1.5 fF gives more.
- cq = 1.5 fF (taken): 19.5 / 25.9 / 15.6 ps and 30.3 ps at ss with doubled wires (the same
  bench; recorded with c240556). The CI run of 15aedce prints 19.5 / 25.3 / 15.6 and 30.3 ps
  (the least of both banks).
