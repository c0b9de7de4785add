* clkdiv4: divide-by-4 of the 6 GHz clock to the 1.5 GHz word clock ckw (parent: tspc_dff and
* clkbuf only).
* Counter: 2-flop Johnson counter, f1.d = f2.qb, f2.d = f1.q (states 00 10 11 01). All four
* states of two flops lie on the one cycle, so it divides by 4 from any power-up state with no
* reset. f2.q is the 1.5 GHz output, 50 % duty. f2.qb is the flop's stage-3 node (tspc_dff),
* which holds while ck is low, when f1's first stage reads it, and falls after a rising edge
* at which f2 changes: f1's first-stage node stays below 0.1 vdd through that at each edge
* where f1 reads 1 (deck digital_clkdiv4, test_clkdiv4_divides_by_4_from_power_up).
* Output: f2.q -> clkbuf (1 10 1 10) -> clkbuf (1 10 1 10), two delay stages (1-fin stages into
* 10-fin stages) -> clkbuf (2 4 12 32, driver) -> ckw, which drives both demux4 (24 flop clock
* pins, ~12 fF with wire) and the ckw port.
* Delay: the demux4 shift registers update on their own delayed clock (clkbuf 1 8 1 16 after
* the lane's 2 4 8 16: 50.1 / 60.2 / 44.1 ps after the ideal phase edge, tt/ss/ff), so ckw must
* rise later than the first clkdiv4's (48 ps after its ck pin at tt): between bank b's update
* and bank a's, half a period later. With ck = clkbuf(ck180) (1 2 4 8) ckw rises 101.6 / 125.9 / 88.2 ps after the ideal
* ck180 edge, 39.9 / 49.6 / 34.7 ps after bank b's shift update and 40.0 / 28.0 / 46.0 ps
* before bank a's (deck digital_clockplan, test_clockplan_word_order; it asks for 20 ps), so
* the word is a0 b0 a1 b1 .. a3 b3. Two 1 10 1 10 stages centre that window at tt; two 1 6 1 6
* stages (87.5 / 108.8 / 75.6 ps after ck180 in a sizing deck with 24 flops on ckw) would have
* left about 18 ps after bank b's update at ff.
* Fed from ck0 instead, ckw would fall after bank a's update and the word would be b-first.
* No capacitors here: every net of this parent is a leaf output and carries its leaf's cw.
.subckt clkdiv4 ck ckw vdd vss wscale=1
xf1 f2b ck f1q f1b vdd vss tspc_dff wscale={wscale}
xf2 f1q ck f2q f2b vdd vss tspc_dff wscale={wscale}
xbd1 f2q ckd1 vdd vss clkbuf nf1=1 nf2=10 nf3=1 nf4=10 wscale={wscale}
xbd2 ckd1 ckd vdd vss clkbuf nf1=1 nf2=10 nf3=1 nf4=10 wscale={wscale}
xbo ckd ckw vdd vss clkbuf nf1=2 nf2=4 nf3=12 nf4=32 wscale={wscale}
.ends clkdiv4
