* clkdiv4: divide-by-4 of the 6 GHz clock to the 1.5 GHz word clock ckw (parent: tspc_dff and
* clkbuf only).
* Counter: 2-flop Johnson counter, f1.d = f2.qb, f2.d = f1.q (states 00 10 11 01). All four
* states of two flops lie on the one cycle, so it divides by 4 from any power-up state with no
* reset. f2.q is the 1.5 GHz output, 50 % duty.
* Output: f2.q -> clkbuf (1 6 1 6, delay stage) -> clkbuf (2 4 12 32, driver) -> ckw, which
* drives both demux4 (24 flop clock pins, ~12 fF with wire) and the ckw port.
* Delay: ckw rises 48 / 60 / 41 ps (tt/ss/ff) after this block's ck pin. With ck =
* clkbuf(ck180) (1 2 4 8) ckw rises 35 / 43 / 30 ps after bank b's shift update and 44 / 34 /
* 50 ps before bank a's (deck digital_clockplan), so the word is a0 b0 a1 b1 .. a3 b3.
* Fed from ck0 instead, ckw would fall after bank a's update and the word would be b-first.
* No capacitors here: every net of this parent is a leaf output and carries its leaf's cw.
.subckt clkdiv4 ck ckw vdd vss wscale=1
xf1 f2b ck f1q f1b vdd vss tspc_dff wscale={wscale}
xf2 f1q ck f2q f2b vdd vss tspc_dff wscale={wscale}
xbd f2q ckd vdd vss clkbuf nf1=1 nf2=6 nf3=1 nf4=6 wscale={wscale}
xbo ckd ckw vdd vss clkbuf nf1=2 nf2=4 nf3=12 nf4=32 wscale={wscale}
.ends clkdiv4
