# tspc_dff: design notes

The netlist `spice/tspc_dff.sp` gives the flop as it is. This note keeps the earlier sizes and
their figures. The commit named is the one that recorded the figure (found with `git log -S`).

## The 13T flop (f2f5dfd), replaced in 3307896

A second inverter made qb; the demux4 flops left it unused and clkdiv4 could take stage 3's
node instead, so the 11T flop saves two devices a flop of the lane's transient.

## Stage 3 at 2 and 2+2 fins (3307896), replaced in c240556

Deck digital_tspc_timing (tests/test_digital.py test_tspc_characterise; recorded with
3307896), tt / ss / ff: clock-to-q 9.9 / 13.0 / 8.0 ps rising, 13.2 / 17.4 / 10.6 ps falling;
setup 8.0 / 9.4 / 6.6 ps; hold 2.3 / 3.8 / 2.3 ps. Deck digital_tspc: q rose by 35.5 / 44.3 /
38.6 mV when the flop kept 0 (the TSPC glitch; 6.5 / 9.9 / 6.8 mV with the 1+1-fin pull-down).

Why replaced: the flop's clock-to-q is the next flop's hold gap in the shift register and the
divider, and it was 9-11 ps against the flop's own 1-3 ps hold on that net: hold slack 5.6 ps
in the divider, 7.4 ps in the shift register at tt, 6.9 / 8.8 ps at ss (bench/tspc_margin.py
at 945526b). The 1-fin stage 3 alone took the shift register's hold slack from 8.9 to 14.0 ps
and the divider's from 6.6 to 11.4 ps at ss (a first version of bench/tspc_margin.py's deck;
recorded with c240556); the rest came from the extra loads cq and cqb (doc/design/demux4.md,
doc/design/clkdiv4.md).
