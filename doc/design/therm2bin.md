# therm2bin: design notes

The netlist `spice/therm2bin.sp` gives the encoder as it is. This note keeps the binary encoder
it replaced and the figures that decided it. "Design-time measurement" means a run made while
the change was being made whose folder is not kept; the commit named is the one that recorded
the figure (found with `git log -S`). Figures tt / ss / ff.

## The binary encoder (f2f5dfd), replaced by the Gray encoder in 732e554

The same majority cleanup, then b2 = t4, b1 = not AOI21(t2, m4; t6), b0 = NAND(AOI22(t1, m2;
t3, m4), AOI21(t5, m6; t7)), with inverters for t1..t7. The Gray encoder needs three
inverters fewer (t3, t6, t7) and a NAND2 and an inverter in place of an AOI21 and the NAND2 of
two AOIs.

- Delay (deck digital_therm2bin, worst input 50 % to last output 50 %): 29 / 37 / 25 ps
  against the Gray encoder's 22.4 / 28.9 / 18.7 ps (recorded with 732e554).
- Power with a random clean code every 6 GHz cycle (64 codes of numpy default_rng(1)), at tt:
  9.5 uW against 7.3 uW (a design-time deck beside the test's, the same loads; recorded with
  732e554).
- A late comparator (deck digital_therm2bin_late at tt; recorded with 519bf36): the binary
  encoder read 3 (c2) and 7 (c6) at vdd/2 for up to 4 and 6 ps of an event, and 0, 1, 5 or 7
  (c4) for 10 to 39 ps of each (doc/failures.md); the Gray encoder reads k-1 or k throughout.

## Gate size (f2f5dfd)

1-fin gates were slow: 50 ps worst case at ss (design-time, recorded with f2f5dfd), since each
net carries 0.15 fF of wire, worth 3 fins of gate. 2 fins taken.
