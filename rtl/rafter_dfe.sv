// rafter_dfe: 2-tap loop-unrolled decision-feedback equaliser over the 16 codes of a word.
//
// Decision rule (code units, d = +1 for a decided 1, -1 for a 0): for the history
// s = {d[n-1], d[n-2]} (bits) the DFE decides code[n] >= K[s], K[s] the index 0..8 of the
// comparator whose threshold, as the logic holds it (its view V_k, view_i[k - 1]), lies nearest
// t(s) = h1 s1 + h2 s2 (s = +-1), ties to the higher index, comparators whose view_ok_i is low
// left out, and two virtual ones at -4 codes (index 0: code >= 0, always 1) and +4 codes
// (index 8: never 1): model/flash2.py's dfe_table, the nearest-view rule.
//
// The count of midpoints. With the valid views ascending with k (the virtual ones included),
// comparator j is nearer t than every valid one below it (or as near: ties to the higher index)
// exactly when t >= H_j, H_j = ceil((V_p + V_j) / 2) with p the highest valid index below j
// whose view is below V_j; the valid j's results are then a thermometer, and K is the highest
// valid j with t >= H_j (0 when none is): #{j = 1..8 : t >= H_j} with an invalid j counted as
// the next valid one above it. A j whose view equals V_p takes p's H (it wins every tie with
// p), and one at -4 codes with nothing valid below it counts always. The rule equals
// dfe_table whenever the valid views ascend with k within +-4 codes (tb/place_bench.py holds
// it to dfe_table on such views, and to the floor rule below on the first mode's views over
// every tap value class). rafter_place's views ascend so in every mode: the first mode's, each
// switch step's and the second mode's while L_p >= |h1| + |h2| and L_p <= 4 codes (an eye
// that is open and a level inside the flash).
//
// The first mode. With the first mode's views (V_k = (k - 4) x 1024, all valid), H_j =
// (j - 4.5) x 1024, so t >= H_j is floor(4.5 + t) >= j and K = clamp(floor(4.5 + t), 0, 8):
// the floor rule that this block computed before the second mode existed (decide 1 when
// code[n] - 3.5 - h1 d[n-1] - h2 d[n-2] > 0; a code is an integer, so "code > T" is
// "code >= floor(T) + 1"). While the views taken are the first mode's the DFE decides on that
// rule's own K (thr_q: the same logic as before, registered one word clock after h1_i, h2_i),
// so the first mode is bit for bit and clock for clock what it was; the nearest-view K of the
// second mode (kv_q) has a pipeline of its own, since t(s) against eight midpoints in one
// clock after the taps' adders came out longer than the floor rule's path in a synthesis of
// this block alone (Yosys and ABC as the flow runs them, the slow library), and the flow meets
// that path with little to spare (the CI run of 455065c: 52 ps, u_lms.h2_o[1] to
// u_dfe.thr_q[1]).
//
// Pipeline (750 MHz word clock):
//   vq_q    view_i and view_ok_i as taken, fm_q: they are the first mode's, all valid;
//   mid_q   H_j and its "always" flag, j = 1..8, from vq_q (one word clock; each one 15-bit
//           addition, V_p / 2 + V_j / 2 + the carry of their low bits, behind the priority
//           select of p). A j whose view equals V_p takes mid_q of p: a run of r equal views
//           settles in r word clocks (a degenerate case: h2 = 0 or |h1| = |h2| exactly).
//           vq_q and mid_q have a gated clock (rafter_icg) that runs when view_i or
//           view_ok_i differs from vq_q and nine word clocks after: in the first mode it
//           never runs after reset.
//   hc_q    the taps copied (so that the second mode's adders are one load on the taps' nets,
//           whose path into thr_q is the first mode's critical one);
//   tq_q    the second mode's t(s), one addition of the copies with their signs;
//   kv_q    its K: t(s) against the eight H_j (18-bit comparisons of flops), the highest
//           valid j; tq_q and kv_q have a gated clock that runs while fm_q is low and with
//           the views' clock.
//   thr_q   the floor rule's K from h1_i, h2_i (the first mode's, unchanged).
//   K of the decisions: thr_q while fm_q (or fm2_q, fm_q a clock later: on the way into the
//           second mode thr_q stays one word clock longer, until kv_q comes from a tq_q of
//           its own clock), kv_q otherwise. In the second mode K lags the taps by three word
//           clocks and the views by three; a comparator that leaves the choice (view_ok_i
//           low) is out of K two word clocks after (vq_q, then kv_q), the time rafter_place
//           leaves before moving its trim; a midpoint beside it follows a word clock later.
//   stage 1 for every code n the four speculative decisions spec[n][s] = code[n] >= K[s],
//           s = {d[n-1], d[n-2]} as bits; then the word in two halves of eight codes, each
//           for each of its four possible start histories: the first half from the word's
//           start history {d[-1], d[-2]}, the second from {d[7], d[6]}, each a chain of eight
//           selections d[n] = spec[n][{d[n-1], d[n-2]}]. Eight selections a half, not sixteen
//           a word: at the slow library corner a chain of sixteen 4:1 muxes took about
//           1.4 ns of the 1.33 ns word clock (a synthesis of this block alone). half_q holds
//           the 2 x 4 candidate halves.
//   stage 2 the previous word's last two decisions pick the first half, whose last two
//           decisions pick the second: the only feedback loop is dec_q[15:14] -> two 4:1
//           muxes -> dec_q, no adder and no chain inside it.
// dec_o lags word_i by two word clocks (the LMS delays the codes it takes by as much).
// Every flop here keeps its reset: without it the flow maps a flop to DFFHQx4, whose clock
// costs more than the reset flop's (with thr_q and half_q without reset, an estimate of
// u_dfe's power in TRAINED came out higher, not lower). vq_q and mid_q reset to the first
// mode's views and midpoints.
module rafter_dfe (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [15:0][2:0] word_i,   // index 0 the oldest
  input  logic [15:0]      h1_i,     // signed, 10 fractional bits, code units
  input  logic [15:0]      h2_i,
  input  logic [6:0][15:0] view_i,   // V_k at index k - 1, tap format (rafter_place)
  input  logic [6:0]       view_ok_i,// V_k is in the choice
  output logic [15:0]      dec_o,    // index 0 the oldest
  output logic             valid_o   // the pipeline has filled since reset (the first words
                                     // hold the codes of the reset period)
);
  // 4.5 codes in the tap format; T needs 18 bits: 4.5 + 2 x (+-32 codes).
  localparam logic signed [17:0] Half9 = 18'sd4608;
  localparam logic signed [15:0] VirtLo = -16'sd4096;   // index 0: -4 codes
  localparam logic signed [15:0] VirtHi = 16'sd4096;    // index 8: +4 codes
  // the first mode's views, (k - 4) x 1024 at [k - 1] (flat: Icarus has no packed-array
  // parameters)
  localparam logic [111:0] FirstViews = {16'sd3072, 16'sd2048, 16'sd1024, 16'sd0,
                                         -16'sd1024, -16'sd2048, -16'sd3072};

  logic [3:0][3:0]         thr_d, thr_q;       // K for s = {d1, d2} = 0..3
  logic [1:0][3:0][7:0]    half_d, half_q;     // [half][start history][code in the half]
  logic [15:0]             dec_d, dec_q;
  logic [2:0]              valid_q;            // pipeline fill after reset

  // ---- the views as taken (vq_q, okq_q) and the midpoints made from them: index j = 1..8 at
  // [j] (the candidates' index; 0 and 8 the virtual ones)
  logic [7:1][15:0] vq_q;             // view_i, V_j at [j]
  logic [7:1]       okq_q;            // view_ok_i
  logic [8:1][15:0] mid_d, mid_q;     // H_j
  logic [8:1]       alw_d, alw_q;     // j counts always
  logic [3:0]       run_q;            // word clocks the midpoints' clock still runs
  logic             fm_q;             // the views taken are the first mode's, all valid
  logic [8:1][7:0]  psel_d, psel_q;   // [j][i]: i is the highest valid index below j
  logic             fm2_q;            // fm_q a clock of kv_q later
  logic [8:0][15:0] v;                // the candidates' views, virtual ones included

  always_comb begin
    v[0] = VirtLo;
    for (int k = 1; k <= 7; k++) v[k] = vq_q[k];
    v[8] = VirtHi;
  end

  // Each j: p = the highest valid index below it (0 at worst; psel_q, one-hot, registered
  // with view_ok_i), then H_j from V_p and V_j, or p's own midpoint when the two views are
  // equal.
  for (genvar j = 1; j <= 8; j++) begin : g_psel
    always_comb begin
      logic found;
      psel_d[j] = '0;
      found = 1'b0;
      for (int i = 7; i >= 1; i--) begin
        if (i < j && !found && view_ok_i[i - 1]) begin
          psel_d[j][i] = 1'b1;
          found = 1'b1;
        end
      end
      if (!found) psel_d[j][0] = 1'b1;
    end
  end
  for (genvar j = 1; j <= 8; j++) begin : g_mid
    logic [15:0] vp;
    logic [15:0] hp;
    logic        ap, p0;
    always_comb begin
      vp = psel_q[j][0] ? v[0] : '0;
      hp = '0;
      ap = 1'b0;
      for (int i = 1; i < j; i++) begin
        vp = vp | (psel_q[j][i] ? v[i] : '0);
        hp = hp | (psel_q[j][i] ? mid_q[i] : '0);
        ap = ap | (psel_q[j][i] & alw_q[i]);
      end
      p0 = psel_q[j][0];              // p = 0 and V_j = -4 codes: always
    end
    // ceil((V_p + V_j) / 2) = floor(V_p / 2) + floor(V_j / 2) + (either low bit set)
    logic [15:0] h;
    assign h = {vp[15], vp[15:1]} + {v[j][15], v[j][15:1]} + 16'(vp[0] | v[j][0]);
    assign mid_d[j] = (vp == v[j]) ? hp : h;
    assign alw_d[j] = (vp == v[j]) ? (p0 ? 1'b1 : ap) : 1'b0;
  end

  // The views' and midpoints' gated clock: it runs when view_i or view_ok_i differs from what
  // was taken, and for nine word clocks after (the midpoints' stage and a run of up to seven
  // equal views), and under reset, as rafter_lms's does (a simulator that starts with the
  // reset already low sees no falling edge of it). Its enable compares inputs with flops, no
  // arithmetic: the flow's timing of the gate's enable.
  logic clk_m, mid_en, vchg;
  assign vchg   = (view_i != vq_q) || (view_ok_i != okq_q);
  assign mid_en = !rst_ni || vchg || (run_q != '0);
  rafter_icg u_icg_mid (.clk_i, .en_i(mid_en), .clk_o(clk_m));

  always_ff @(posedge clk_m or negedge rst_ni) begin
    if (!rst_ni) begin
      // the first mode's views and midpoints, (j - 4.5) x 1024
      for (int k = 1; k <= 7; k++) vq_q[k] <= 16'((k - 4) * 1024);
      okq_q <= '1;
      for (int j = 1; j <= 8; j++) psel_q[j] <= 8'(1 << (j - 1));
      for (int j = 1; j <= 8; j++) mid_q[j] <= 16'((2 * j - 9) * 512);
      alw_q <= '0;
      run_q <= '0;
      fm_q  <= 1'b1;
    end else begin
      for (int k = 1; k <= 7; k++) vq_q[k] <= view_i[k - 1];
      okq_q <= view_ok_i;
      psel_q <= psel_d;
      mid_q <= mid_d;
      alw_q <= alw_d;
      run_q <= vchg ? 4'd9 : (run_q == '0 ? '0 : run_q - 4'd1);
      fm_q  <= (view_i == FirstViews) && (view_ok_i == 7'h7F);
    end
  end

  // ---- the second mode's K: t(s) registered (tq_q), then t(s) against the eight H_j, K the
  // highest valid index at or below t(s)'s place (kv_q). Its clock runs while the views are
  // not the first mode's (and with the views' clock, so that it has run when they leave the
  // first mode).
  logic [15:0]      hc1_q, hc2_q;     // the taps, copied (one load on the taps' nets)
  logic [3:0][17:0] tq_d, tq_q;
  logic [3:0][3:0]  kv_d, kv_q;
  for (genvar s = 0; s < 4; s++) begin : g_kv
    // written as a sum and differences, so that synthesis shares no negated tap with the
    // floor rule's adders (their path from the taps is the first mode's critical one)
    logic signed [17:0] h1x, h2x;
    assign h1x = 18'(signed'(hc1_q));
    assign h2x = 18'(signed'(hc2_q));
    if (s == 3) begin : g_pp
      assign tq_d[s] = h1x + h2x;
    end else if (s == 2) begin : g_pm
      assign tq_d[s] = h1x - h2x;
    end else if (s == 1) begin : g_mp
      assign tq_d[s] = h2x - h1x;
    end else begin : g_mm
      assign tq_d[s] = -(h1x + h2x);
    end
    // b[j]: t(s) at or above H_j; K the highest valid j with b[j] (the valid ones' b are a
    // thermometer: that is the count), 0 when there is none
    logic [8:1] b, bv;
    for (genvar j = 1; j <= 8; j++) begin : g_cmp
      assign b[j] = alw_q[j] || (signed'(tq_q[s]) >= 18'(signed'(mid_q[j])));
    end
    assign bv = b & {1'b1, okq_q};
    always_comb begin
      kv_d[s] = 4'd0;
      for (int j = 1; j <= 8; j++) begin
        if (bv[j]) kv_d[s] = 4'(j);
      end
    end
  end
  logic clk_v, kv_en;
  assign kv_en = !rst_ni || !fm_q || mid_en;
  rafter_icg u_icg_kv (.clk_i, .en_i(kv_en), .clk_o(clk_v));
  always_ff @(posedge clk_v or negedge rst_ni) begin
    if (!rst_ni) begin
      hc1_q <= '0;
      hc2_q <= '0;
      tq_q  <= '0;
      kv_q  <= '0;
      fm2_q <= 1'b1;
    end else begin
      hc1_q <= h1_i;
      hc2_q <= h2_i;
      tq_q  <= tq_d;
      kv_q  <= kv_d;
      fm2_q <= fm_q;
    end
  end

  // ---- the first mode's K, the floor rule, unchanged: thresholds 4.5 + s1 h1 + s2 h2, floor
  // by an arithmetic shift of 10 bits.
  always_comb begin
    for (int s = 0; s < 4; s++) begin
      logic signed [17:0] t;
      logic signed [7:0]  k;
      t = Half9 + (s[1] ? 18'(signed'(h1_i)) : -18'(signed'(h1_i)))
                + (s[0] ? 18'(signed'(h2_i)) : -18'(signed'(h2_i)));
      k = 8'(t >>> 10);
      if (k < 8'sd0)      thr_d[s] = 4'd0;   // always 1
      else if (k > 8'sd8) thr_d[s] = 4'd8;   // never 1
      else                thr_d[s] = k[3:0];
    end
  end

  // The K of the decisions: the floor rule's while the views taken are the first mode's
  // (there both rules are one), the second mode's otherwise. On the way into the second
  // mode the floor rule stays one word clock longer (fm2_q), until kv_q is made from a t(s)
  // of its own clock; on the way out it returns with fm_q.
  logic [3:0][3:0] k_use;
  assign k_use = (fm_q || fm2_q) ? thr_q : kv_q;

  // Stage 1: speculative decisions and the two halves' chains (generate loops: every index
  // is a constant, which Icarus also needs).
  logic [15:0][3:0] spec;             // spec[n][{d1, d2}]
  for (genvar n = 0; n < 16; n++) begin : g_spec
    for (genvar s = 0; s < 4; s++) begin : g_hyp
      assign spec[n][s] = ({1'b0, word_i[n]} >= k_use[s]);
    end
  end
  for (genvar p = 0; p < 2; p++) begin : g_half
    for (genvar h = 0; h < 4; h++) begin : g_chain
      // d[0] = d[8p - 2], d[1] = d[8p - 1], d[m + 2] = d[8p + m]; split_var: each bit is its
      // own signal for Verilator (the bits depend on one another, the vector does not loop)
      logic [9:0] d /* verilator split_var */;
      assign d[1:0] = 2'(h);          // h = {d[8p - 1], d[8p - 2]}
      for (genvar m = 0; m < 8; m++) begin : g_sel
        assign d[m + 2] = spec[8 * p + m][{d[m + 1], d[m]}];
      end
      assign half_d[p][h] = d[9:2];
    end
  end

  // Stage 2: the previous word's last two decisions pick the first half, and its last two
  // the second.
  logic [7:0] first;
  assign first = half_q[0][{dec_q[15], dec_q[14]}];
  assign dec_d = {half_q[1][{first[7], first[6]}], first};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      thr_q   <= '0;
      half_q  <= '0;
      dec_q   <= '0;
      valid_q <= '0;
    end else begin
      thr_q   <= thr_d;
      half_q  <= half_d;
      dec_q   <= dec_d;
      valid_q <= {valid_q[1:0], 1'b1};
    end
  end

  assign dec_o   = dec_q;
  assign valid_o = valid_q[2];
endmodule
