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
// "code >= floor(T) + 1"). While the views are the first mode's the DFE decides on that
// rule's own K (thr_q: the same logic as before, registered one word clock after h1_i, h2_i),
// so the first mode is bit for bit and clock for clock what it was; the nearest-view K of the
// second mode comes from a scan of its own (the flow meets the floor rule's path with little
// to spare: the CI run of 455065c, 52 ps, u_lms.h2_o[1] to u_dfe.thr_q[1]).
//
// The second mode's K: a scan, one candidate a word clock. The taps move slowly in the second
// mode (ADAPT2's mu is 2^-12 code a word, and nothing else moves them there), so K is made in
// turn, not in parallel: rows r = 0..3 of eight word clocks each, row r for the hypothesis
// s = 3, 0, 2, 1 with t(s) in t_q (row 0's h1 + h2 and row 2's h1 - h2 from the taps at the
// last clock of the row before, one 18-bit addition whose sign select is a flop of its own,
// nsub_q; rows 1 and 3 the negation of the row before);
// in row r the clock c = 0..7 tests candidate j = c + 1 (c_q one-hot; j = 8 the virtual one
// at +4 codes; its view and validity, clamped, taken into vj_q, okj_q at the clock before,
// since rafter_place's views come through its state decode, which in front of the test was
// 18 ps short in the flow's synthesis, `flow/flow.py syn --cores 2` with this block at
// a3eb993): with V_p the view of the last valid candidate below j (vp_q, -4 codes at the
// row's start, the virtual index 0) and b_p its result (bp_q, 1 at the start: index 0 counts
// always), a valid j has b_j = b_p when V_j = V_p (it wins every tie with p) and otherwise
// b_j = (2 t - V_p - V_j >= 0), i.e. t >= H_j (one 17-bit sum, exact); kac_q keeps the
// highest valid j < 8 with b_j, and the row's last clock writes K[s] = 8 when b_8, else kac_q,
// into tab_q. Every view is clamped to +-8 codes first (a view beyond them only ever meets
// midpoints on its own side of +-4 codes, where this changes no comparison among views within
// +-4 codes); t is not (its clamp after the addition was the path that the flow's synthesis
// missed by 187 ps, `flow/flow.py syn --cores 2` with this block at 40240f7). A refresh of all four
// rows takes 32 word clocks. The scan's flops have a gated clock (rafter_icg) that runs while fm_q
// is low (the views taken at the last clock are not the first mode's): in the first mode it does
// not run after reset.
//   fm_q    the views are the first mode's, all valid (registered from view_i, view_ok_i);
//   tv_q    a whole refresh made since fm_q fell: set at the end of a row 3 that follows
//           another row 3's end (fresh_q) with fm_q low throughout, cleared while fm_q.
//   thr_q   the floor rule's K from h1_i, h2_i (the first mode's, unchanged).
//   K of the decisions: thr_q while fm_q or !tv_q (the views left the first mode less than a
//           refresh ago: no comparator's trim has moved yet, rafter_place's Lead), tab_q
//           otherwise. Latency: a change of the views is in every row of tab_q at most
//           40 word clocks later, one of the taps at most 48 (rows 1 and 3 negate the t of
//           the row before), and tv_q rises at most 66
//           word clocks after the views leave the first mode; rafter_place moves a switch
//           step's trims 72 word clocks after its views leave the choice. tb/place_bench.py
//           holds K to flash2.dfe_table whenever the views and the taps stood 72 word clocks
//           and ascend within +-4 codes, and clock by clock to the scan as written.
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
// u_dfe's power in TRAINED came out higher, not lower).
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
  // the first mode's views, (k - 4) x 1024 at [k - 1] (flat: Icarus has no packed-array
  // parameters)
  localparam logic [111:0] FirstViews = {16'sd3072, 16'sd2048, 16'sd1024, 16'sd0,
                                         -16'sd1024, -16'sd2048, -16'sd3072};

  logic [3:0][3:0]         thr_d, thr_q;       // K for s = {d1, d2} = 0..3
  logic [1:0][3:0][7:0]    half_d, half_q;     // [half][start history][code in the half]
  logic [15:0]             dec_d, dec_q;
  logic [2:0]              valid_q;            // pipeline fill after reset

  // ---- the second mode's K: the scan (see the header). Row r = 0..3 takes the hypothesis
  // s = 3, 0, 2, 1 (RowS); within a row the clock c = 0..7 takes the candidate j = c + 1.
  localparam logic signed [14:0] Lim = 15'sd8192;       // the clamp of the views
  localparam logic [7:0] RowS = {2'd1, 2'd2, 2'd0, 2'd3};   // s of row r at [2r + 1 : 2r]
  logic [1:0]              r_q;                // the row
  logic [7:0]              c_q;                // the candidate: bit j - 1 (one-hot)
  logic signed [17:0]      t_q;                // t(s) of the row
  logic                    nsub_q;             // the next load from the taps is h1 - h2
  logic signed [14:0]      vp_q;               // the view of the last valid candidate
  logic                    bp_q;               // its b
  logic [2:0]              kac_q;              // the highest valid j < 8 with b so far
  logic [3:0][3:0]         tab_q;              // K[s]
  logic                    fm_q;               // the views are the first mode's, all valid
  logic                    fresh_q, tv_q;      // a row 0 loaded / a refresh made in the mode

  function automatic logic signed [14:0] clamp15(input logic signed [17:0] x);
    if (x > 18'sd8192)       clamp15 = Lim;
    else if (x < -18'sd8192) clamp15 = -Lim;
    else                     clamp15 = x[14:0];
  endfunction

  // the candidate's view and validity, taken a word clock before its test (vj_q, okj_q: the
  // views come from rafter_place's state decode; j = 8 the virtual one at +4 codes): at
  // clock c the candidate of clock c + 1
  logic signed [14:0] vj_q, vj_d;
  logic               okj_q, okj_d;
  logic signed [14:0] vj;
  logic               okj, eqj, gej, bj;
  always_comb begin
    vj_d  = c_q[6] ? 15'sd4096 : '0;
    okj_d = c_q[6];
    for (int k = 0; k < 7; k++) begin
      vj_d  = vj_d | (c_q[(k + 7) % 8] ? clamp15(18'(signed'(view_i[k]))) : '0);
      okj_d = okj_d | (c_q[(k + 7) % 8] & view_ok_i[k]);
    end
  end
  assign vj  = vj_q;
  assign okj = okj_q;
  // t >= ceil((V_p + V_j) / 2), i.e. 2 t - V_p - V_j >= 0, exact: with |V_p + V_j| <= 2^14,
  // a t of 2^14 or more in size decides by its sign alone, and a smaller one in a 17-bit sum
  // of its low 15 bits
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [16:0] q;
  /* verilator lint_on UNUSEDSIGNAL */
  logic               tbig;
  assign q    = {t_q[14], t_q[14:0], 1'b0} - 17'(vp_q) - 17'(vj);
  assign tbig = (t_q[17:14] != 4'b0000) && (t_q[17:14] != 4'b1111);
  assign gej  = tbig ? !t_q[17] : !q[16];
  assign eqj = (vp_q == vj);
  assign bj  = eqj ? bp_q : gej;

  // the next row's t: rows 0 and 2 from the taps (h1 + h2, h1 - h2), rows 1 and 3 the
  // negation of the row before (-(h1 + h2), h2 - h1)
  logic signed [17:0] tsum;
  logic signed [17:0] tnext;
  always_comb begin
    tsum = 18'(signed'(h1_i)) + (nsub_q ? ~18'(signed'(h2_i)) : 18'(signed'(h2_i)))
         + 18'(nsub_q);
    tnext = r_q[0] ? tsum : -t_q;
  end
  // (row r = 3 loads row 0's t = h1 + h2 and row 1 row 2's t = h1 - h2: r_q[0] set; rows 0
  // and 2 load the negation)

  logic [2:0] jn;                      // j of the candidate (1..7; 0 at j = 8, unused)
  always_comb begin
    jn = '0;
    for (int k = 0; k < 7; k++) jn = jn | (c_q[k] ? 3'(k + 1) : 3'd0);
  end
  logic clk_v, scan_en, row_end;
  assign scan_en = !rst_ni || !fm_q;
  assign row_end = c_q[7];
  rafter_icg u_icg_scan (.clk_i, .en_i(scan_en), .clk_o(clk_v));
  always_ff @(posedge clk_v or negedge rst_ni) begin
    if (!rst_ni) begin
      r_q   <= '0;
      c_q   <= 8'd1;
      vj_q  <= '0;
      okj_q <= 1'b0;
      t_q   <= '0;
      nsub_q <= 1'b0;
      vp_q  <= -15'sd4096;
      bp_q  <= 1'b1;
      kac_q <= '0;
      tab_q <= '0;
    end else begin
      c_q <= {c_q[6:0], c_q[7]};
      vj_q  <= vj_d;
      okj_q <= okj_d;
      nsub_q <= (r_q == 2'd1);
      if (row_end) begin
        tab_q[RowS[2 * r_q +: 2]] <= bj ? 4'd8 : {1'b0, kac_q};
        r_q   <= r_q + 2'd1;
        t_q   <= tnext;
        vp_q  <= -15'sd4096;
        bp_q  <= 1'b1;
        kac_q <= '0;
      end else if (okj) begin
        vp_q <= vj;
        bp_q <= bj;
        if (bj) kac_q <= jn;
      end
    end
  end
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fm_q    <= 1'b1;
      fresh_q <= 1'b0;
      tv_q    <= 1'b0;
    end else begin
      fm_q <= (view_i == FirstViews) && (view_ok_i == 7'h7F);
      if (fm_q) begin
        fresh_q <= 1'b0;
        tv_q    <= 1'b0;
      end else if (row_end && r_q == 2'd3) begin
        fresh_q <= 1'b1;
        if (fresh_q) tv_q <= 1'b1;
      end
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

  // The K of the decisions: the floor rule's while the views are the first mode's or no
  // refresh has been made since they left it, the scan's table otherwise.
  logic [3:0][3:0] k_use;
  assign k_use = (fm_q || !tv_q) ? thr_q : tab_q;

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
