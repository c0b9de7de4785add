# clkbuf: design notes

The netlist `spice/clkbuf.sp` gives the chain and the lane's sets with their figures from the
CI run of 15aedce. This note keeps each set's delays as they were measured while it was
chosen, and the sets tried. "Design-time measurement" means a run made while the change was
being made whose folder is not kept; the commit named is the one that recorded the figure
(found with `git log -S`). Delays are 50 % to 50 % after the ideal phase edge, tt / ss / ff.

## The track-and-hold set

- 4 8 12 24 nf3n=4 (taken, 6ca5226), one transmission-gate th: falls 12.7 / 15.8 / 11.2 ps,
  rises 18.6 / 22.6 / 16.4 ps; 20-80 % edge 4.3 ps at tt (17.1 / 24.3 ps at ss with
  wire_th = 2). Read from the raw files of bench/th_margin.py's deck (design-time, recorded
  with 6ca5226).
- The th chains on the transmission gate, bench/th_margin.py standalone with the buffer as
  ideal sources at vdd/2 through 252 ohm (design-time, recorded with 6ca5226), tt / ss / ff
  and ss with wire_th = 2: with 4 8 12 24 nf3n=4 the comparator clock rose 10.1 / 10.8 /
  9.4 ps (9.2) after the later switch device stopped, the gap between one bank's switch
  stopping and the other's starting was 4.70 / 3.59 / 4.50 ps (3.78), the track time 75.0 /
  75.1 / 76.0 ps; with 2 4 10 24 7.8 / 7.4 / 7.7 ps (4.8) and a gap of 2.53 ps at ss with
  wire_th = 2; 4 8 16 32 nf3n=6 gave 9.6 ps but a gap of 2.84 ps at ss with wire_th = 2.
  4 8 12 24 taken.
- 2 4 10 24 nf3n=4 (bec0a9b), one NMOS th (~4 fF): falls 16.8 / 21.1 / 14.4 ps; 20-80 % edge
  3.9 ps (tt, 5 fF); rises about 5 ps later than it falls, which left a gap of 5.1 / 4.6 / 5.0
  ps (4.8 at ss with wire_th = 2) between one bank's switch stopping and the other's
  starting, and cost 5.2 ps of track time (81.6 to 76.4 ps at tt): bench/th_margin.py's
  th_overlap_ps and th_track_ps on the lane of bec0a9b (design-time). Replaced with the
  transmission gate, whose own gate signals come about 5 ps after the clock's edge: 4 8 12 24
  gets most of that back (spice/rafter_lane.sp's note, doc/design/th.md).
- nf3n=2 (tried with bec0a9b, design-time): a 12.7 ps gap and 68.3 ps of track at tt. Not
  taken: the track time.
- nf3n came with bec0a9b, to make the two banks' th clocks non-overlapping; the chains of
  f2f5dfd had none.

## The comparator set

2 6 2 24 into seven sa_comp (~8 fF): rises 27.1 / 33.3 / 23.5 ps (8 fF lumped; f2f5dfd);
on the NMOS th and sa_comp 10.2 / 11.7 / 9.4 ps after the th clock falls (9.4 ps at ss with
wire_th = 2; f2f5dfd); 13.6 ps at tt with the transmission-gate th on 4 8 12 24
(tests/test_digital.py real_loads at tt, deck digital_clock_loads; recorded with 6ca5226),
whose switch devices stopped 10.1 ps before it: the hold begins first. Design-time
measurements of the tests' decks.

## The demultiplexer and divider sets

- demux4 ck 2 4 8 16 into demux4's clkbuf: rises 13.5 / 16.6 / 11.7 ps (deck
  digital_clockplan; recorded with 3307896).
- clkdiv4 ck 1 2 4 8 into 2 flops: rises 16.3 / 20.3 / 13.9 ps (deck digital_clockplan;
  recorded with f2f5dfd).
- inside demux4, 1 8 1 16 into its 12 shift flops: rises 36.5 / 43.6 / 32.4 ps after its
  input (recorded with 3307896).
- inside clkdiv4, two delay stages (1 4 1 10 then 2 4 2 10): doc/design/clkdiv4.md.
