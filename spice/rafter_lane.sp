* rafter_lane: the whole transistor lane of RAFTER (parent: instances of leaf blocks only).
*
* Topology (shared/spec/blocks.md):
*   padp/padn - rx_term (50 ohm per side, 150 fF pad) - ctle (transformer feedback, sets the
*   input common mode) - rx_buf (resistively loaded pair, tail from rx_bias) - two th, bank a
*   tracking on ck0 and bank b on ck180 - flash_bank a/b (ladder, seven trimmed StrongARMs,
*   thermometer to Gray code) - demux4 a/b (TSPC 1:4) - da*/db* codes (Gray, decoded to
*   binary in the logic, rtl/rafter_gray2bin.sv) at the word clock ckw.
*   clkdiv4 divides ck180 by four to ckw, shared by both banks.
*
* Clocks: one clkbuf per load, so that each load's edge is set by its own chain:
*   ckth_a/b   ck0/ck180 to the track-and-holds (wscale = wire_th with the th, as the
*              specification asks for the track-and-holds and their clock buffers); their
*              third stage's NMOS is 4 fins of 12 (nf3n=4), so each th clock rises later
*              than it falls: non-overlapping. The transmission gate (th.sp) makes its two
*              gate signals from the th clock inside th, about 5 ps after the clock's own
*              edge; 4 8 12 24 gets most of that back. In the CI run of 15aedce
*              (bench/th_margin.py in the blocks bench, tt / ss / ff, and in the lane bench
*              at ss with wire_th = 2, in brackets) the comparator clock rises 10.0 / 10.7 /
*              9.4 ps (9.0) after the later switch device stops, the gap between one bank's
*              switch stopping and the other's starting is 4.73 / 3.64 / 4.55 ps (3.83,
*              -th_overlap_ps) and the track time 74.7 / 74.8 / 75.8 ps (74.4, th_track_ps).
*              The first stage's 4 fins load the ideal bench phase only; the sets tried:
*              doc/design/clkbuf.md;
*   ckc_a/b    ck180/ck0 to the comparators: bank a decides while ck0 is low, i.e. while its
*              track-and-hold holds; its chain is a little slower than the th's, so the hold
*              has begun when the StrongARMs fire;
*   ckd_a/b    ck0/ck180 to the demultiplexers: bank a's code is captured half a period after
*              its comparators fired, while their SR latches hold it;
*   ckdv       ck180 to the divider: ckw then loads both banks just after bank b has
*              captured, so that a word is a0 b0 a1 b1 a2 b2 a3 b3 in time order.
* Sizes of each chain are instance parameters of clkbuf, chosen for its load (clkbuf.sp gives
* each set): th 4 8 12 24 with nf3n=4, comparators 2 6 2 24 (the 2-fin third stage is the delay
* that puts the StrongARMs' edge about 10 ps after the hold edge), demux 2 4 8 16, divider 1 2 4 8.
*
* Figures of the whole lane (the CI run of 15aedce, the lane bench, `signoff sim
* signoff/rafter.toml lane --corner C`; tt / ss / ff, in brackets ss with wire_th = 2): PRBS7
* through the bench channel, seed-1 mismatch and the logic's trims, 0 errors in 272 / 256 /
* 256 bits (0 in 256); eye at the buffer output before the DFE 115.5 / 98.8 / 106.5 mV (98.4,
* eye_mv); the least decision margin 46.5 / 40.6 / 47.1 mV (39.2, margin_mv); the data path
* with its clock buffers 1.72 / 1.42 / 2.15 mW, 0.143 / 0.118 / 0.179 pJ/bit (1.43 mW, 0.119).
*
* Ports: shared/spec/blocks.md, supplies last. Every local net carries {cw*wscale}.
.subckt rafter_lane padp padn ck0 ck180 iref cal ta1_0 ta1_1 ta1_2 ta1_3 ta1_4 ta2_0 ta2_1
+ ta2_2 ta2_3 ta2_4 ta3_0 ta3_1 ta3_2 ta3_3 ta3_4 ta4_0 ta4_1 ta4_2 ta4_3 ta4_4 ta5_0 ta5_1
+ ta5_2 ta5_3 ta5_4 ta6_0 ta6_1 ta6_2 ta6_3 ta6_4 ta7_0 ta7_1 ta7_2 ta7_3 ta7_4 tb1_0 tb1_1
+ tb1_2 tb1_3 tb1_4 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4 tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 tb4_0 tb4_1
+ tb4_2 tb4_3 tb4_4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4 tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 tb7_0 tb7_1
+ tb7_2 tb7_3 tb7_4 da0_0 da0_1 da0_2 da1_0 da1_1 da1_2 da2_0 da2_1 da2_2 da3_0 da3_1 da3_2
+ db0_0 db0_1 db0_2 db1_0 db1_1 db1_2 db2_0 db2_1 db2_2 db3_0 db3_1 db3_2 ckw vdd vss
+ wscale=1

* analog front end
Xterm padp padn vss rx_term
Xctle padp padn ctp ctn vdd vss ctle
Xbias iref vbn vdd vss rx_bias
Xbuf ctp ctn bufp bufn vbn vdd vss rx_buf

* track-and-holds and their clock chains (wire loads scaled by wire_th)
Xckth_a ck0 ckth_a vdd vss clkbuf nf1=4 nf2=8 nf3=12 nf4=24 nf3n=4 wscale={wire_th}
Xckth_b ck180 ckth_b vdd vss clkbuf nf1=4 nf2=8 nf3=12 nf4=24 nf3n=4 wscale={wire_th}
Xtha bufp bufn ckth_a tha_p tha_n vdd vss th wscale={wire_th}
Xthb bufp bufn ckth_b thb_p thb_n vdd vss th wscale={wire_th}

* flash banks: bank a decides on ck180 (its th holds), bank b on ck0
Xckc_a ck180 ckc_a vdd vss clkbuf nf1=2 nf2=6 nf3=2 nf4=24
Xckc_b ck0 ckc_b vdd vss clkbuf nf1=2 nf2=6 nf3=2 nf4=24
Xfa tha_p tha_n ckc_a cal vbn ta1_0 ta1_1 ta1_2 ta1_3 ta1_4 ta2_0 ta2_1 ta2_2 ta2_3 ta2_4
+ ta3_0 ta3_1 ta3_2 ta3_3 ta3_4 ta4_0 ta4_1 ta4_2 ta4_3 ta4_4 ta5_0 ta5_1 ta5_2 ta5_3 ta5_4
+ ta6_0 ta6_1 ta6_2 ta6_3 ta6_4 ta7_0 ta7_1 ta7_2 ta7_3 ta7_4 ba0 ba1 ba2 vdd vss flash_bank
Xfb thb_p thb_n ckc_b cal vbn tb1_0 tb1_1 tb1_2 tb1_3 tb1_4 tb2_0 tb2_1 tb2_2 tb2_3 tb2_4
+ tb3_0 tb3_1 tb3_2 tb3_3 tb3_4 tb4_0 tb4_1 tb4_2 tb4_3 tb4_4 tb5_0 tb5_1 tb5_2 tb5_3 tb5_4
+ tb6_0 tb6_1 tb6_2 tb6_3 tb6_4 tb7_0 tb7_1 tb7_2 tb7_3 tb7_4 bb0 bb1 bb2 vdd vss flash_bank

* demultiplexers and the word clock
Xckd_a ck0 ckd_a vdd vss clkbuf nf1=2 nf2=4 nf3=8 nf4=16
Xckd_b ck180 ckd_b vdd vss clkbuf nf1=2 nf2=4 nf3=8 nf4=16
Xckdv ck180 ckdv vdd vss clkbuf nf1=1 nf2=2 nf3=4 nf4=8
Xdiv ckdv ckw vdd vss clkdiv4
Xdma ba0 ba1 ba2 ckd_a ckw da0_0 da0_1 da0_2 da1_0 da1_1 da1_2 da2_0 da2_1 da2_2 da3_0 da3_1
+ da3_2 vdd vss demux4
Xdmb bb0 bb1 bb2 ckd_b ckw db0_0 db0_1 db0_2 db1_0 db1_1 db1_2 db2_0 db2_1 db2_2 db3_0 db3_1
+ db3_2 vdd vss demux4

* wire load on each local net
Cw_ctp ctp vss {cw*wscale}
Cw_ctn ctn vss {cw*wscale}
Cw_vbn vbn vss {cw*wscale}
Cw_bufp bufp vss {cw*wscale}
Cw_bufn bufn vss {cw*wscale}
Cw_ckth_a ckth_a vss {cw*wire_th}
Cw_ckth_b ckth_b vss {cw*wire_th}
Cw_tha_p tha_p vss {cw*wire_th}
Cw_tha_n tha_n vss {cw*wire_th}
Cw_thb_p thb_p vss {cw*wire_th}
Cw_thb_n thb_n vss {cw*wire_th}
Cw_ckc_a ckc_a vss {cw*wscale}
Cw_ckc_b ckc_b vss {cw*wscale}
Cw_ba0 ba0 vss {cw*wscale}
Cw_ba1 ba1 vss {cw*wscale}
Cw_ba2 ba2 vss {cw*wscale}
Cw_bb0 bb0 vss {cw*wscale}
Cw_bb1 bb1 vss {cw*wscale}
Cw_bb2 bb2 vss {cw*wscale}
Cw_ckd_a ckd_a vss {cw*wscale}
Cw_ckd_b ckd_b vss {cw*wscale}
Cw_ckdv ckdv vss {cw*wscale}
.ends rafter_lane
