* clkdiv4: divide-by-4 of the 6 GHz clock to the 1.5 GHz word clock ckw (parent: tspc_dff and
* clkbuf only).
* Ports: ck (the lane's clkbuf 1 2 4 8 of ck180), ckw (to both demux4 and the ckw port), vdd,
* vss, wscale (passed to every leaf).
* Counter: 2-flop Johnson counter, f1.d = f2.qb, f2.d = f1.q (states 00 10 11 01). All four
* states of two flops lie on the one cycle, so it divides by 4 from any power-up state with no
* reset. f2.q is the 1.5 GHz output, 50 % duty. f2.qb is the flop's stage-3 node (tspc_dff),
* which holds while ck is low, when f1's first stage reads it, and falls after a rising edge
* at which f2 changes: f1's first-stage node stays below 0.1 vdd through that at each edge
* where f1 reads 1 (deck digital_clkdiv4, test_clkdiv4_divides_by_4_from_power_up).
* Output: f2.q -> clkbuf (1 4 1 10) -> clkbuf (2 4 2 10), two delay stages (weak stages into
* 10-fin stages) -> clkbuf (2 4 12 32, driver) -> ckw, which drives both demux4 (24 flop clock
* pins, ~12 fF with wire) and the ckw port.
* Where ckw rises: the demux4 shift registers update on their own delayed clock (clkbuf
* 1 8 1 16 after the lane's 2 4 8 16), so ckw must rise between bank b's update and bank a's,
* half a period later; fed from ck180 it does, and the word is a0 b0 a1 b1 .. a3 b3 (deck
* digital_clockplan, test_clockplan_word_order, which asks for 20 ps each side). Fed from ck0
* instead, ckw would fall after bank a's update and the word would be b-first.
* Hold: f2 reads f1's q and f1 reads f2's qb on the same clock, so their hold gap is the other
* flop's clock-to-q (to qb for f1). With tspc_dff's 1-fin stage 3, f1 takes cq = 2 fF (its q
* only feeds f2: a delay where setup is free) and f2 takes cqb = 1 fF on the qb that f1 reads.
* The second delay stage's 2-fin weak stages (2 4 2 10) take ckw earlier than two 1 4 1 10
* stages: with the blocks' wires doubled the 1-fin stages on ckw's path slow more than the
* demux clocks, and the output register's hold (bank a's s4 changing after ckw) would shrink.
* qb also drives f2's q inverter, so cqb delays f2.q and ckw too.
* Figures (the CI run of 15aedce, bench/tspc_margin.py in the blocks bench at tt / ss / ff
* and in the lane bench at ss with wire_th = 2, in brackets, where every flop's and chain's
* wires are doubled; `signoff sim signoff/rafter.toml blocks --corner C`):
*   hold slack of f2 (from f1's q)   19.7 / 26.6 / 15.5 ps (30.9), tspc_div_f2_hold_rise_*
*   hold slack of f1 (from f2's qb)  20.4 / 27.9 / 15.9 ps (33.0), tspc_div_f1_hold_rise_*
*   output register hold (bank a's update after ckw)
*                                    44.3 / 31.2 / 51.6 ps (20.5), tspc_output_a_hold_rise_*
*   output register setup (bank b's update before ckw)
*                                    21.3 / 27.7 / 18.2 ps (29.6), tspc_output_b_setup_fall_*
*   ckw's 20-80 % edge               5.8 / 7.6 / 5.0 ps (7.6), tspc_edge_ckw_ps
* Sizes tried and the block's history: doc/design/clkdiv4.md.
* No capacitors here: every net of this parent is a leaf output and carries its leaf's cw.
.subckt clkdiv4 ck ckw vdd vss wscale=1
xf1 f2b ck f1q f1b vdd vss tspc_dff wscale={wscale} cq=2f
xf2 f1q ck f2q f2b vdd vss tspc_dff wscale={wscale} cqb=1f
xbd1 f2q ckd1 vdd vss clkbuf nf1=1 nf2=4 nf3=1 nf4=10 wscale={wscale}
xbd2 ckd1 ckd vdd vss clkbuf nf1=2 nf2=4 nf3=2 nf4=10 wscale={wscale}
xbo ckd ckw vdd vss clkbuf nf1=2 nf2=4 nf3=12 nf4=32 wscale={wscale}
.ends clkdiv4
