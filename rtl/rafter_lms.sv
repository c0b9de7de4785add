// rafter_lms: sign-data LMS of the DFE taps h1, h2 and the data level A on the multi-bit error.
//
// With d = +-1 the decisions of rafter_dfe and the codes they decided,
//   e[n] = code[n] - 3.5 - A d[n] - h1 d[n-1] - h2 d[n-2]          (code units, exact)
//   h_k += mu e[n] d[n-k],   A += mu e[n] d[n],   mu = 2^-shift_i codes a sample.
// This is the stochastic gradient of the mean squared error of the codes against the
// decisions, so its fixed point is the least-squares fit of the codes (the model's
// rafter_ls_taps). Why not sign-sign: sgn(e) of integer codes depends only on the integer part
// of the threshold 3.5 + A d + h1 d1 + h2 d2, so sign-sign LMS can only rest where that
// threshold crosses an integer, on a half-code grid (it trained h2 = 0.50 where the least
// squares give 0.29 to 0.50); a seeded dither of the threshold would average that grid away
// only approximately and adds its own noise, while the error of a 3-bit code is exact and
// few bits wide. The data are signs, so every product is an addition or a subtraction.
//
// Two samples a word: the codes at n = 14 (bank a) and 15 (bank b), their two updates summed
// with the taps held over the word. One of each bank, so that the taps fit both; and since
// PRBS7's period (127 bits) and the word (16) are coprime, every bit of the pattern is a
// sample once in 127 words. Two, not sixteen: the flow maps every adder to a ripple of full
// adders, about 40 ps a bit at the slow library corner, so that each stage below holds one
// 20-bit addition in the 1.33 ns word clock (an earlier form summed all sixteen through
// tap-by-count products and took 4.3 ns). The time constant of the loop is 1 / (2 mu) words:
// 16 at the large shift 5, 512 at the small shift 10, 2048 at the background shift 12.
//
// Pipeline (750 MHz word clock), from rafter_dfe's aligned outputs. The flow maps each adder to
// a ripple of full adders, about 66 ps a bit at the slow library corner (full adder and the
// inverter of its carry), so each stage holds one carry chain of at most 15 bits; the error
// path works in units of 1/64 code (Q6: the taps' top 12 bits), which keeps e to 14 bits:
//   S0  the two samples' codes, taken from the 8:16's word and delayed by rafter_dfe's two
//       word clocks (cd0_q, cd1_q), so that they meet their decisions.
//   S1a a_q: -(3.5 + A) and -(3.5 - A); sum_q, dif_q: h1 + h2 and h1 - h2; the two samples'
//       codes and their three signs.
//   S1b nt_q: for each sample, -(3.5 + A d + h1 d1 + h2 d2) of its own signs: a_q[d] less
//       (d1, d2 = ++) h1 + h2, (+-) h1 - h2, (-+) h2 - h1, (--) -(h1 + h2).
//   S2  e_q: each sample's error, its code (x 64) plus that value: the code has no bits
//       below the integer part, so only those eight bits add.
//   S3  esum_q, edif_q: e0 + e1 and e0 - e1.
//   S4  inc_q: for each tap, with s_j = d[n_j - k] of sample j, s_0 (e0 + s_0 s_1 e1): the sum
//       or the difference, negated when s_0 = -1, times mu; 0 when the LMS is off or the
//       range below holds the tap.
//   S5  the accumulators, 28 bits (the tap's 16 and 12 below it) in two halves of 14, each
//       added in its own carry chain; the carry out of the low half is registered and enters
//       the high half one word later (the tap then lags its exact value by at most 4 LSB,
//       1/256 code, for one word).
// The taps enter the error in Q6 rounded to nearest (half up: tap[15:4] + tap[3]), not
// floored: a floor put each tap's share of the threshold low by up to 1/64 code (7.5/1024 on
// average), so the loop rested with the taps high by that much (the logic bench at 7b7fae2: all
// nine tap comparisons high by 0.005 to 0.027 code). Rounded, the error of
// each tap's Q6 value lies in -8/1024 .. +7/1024 code, on average -0.5/1024 over its low bits
// (the four low bits of a tap that moves by updates take every value alike), about 1/15 of
// the floor's bias; the full-precision alternative (the error path in Q10, 18 bits) was not
// taken, since it widens every stage S1a .. S3 by four bits.
// Range: a tap at 16 codes or more takes no update that would raise it, one below -16 codes
// (its top two bits 10: -32 .. -16 less one LSB) none that would lower it (judged in S4 on the
// tap of that word clock, one update before the one it holds), and a shift below 5 acts as 5 (the large step's reset value: a
// loop gain of 1/16 a word); one update then moves a tap by at most 6.7 codes (|e| < 107
// codes), so a tap stays inside +-(16 + 2 x 6.7) codes, within +-32, with no saturating adder
// in the loop (a written
// tap may lie anywhere in that range; it then only moves back). Useful taps of the 3-bit
// codes lie within +-4 codes.
// The loop (taps -> S1a .. S5 -> taps) is six word clocks, against the 16-word time constant
// of the large step. The accumulators keep an update of 2^-22 code a word: an update is
// v x 2^(16 - shift) accumulator units (v the error sum in Q6), exact for every shift of the
// 4-bit field (it would be up to 16).
// A register write (wr_*_i) sets a tap, clears its low part and its pending carry, and wins
// over an update in the same clock. A write of any tap also cancels every update in flight
// (en0_q .. en3_q and inc_q cleared in the same clock): their errors were computed with the
// taps before the write, so none is valid for any tap after it, and one of them landing after
// the write would move a tap that software has just set while the LMS is off (CTRL.bg_lms
// cleared, then LEVEL written within the pipeline's five word clocks: the written level read
// back one LSB low, a small negative update borrowing from the cleared low half).
// The LMS restarts on the written taps: its first update lands six word clocks after a write.
// Clock gating (rafter_icg; at 7b7fae2 S0 .. S3 loaded every word whatever en_i, and cost
// clock power in TRAINED with the taps still): every flop of the LMS is on one gated
// clock, which runs while en_i is high, while an update is in the pipeline (ena_q .. en5_q,
// en5_q the low half's last carry) and at a tap write; otherwise, as in TRAINED without
// CTRL.bg_lms, the LMS is still and the taps hold (with no update in flight, inc_q and cy_q
// are 0: the accumulators would only keep their values). S0 runs on the same clock, so its
// codes are valid again two word clocks after the clock restarts: an update starts from a
// word only when en_i was high for it and the two words before (ena_q, enb_q), so the first
// update after en_i rises lands two word clocks later than when S0 ran on every word, and
// one on every word after that.
// tb/logic_bench.py holds every word of this arithmetic and timing to a reference of its own
// (LmsRef: the taps bit for bit after every word clock of a training and of the clock's
// restarts).
// The data stages (S0 .. S3 and the shifts that travel with them) have no reset (fewer cells
// and tie cells): their contents are used only under en0_q .. en3_q, which are reset; inc_q
// and the accumulators keep theirs.
// The second rule (mode2_i high: the flash's second mode, model/flash2.py lms2_sum and
// lms2_update): the sign-sign LMS on the two error slicers, pattern-filtered, over all 16
// samples of a word. In phase p = phase_i, (d1', d2') = (bit 1, bit 0 of p): a sample with
// (d, d[n-1], d[n-2]) = (+1, d1', d2') is E_hi's (comparator 7 at +L_p: +1 when code >= 7,
// else -1), one with (-1, -d1', -d2') E_lo's (comparator 1 at -L_p: -1 when code >= 1, else
// +1), every other sample 0; S = the word's sum (-16 .. 16), and
//   A += mu S,  h1 += mu d1' S,  h2 += mu d2' S,   mu = 2^-shift_i codes (no least shift:
//   16 x 2^-0 codes a word at most, which the range hold below keeps inside +-32 codes).
// It has its own data stages beside S0 .. S3 (the same pipeline positions, no reset, their
// contents used only under en0_q .. en3_q): S0 the 16 codes' two bits (code >= 7, code >= 1)
// twice delayed as the two samples' codes are (only these 32 bits of a word travel with the
// second rule, not its codes); S1a the counts of the matched samples' +1s and -1s (the
// matches from the decisions of dec_i, the previous word's last two, pd_q, and phase_i; each
// count a tree of sums of 16 bits, the count tree registered once: 10 bits, not the 32 match
// bits; S and its difference in one word clock behind the phase's path from rafter_place
// were 130 ps short in the flow's synthesis, `flow/flow.py syn --cores 2` with this block at
// 8f4f332); S1b S = their difference; S2 S again; S3 S beside the first rule's last data
// stage, with the word's phase (registered with it at S1a, as the shift is). S4 then takes
// each tap's S (A: +S; h1: d1' S; h2: d2' S, a negation of the 6-bit S) x 2^(22 - shift) (a
// shift of a 6-bit value) in place of the first rule's update, through the same range hold,
// accumulators, carries, writes and cancels. An update from a word needs upd_ok_i at S1a as
// well as en_i for the word and the two before (the error slicers stood at phase_i's
// thresholds for its codes: rafter_place). The rule is taken per word (md0_q .. md3_q), so a
// word's update follows the rule of its own clock.
// inc_q is 28 bits for the second rule's 2^26 (16 codes at shift 0); the first rule's
// updates are sign-extended into it, their values and timing unchanged (LmsRef of
// tb/logic_bench.py holds them bit for bit; tb/place_bench.py holds both rules, the second
// to flash2's lms2_sum and lms2_update, every word clock).
module rafter_lms (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             en_i,       // update the taps from this word
  input  logic [3:0]       shift_i,    // mu = 2^-shift_i codes a sample
  input  logic [15:0]      dec_i,      // decisions, index 0 the oldest (rafter_dfe's dec_o)
  input  logic [15:0][2:0] word_i,     // the 8:16's word, two word clocks ahead of dec_i
  input  logic             mode2_i,    // the second rule (the sign-sign LMS of the second mode)
  input  logic [1:0]       phase_i,    // its pattern phase (rafter_place)
  input  logic             upd_ok_i,   // its error slicers settled at phase_i: updates allowed
  input  logic             wr_h1_i,
  input  logic             wr_h2_i,
  input  logic             wr_lvl_i,
  input  logic [15:0]      wdata_i,
  output logic [15:0]      h1_o,
  output logic [15:0]      h2_o,
  output logic [15:0]      lvl_o
);
  import rafter_pkg::*;

  localparam int unsigned Frac     = 12;   // accumulator bits below the tap's LSB
  localparam int unsigned LoW      = 14;   // the low half: Frac bits and the tap's two LSBs
  localparam int unsigned HiW      = 16 + Frac - LoW;   // the high half: the tap's top 14 bits
  localparam int unsigned EW       = 14;   // e and the table in Q6: |e| < 107 codes
  localparam int unsigned MinShift = 5;    // a smaller shift acts as this one
  // inc in accumulator units (2^-22 code): (EW + 2)-bit v x 2^(22 - 6 - shift), shift >= 5
  localparam int unsigned IW1      = EW + 2 + 22 - 6 - MinShift;
  // inc_q: the second rule's S x 2^(22 - shift), |S| <= 16, shift >= 0: 2^26 at most
  localparam int unsigned IW       = 28;
  localparam logic signed [EW-1:0] Half7 = 14'sd224;   // 3.5 codes in Q6

  // the two samples: positions in the word
  localparam int unsigned N0 = 14;
  localparam int unsigned N1 = 15;

  logic [2:0][HiW-1:0]     hi_q;           // the taps' high halves: 0 level A, 1 h1, 2 h2
  logic [2:0][LoW-1:0]     lo_q;           // their low halves
  logic [2:0]              cy_q;           // pending carries from the low halves
  logic [2:0][15:0]        tap;            // the taps (Q10)
  logic [2:0][12:0]        t6;             // the taps in Q6, rounded to nearest (see above)
  logic [1:0][EW-1:0]      a_q;            // S1a: -(3.5 - A), -(3.5 + A): index d
  logic [EW-1:0]           sum_q, dif_q;   // S1a: h1 + h2, h1 - h2
  logic [1:0][EW-1:0]      nt_q;           // S1b: -(3.5 + A d + h1 d1 + h2 d2) of each sample
  logic [1:0][2:0]         cd0_q, cd1_q;   // S0: the samples' codes, two words on
  logic [1:0][2:0]         c0_q, c1_q;     // S1a, S1b: the samples' codes
  logic [1:0][2:0]         s0_q, s1_q, s2_q, s3_q;   // S1a .. S3: the samples' signs {d[n], d[n-1], d[n-2]}
  logic [1:0][EW-1:0]      e_q;            // S2
  logic [EW:0]             esum_q, edif_q; // S3
  logic [2:0][IW-1:0]      inc_q;          // S4, one a tap
  logic                    ena_q, enb_q;   // en_i at the word before and two before
  logic                    en0_q, en1_q, en2_q, en3_q;
  logic                    en4_q, en5_q;   // inc_q holds an update; the carry it may leave
  logic [3:0]              sh0_q, sh1_q, sh2_q, sh3_q;
  // the second rule's data stages (see the header)
  logic [15:0]             eh0_q, el0_q, eh1_q, el1_q;   // S0: code >= 7, code >= 1
  logic [1:0]              pd_q;           // the previous clocked word's dec_i[15:14]
  logic [4:0]              np_q, nm_q;     // S1a: the counts of the matched +1s and -1s
  logic signed [5:0]       sqb_q, sq2_q, sq3_q;  // S1b, S2, S3: S
  logic [1:0]              ph0_q, ph1_q, ph2_q, ph3_q;  // the word's phase
  logic                    md0_q, md1_q, md2_q, md3_q;   // the word's rule

  for (genvar k = 0; k < 3; k++) begin : g_tap
    assign tap[k] = {hi_q[k], lo_q[k][LoW-1:Frac]};
    // 13 bits: a written tap of 32 codes less an LSB rounds to +2048 (1/64 code units)
    assign t6[k]  = {tap[k][15], tap[k][15:4]} + 13'(tap[k][3]);
  end
  assign lvl_o = tap[0];
  assign h1_o  = tap[1];
  assign h2_o  = tap[2];

  // S1b: each sample's value, one addition (its signs select the operands); S2: the errors,
  // code x 64 plus the negated value: the low six bits are the value's own, the code adds
  // into the eight above. (generate loops: constant indices, which Icarus also needs)
  logic [1:0][EW-1:0] nt_d, e_d;
  for (genvar j = 0; j < 2; j++) begin : g_smp
    logic [EW-1:0] a, p;
    logic          neg;
    assign a   = a_q[s0_q[j][2]];
    assign p   = (s0_q[j][1] == s0_q[j][0]) ? sum_q : dif_q;    // d1 = d2: h1 + h2, else h1 - h2
    assign neg = s0_q[j][1];                                    // d1 = +1: subtract it
    assign nt_d[j] = a + (neg ? ~p : p) + EW'(neg);
    assign e_d[j]  = {nt_q[j][EW-1:6] + {{(EW-9){1'b0}}, c1_q[j]}, nt_q[j][5:0]};
  end

  // The second rule's S1a: every sample's history {d, d[n-1], d[n-2]} against the phase.
  logic [1:0][15:0] pm_d;
  logic [17:0]      hist;             // d[-2], d[-1], d[0] .. d[15] at 0 .. 17
  assign hist = {dec_i, pd_q[1], pd_q[0]};
  for (genvar n = 0; n < 16; n++) begin : g_pm
    logic d, d1, d2, mhi, mlo;
    assign d   = hist[n + 2];
    assign d1  = hist[n + 1];
    assign d2  = hist[n];
    assign mhi = d && (d1 == phase_i[1]) && (d2 == phase_i[0]);
    assign mlo = !d && (d1 != phase_i[1]) && (d2 != phase_i[0]);
    assign pm_d[0][n] = (mhi && eh1_q[n]) || (mlo && !el1_q[n]);
    assign pm_d[1][n] = (mhi && !eh1_q[n]) || (mlo && el1_q[n]);
  end
  // S1b: the two counts
  function automatic logic [4:0] count16(input logic [15:0] x);
    logic [4:0] c;
    c = '0;
    for (int i = 0; i < 16; i++) c = c + 5'(x[i]);
    return c;
  endfunction

  // S4: for tap k (0 level, 1 h1, 2 h2) the sign of sample j is d[n_j - k], bit 2 - k of its
  // signs {d[n], d[n-1], d[n-2]}.
  function automatic logic [IW1-1:0] scaled(input logic [EW:0] es, input logic [EW:0] ed,
                                          input logic sa, input logic sb, input logic [3:0] sh);
    logic signed [EW+1:0] v;
    logic [3:0]           eff;
    v   = (sa == sb) ? (EW+2)'(signed'(es)) : (EW+2)'(signed'(ed));
    if (!sa) v = -v;
    eff = (sh < 4'(MinShift)) ? 4'd0 : sh - 4'(MinShift);
    scaled = (IW1'(v) <<< (IW1 - EW - 2)) >>> eff;
  endfunction

  // S4: the update of each tap, held where the tap is at 16 codes or more and the update
  // would raise it, or below -16 codes and it would lower it (top bits 01 or 10).
  // S5: the accumulator of one tap, two halves, the pending carry into the high half.
  // (generate loops: every index is a constant, which Icarus also needs)
  logic [2:0][IW-1:0]  inc_d;
  // the second rule's update of tap k: its signed S (sq3_q) x 2^(22 - shift), a shift of
  // the sign-extended 6-bit value (no negation of the 28-bit one)
  logic [2:0][IW-1:0]  inc2;
  for (genvar k = 0; k < 3; k++) begin : g_inc2
    logic signed [5:0] sk;            // A: S; h1: d1' S; h2: d2' S
    if (k == 0) begin : g_a
      assign sk = sq3_q;
    end else begin : g_h
      assign sk = ph3_q[2 - k] ? sq3_q : -sq3_q;
    end
    assign inc2[k] = IW'(sk) <<< (5'd22 - 5'(sh3_q));
  end
  logic [2:0][HiW-1:0] hi_d;
  logic [2:0][LoW-1:0] lo_d;
  logic [2:0]          cy_d;
  for (genvar k = 0; k < 3; k++) begin : g_acc
    logic [IW-1:0] v;
    logic          hold;
    logic [LoW:0]  l;
    // the second rule: S for A; d1' S for h1, d2' S for h2 (their signs taken at S3)
    assign v = md3_q ? inc2[k] : IW'(signed'(scaled(esum_q, edif_q, s3_q[0][2 - k],
                                                    s3_q[1][2 - k], sh3_q)));
    assign hold = (tap[k][15:14] == 2'b01 && !v[IW-1])       // at 16 codes or more, rising
               || (tap[k][15:14] == 2'b10 && v[IW-1]);       // below -16 codes, falling
    assign inc_d[k] = (en3_q && !hold) ? v : '0;
    assign l        = {1'b0, lo_q[k]} + {1'b0, inc_q[k][LoW-1:0]};
    assign hi_d[k]  = hi_q[k] + HiW'(signed'(inc_q[k][IW-1:LoW])) + HiW'(cy_q[k]);
    assign lo_d[k]  = l[LoW-1:0];
    assign cy_d[k]  = l[LoW];
  end

  logic [2:0] wr;
  assign wr = {wr_h2_i, wr_h1_i, wr_lvl_i};

  // The gated clock (see the header).
  // The clock runs while rst_ni is low as well: a simulator that starts with the reset already
  // low sees no falling edge of it (Verilator starts every signal at 0), so the flops of a
  // gated clock are reset only by clock edges under reset, as those of the free clock are
  // (clk_w starts under rst_w_n). In silicon the asynchronous reset does it either way.
  logic clk_g, clk_en;
  assign clk_en = !rst_ni || en_i || ena_q || enb_q || en0_q || en1_q || en2_q || en3_q || en4_q
               || en5_q || (|wr);
  rafter_icg u_icg (.clk_i, .en_i(clk_en), .clk_o(clk_g));

  // S0 .. S3: data only, no reset (see the header).
  always_ff @(posedge clk_g) begin
    // S0
    cd0_q[0] <= word_i[N0];
    cd0_q[1] <= word_i[N1];
    cd1_q    <= cd0_q;
    for (int n = 0; n < 16; n++) begin
      eh0_q[n] <= (word_i[n] == 3'd7);
      el0_q[n] <= (word_i[n] != 3'd0);
    end
    eh1_q    <= eh0_q;
    el1_q    <= el0_q;
    pd_q     <= dec_i[15:14];
    np_q     <= count16(pm_d[0]);
    nm_q     <= count16(pm_d[1]);
    ph0_q    <= phase_i;
    md0_q    <= mode2_i;
    sqb_q    <= signed'({1'b0, np_q}) - signed'({1'b0, nm_q});
    ph1_q    <= ph0_q;
    md1_q    <= md0_q;
    sq2_q    <= sqb_q;
    ph2_q    <= ph1_q;
    md2_q    <= md1_q;
    sq3_q    <= sq2_q;
    ph3_q    <= ph2_q;
    md3_q    <= md2_q;
    // S1a
    a_q[1]  <= -Half7 - EW'(signed'(t6[0]));
    a_q[0]  <= -Half7 + EW'(signed'(t6[0]));
    sum_q   <= EW'(signed'(t6[1])) + EW'(signed'(t6[2]));
    dif_q   <= EW'(signed'(t6[1])) - EW'(signed'(t6[2]));
    c0_q    <= cd1_q;
    s0_q[0] <= {dec_i[N0], dec_i[N0 - 1], dec_i[N0 - 2]};
    s0_q[1] <= {dec_i[N1], dec_i[N1 - 1], dec_i[N1 - 2]};
    sh0_q   <= shift_i;
    // S1b
    nt_q  <= nt_d;
    c1_q  <= c0_q;
    s1_q  <= s0_q;
    sh1_q <= sh0_q;
    // S2
    e_q   <= e_d;
    s2_q  <= s1_q;
    sh2_q <= sh1_q;
    // S3
    esum_q <= (EW+1)'(signed'(e_q[0])) + (EW+1)'(signed'(e_q[1]));
    edif_q <= (EW+1)'(signed'(e_q[0])) - (EW+1)'(signed'(e_q[1]));
    s3_q   <= s2_q;
    sh3_q  <= sh2_q;
  end

  // The stages' valid bits, S4 and S5.
  always_ff @(posedge clk_g or negedge rst_ni) begin
    if (!rst_ni) begin
      hi_q  <= {HiW'(0), HiW'(0), LevelReset[15:16-HiW]};
      lo_q  <= {LoW'(0), LoW'(0), {LevelReset[15-HiW:0], {Frac{1'b0}}}};
      cy_q  <= '0;
      inc_q <= '0;
      ena_q <= 1'b0;
      enb_q <= 1'b0;
      en0_q <= 1'b0;
      en1_q <= 1'b0;
      en2_q <= 1'b0;
      en3_q <= 1'b0;
      en4_q <= 1'b0;
      en5_q <= 1'b0;
    end else begin
      ena_q <= en_i;
      enb_q <= ena_q;
      // S0's codes are the word's two before this one only if the clock ran for both
      en0_q <= en_i && ena_q && enb_q && (!mode2_i || upd_ok_i);
      en1_q <= en0_q;
      en2_q <= en1_q;
      en3_q <= en2_q;
      en4_q <= en3_q;
      en5_q <= en4_q;
      // S4
      inc_q <= inc_d;
      // A tap write cancels the updates in flight (see the header): a priority over S1a .. S4.
      if (|wr) begin
        en0_q <= 1'b0;
        en1_q <= 1'b0;
        en2_q <= 1'b0;
        en3_q <= 1'b0;
        en4_q <= 1'b0;
        inc_q <= '0;
      end
      // S5, or a register write
      for (int k = 0; k < 3; k++) begin
        if (wr[k]) begin
          hi_q[k] <= wdata_i[15:16-HiW];
          lo_q[k] <= {wdata_i[15-HiW:0], {Frac{1'b0}}};
          cy_q[k] <= 1'b0;
        end else begin
          hi_q[k] <= hi_d[k];
          lo_q[k] <= lo_d[k];
          cy_q[k] <= cy_d[k];
        end
      end
    end
  end
endmodule
