// rafter_lms: sign-sign LMS of the DFE taps h1, h2 and the data level A.
//
// With d = +-1 the decisions of rafter_dfe and the codes they decided,
//   e[n] = code[n] - 3.5 - A d[n] - h1 d[n-1] - h2 d[n-2]
//   h_k += mu sgn(e[n]) d[n-k],   A += mu sgn(e[n]) d[n],   mu = 2^-shift_i codes a sample.
// sgn(e) uses the integer-threshold form of rafter_dfe: for each of the eight sign patterns
// (d, d1, d2) KE = clamp(floor(3.5 + A d + h1 d1 + h2 d2) + 1, 0, 8), and sgn(e) = +1 when
// code >= KE (e = 0 can only happen for an integer threshold and counts as -1).
// The 16 updates of a word are summed: each tap moves by mu times a sum in -16..16 once a
// word clock, the same as 16 sample updates with the taps held over the word.
//
// Pipeline: thr_q (KE from the taps) | sums of the sign products over the word, sum_q |
// accumulators acc_q. The loop is slow (three word clocks) against the time constants of a
// few hundred words that the step sizes give, so it does not disturb convergence.
// Accumulators have 16 fractional bits (22 bits, +-32 codes): the smallest step, shift 15
// (2^-15 code), is still two accumulator LSBs a sample; they saturate instead of wrapping. The taps
// seen by the DFE and the registers are the top 16 bits (10 fractional).
// A register write (wr_*_i) sets a tap and wins over an update in the same clock.
module rafter_lms (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             en_i,       // update the taps this word
  input  logic [3:0]       shift_i,    // mu = 2^-shift_i codes a sample
  input  logic [15:0]      dec_i,      // decisions, index 0 the oldest
  input  logic [15:0][2:0] code_i,     // the codes they decided
  input  logic [1:0]       hist_i,     // {d[-1], d[-2]}
  input  logic             wr_h1_i,
  input  logic             wr_h2_i,
  input  logic             wr_lvl_i,
  input  logic [15:0]      wdata_i,
  output logic [15:0]      h1_o,
  output logic [15:0]      h2_o,
  output logic [15:0]      lvl_o
);
  import rafter_pkg::*;

  localparam int unsigned AccW = 22;
  localparam logic signed [AccW-1:0] AccMax = {1'b0, {(AccW-1){1'b1}}};
  localparam logic signed [AccW-1:0] AccMin = {1'b1, {(AccW-1){1'b0}}};
  localparam logic signed [18:0] Half7 = 19'sd3584;

  logic signed [AccW-1:0] h1_q, h2_q, lvl_q;
  logic [7:0][3:0]        thr_d, thr_q;         // KE 0..8, index {d, d1, d2}
  logic signed [5:0]      sum0_d, sum1_d, sum2_d, sum0_q, sum1_q, sum2_q;  // -16..16
  logic                   en1_q;
  logic [3:0]             shift1_q;

  assign h1_o  = h1_q[AccW-1:6];
  assign h2_o  = h2_q[AccW-1:6];
  assign lvl_o = lvl_q[AccW-1:6];

  // Error thresholds from the taps (19 bits: 3.5 + 3 x (+-32 codes)).
  always_comb begin
    for (int s = 0; s < 8; s++) begin
      logic signed [18:0] t;
      logic signed [7:0]  k;
      t = Half7 + (s[2] ? 19'(signed'(lvl_o)) : -19'(signed'(lvl_o)))
                + (s[1] ? 19'(signed'(h1_o))  : -19'(signed'(h1_o)))
                + (s[0] ? 19'(signed'(h2_o))  : -19'(signed'(h2_o)));
      k = 8'(t >>> 10) + 8'sd1;
      if (k < 8'sd0)      thr_d[s] = 4'd0;
      else if (k > 8'sd8) thr_d[s] = 4'd8;
      else                thr_d[s] = k[3:0];
    end
  end

  // Sign products over the word, counted: sum = 2 x (number of +1) - 16.
  always_comb begin
    logic [17:0] x;        // x[n + 2] = d[n]; x[1] = d[-1], x[0] = d[-2]
    logic [4:0]  c0, c1, c2;
    x  = {dec_i, hist_i[1], hist_i[0]};
    c0 = '0;
    c1 = '0;
    c2 = '0;
    for (int n = 0; n < 16; n++) begin
      logic pos;
      pos = ({1'b0, code_i[n]} >= thr_q[{x[n+2], x[n+1], x[n]}]);
      c0  = c0 + {4'd0, pos ~^ x[n+2]};
      c1  = c1 + {4'd0, pos ~^ x[n+1]};
      c2  = c2 + {4'd0, pos ~^ x[n]};
    end
    sum0_d = signed'({1'b0, c0}) * 6'sd2 - 6'sd16;
    sum1_d = signed'({1'b0, c1}) * 6'sd2 - 6'sd16;
    sum2_d = signed'({1'b0, c2}) * 6'sd2 - 6'sd16;
  end

  // acc + sum x 2^(16 - shift), saturated.
  function automatic logic signed [AccW-1:0] step(input logic signed [AccW-1:0] acc,
                                                  input logic signed [5:0] sum,
                                                  input logic [3:0] shift);
    logic signed [AccW+1:0] inc, nxt;
    inc = (AccW+2)'(sum) <<< (5'd16 - {1'b0, shift});
    nxt = (AccW+2)'(acc) + inc;
    if (nxt > (AccW+2)'(AccMax))      step = AccMax;
    else if (nxt < (AccW+2)'(AccMin)) step = AccMin;
    else                              step = nxt[AccW-1:0];
  endfunction

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      h1_q     <= '0;
      h2_q     <= '0;
      lvl_q    <= {LevelReset, 6'd0};
      thr_q    <= '0;
      sum0_q   <= '0;
      sum1_q   <= '0;
      sum2_q   <= '0;
      en1_q    <= 1'b0;
      shift1_q <= '0;
    end else begin
      thr_q    <= thr_d;
      sum0_q   <= sum0_d;
      sum1_q   <= sum1_d;
      sum2_q   <= sum2_d;
      en1_q    <= en_i;
      shift1_q <= shift_i;
      if (wr_h1_i)     h1_q  <= {wdata_i, 6'd0};
      else if (en1_q)  h1_q  <= step(h1_q, sum1_q, shift1_q);
      if (wr_h2_i)     h2_q  <= {wdata_i, 6'd0};
      else if (en1_q)  h2_q  <= step(h2_q, sum2_q, shift1_q);
      if (wr_lvl_i)    lvl_q <= {wdata_i, 6'd0};
      else if (en1_q)  lvl_q <= step(lvl_q, sum0_q, shift1_q);
    end
  end
endmodule
