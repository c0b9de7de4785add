* clkdiv4: divide-by-4 of the 6 GHz clock to the 1.5 GHz word clock ckw (parent: tspc_dff and
* clkbuf only).
* Counter: 2-flop Johnson counter, f1.d = f2.qb, f2.d = f1.q (states 00 10 11 01). All four
* states of two flops lie on the one cycle, so it divides by 4 from any power-up state with no
* reset. f2.q is the 1.5 GHz output, 50 % duty. f2.qb is the flop's stage-3 node (tspc_dff),
* which holds while ck is low, when f1's first stage reads it, and falls after a rising edge
* at which f2 changes: f1's first-stage node stays below 0.1 vdd through that at each edge
* where f1 reads 1 (deck digital_clkdiv4, test_clkdiv4_divides_by_4_from_power_up).
* Output: f2.q -> clkbuf (1 4 1 10) -> clkbuf (2 4 2 10), two delay stages (weak stages into
* 10-fin stages) -> clkbuf (2 4 12 32, driver) -> ckw, which drives both demux4 (24 flop clock
* pins, ~12 fF with wire) and the ckw port.
* Delay: the demux4 shift registers update on their own delayed clock (clkbuf 1 8 1 16 after
* the lane's 2 4 8 16: 50.1 / 60.2 / 44.1 ps after the ideal phase edge, tt/ss/ff), so ckw must
* rise between bank b's update and bank a's, half a period later. ck = clkbuf(ck180)
* (1 2 4 8). Before issue 14 (two 1 10 1 10 stages, flops without extra load) ckw rose
* 39.9 / 49.6 / 34.7 ps after bank b's shift update and 40.0 / 28.0 / 46.0 ps before bank a's
* (deck digital_clockplan, test_clockplan_word_order; it asks for 20 ps); now (the sizes
* below) 29.5 / 39.0 / 24.4 ps after bank b's and 44.7 / 31.3 / 52.3 ps before bank a's, and
* the word is a0 b0 a1 b1 .. a3 b3 (the same test at tt, ss and ff).
* Fed from ck0 instead, ckw would fall after bank a's update and the word would be b-first.
* Hold: f2 reads f1's q and f1 reads f2's qb on the same clock, so their hold gap is the other
* flop's clock-to-q (to qb for f1): hold slack 5.6 / 6.9 / 5.2 ps at tt / ss / ff and 9.4 ps
* at ss with doubled wires on the sharp 4.4 ps (20-80 %, ss) edge of ck (bench/tspc_margin.py
* at 945526b). With tspc_dff's 1-fin stage 3, f1 takes cq = 2 fF (its q only feeds f2: a
* delay where setup is free) and f2 takes cqb = 1 fF on the qb that f1 reads: hold slack of
* f2 (from f1's q) 19.7 / 26.6 / 15.5 ps and of f1 (from f2's qb) 20.4 / 27.9 / 15.9 ps, and
* 30.9 and 33.0 ps at ss with doubled wires (tspc_margin, 945526b + this change).
* ckw's place (issue 14): qb also drives f2's q inverter, so cqb delays f2.q and ckw; and with
* the blocks' wires doubled, the 1-fin stages on ckw's path (ck's first stage, the flops'
* stage 3, the delay stages) slow more than the demux clocks: with two 1 4 1 10 delay stages
* the output register kept 20.7 ps of hold slack at ss but 8.2 ps at ss with doubled wires
* (bank a's s4 changing after ckw). The second delay stage with 2-fin weak stages (2 4 2 10)
* takes ckw earlier: output register hold slack 44.3 / 31.2 / 51.6 ps at tt / ss / ff and
* 20.5 ps at ss with doubled wires, its setup slack (bank b's update before ckw) 21.3 / 27.7 /
* 18.2 ps and 29.6 ps (at 945526b 31.1 / 39.3 / 27.7 and 43.4 ps); one 1 10 1 10 stage alone
* left 11.1 ps of setup slack at ff (tspc_margin).
* No capacitors here: every net of this parent is a leaf output and carries its leaf's cw.
.subckt clkdiv4 ck ckw vdd vss wscale=1
xf1 f2b ck f1q f1b vdd vss tspc_dff wscale={wscale} cq=2f
xf2 f1q ck f2q f2b vdd vss tspc_dff wscale={wscale} cqb=1f
xbd1 f2q ckd1 vdd vss clkbuf nf1=1 nf2=4 nf3=1 nf4=10 wscale={wscale}
xbd2 ckd1 ckd vdd vss clkbuf nf1=2 nf2=4 nf3=2 nf4=10 wscale={wscale}
xbo ckd ckw vdd vss clkbuf nf1=2 nf2=4 nf3=12 nf4=32 wscale={wscale}
.ends clkdiv4
