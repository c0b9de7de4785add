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
// The 16 updates of a word are summed with the taps held over the word (the same as 16
// sample updates to first order in mu). Over the word, with y[n] = 2 code[n] - 7 (the code
// less 3.5, doubled, an odd integer in -7..7),
//   D_k  = sum_n y[n] d[n-k]          (k = 0, 1, 2; -112..112)
//   R_jk = sum_n d[n-j] d[n-k]        ((j, k) = (0, 1), (0, 2), (1, 2); -16..16; R_kk = 16)
// the summed gradients are, in code units,
//   g_0 = D_0 / 2 - 16 A  - R_01 h1 - R_02 h2
//   g_1 = D_1 / 2 - R_01 A - 16 h1  - R_12 h2
//   g_2 = D_2 / 2 - R_02 A - R_12 h1 - 16 h2
// so the word needs three small sums of codes, three counts of agreeing signs, and six
// products of a tap with a 6-bit count, not sixteen errors.
//
// Pipeline (750 MHz word clock): stage 1 registers D and R of the word from rafter_dfe's
// aligned outputs; stage 2 registers g from them and the taps; stage 3 adds g mu to the
// accumulators. The loop (taps -> g -> taps) is two word clocks, against time constants of
// 1 / (16 mu) = 16 words at the large step (shift 8) and 256 at the small one (shift 12).
// Accumulators are the taps with 14 more fractional bits (30 bits, 24 fractional, +-32
// codes): g (10 fractional bits) times 2^-shift is exact for every shift up to 14 and loses
// one bit at 15; they saturate instead of wrapping. The taps seen by the DFE and the
// registers are the top 16 bits (10 fractional).
// A register write (wr_*_i) sets a tap and wins over an update in the same clock.
module rafter_lms (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             en_i,       // update the taps from this word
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

  localparam int unsigned AccW = 30;      // Q24: the 16-bit Q10 tap and 14 more bits
  localparam int unsigned Frac = 14;      // accumulator bits below the tap's LSB
  localparam int unsigned GW   = 25;      // g in Q10: |g| < 56 + 16 x 32 + 2 x 16 x 32 codes
  localparam logic signed [AccW-1:0] AccMax = {1'b0, {(AccW-1){1'b1}}};
  localparam logic signed [AccW-1:0] AccMin = {1'b1, {(AccW-1){1'b0}}};

  logic signed [AccW-1:0] h1_q, h2_q, lvl_q;
  logic signed [7:0]      d0_d, d1_d, d2_d, d0_q, d1_q, d2_q;      // D_k
  logic signed [5:0]      r01_d, r02_d, r12_d, r01_q, r02_q, r12_q; // R_jk
  logic signed [GW-1:0]   g0_d, g1_d, g2_d, g0_q, g1_q, g2_q;
  logic                   en1_q, en2_q;
  logic [3:0]             shift1_q, shift2_q;

  assign h1_o  = h1_q[AccW-1:Frac];
  assign h2_o  = h2_q[AccW-1:Frac];
  assign lvl_o = lvl_q[AccW-1:Frac];

  // Stage 1: the word's correlations. x[n + 2] = d[n]; x[1] = d[-1], x[0] = d[-2]; a bit 1 is
  // d = +1.
  always_comb begin
    logic [17:0]       x;
    logic signed [4:0] y;
    logic [4:0]        e01, e02, e12;   // agreeing signs, 0..16
    x   = {dec_i, hist_i[1], hist_i[0]};
    d0_d = '0;
    d1_d = '0;
    d2_d = '0;
    e01 = '0;
    e02 = '0;
    e12 = '0;
    for (int n = 0; n < 16; n++) begin
      y    = 5'(signed'({2'b00, code_i[n]}) * 5'sd2 - 5'sd7);
      d0_d = x[n + 2] ? d0_d + 8'(y) : d0_d - 8'(y);
      d1_d = x[n + 1] ? d1_d + 8'(y) : d1_d - 8'(y);
      d2_d = x[n]     ? d2_d + 8'(y) : d2_d - 8'(y);
      e01  = e01 + {4'd0, x[n + 2] ~^ x[n + 1]};
      e02  = e02 + {4'd0, x[n + 2] ~^ x[n]};
      e12  = e12 + {4'd0, x[n + 1] ~^ x[n]};
    end
    r01_d = signed'({1'b0, e01}) * 6'sd2 - 6'sd16;
    r02_d = signed'({1'b0, e02}) * 6'sd2 - 6'sd16;
    r12_d = signed'({1'b0, e12}) * 6'sd2 - 6'sd16;
  end

  // Stage 2: the summed gradients in Q10 (D / 2 in Q10 is D x 2^9).
  function automatic logic signed [GW-1:0] grad(input logic signed [7:0] dk,
                                                input logic signed [15:0] tk,
                                                input logic signed [5:0] ra,
                                                input logic signed [15:0] ta,
                                                input logic signed [5:0] rb,
                                                input logic signed [15:0] tb);
    grad = (GW'(dk) <<< 9) - (GW'(tk) <<< 4) - GW'(ra) * GW'(ta) - GW'(rb) * GW'(tb);
  endfunction

  always_comb begin
    g0_d = grad(d0_q, signed'(lvl_o), r01_q, signed'(h1_o),  r02_q, signed'(h2_o));
    g1_d = grad(d1_q, signed'(h1_o),  r01_q, signed'(lvl_o), r12_q, signed'(h2_o));
    g2_d = grad(d2_q, signed'(h2_o),  r02_q, signed'(lvl_o), r12_q, signed'(h1_o));
  end

  // Stage 3: acc + g x 2^(Frac - shift), saturated.
  function automatic logic signed [AccW-1:0] step(input logic signed [AccW-1:0] acc,
                                                  input logic signed [GW-1:0] g,
                                                  input logic [3:0] shift);
    logic signed [GW+Frac:0]  inc;
    logic signed [GW+Frac+1:0] nxt;
    inc = ((GW+Frac+1)'(g) <<< Frac) >>> shift;
    nxt = (GW+Frac+2)'(acc) + (GW+Frac+2)'(inc);
    if (nxt > (GW+Frac+2)'(AccMax))      step = AccMax;
    else if (nxt < (GW+Frac+2)'(AccMin)) step = AccMin;
    else                                 step = nxt[AccW-1:0];
  endfunction

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      h1_q     <= '0;
      h2_q     <= '0;
      lvl_q    <= {LevelReset, {Frac{1'b0}}};
      d0_q     <= '0;
      d1_q     <= '0;
      d2_q     <= '0;
      r01_q    <= '0;
      r02_q    <= '0;
      r12_q    <= '0;
      g0_q     <= '0;
      g1_q     <= '0;
      g2_q     <= '0;
      en1_q    <= 1'b0;
      en2_q    <= 1'b0;
      shift1_q <= '0;
      shift2_q <= '0;
    end else begin
      d0_q     <= d0_d;
      d1_q     <= d1_d;
      d2_q     <= d2_d;
      r01_q    <= r01_d;
      r02_q    <= r02_d;
      r12_q    <= r12_d;
      g0_q     <= g0_d;
      g1_q     <= g1_d;
      g2_q     <= g2_d;
      en1_q    <= en_i;
      en2_q    <= en1_q;
      shift1_q <= shift_i;
      shift2_q <= shift1_q;
      if (wr_h1_i)     h1_q  <= {wdata_i, {Frac{1'b0}}};
      else if (en2_q)  h1_q  <= step(h1_q, g1_q, shift2_q);
      if (wr_h2_i)     h2_q  <= {wdata_i, {Frac{1'b0}}};
      else if (en2_q)  h2_q  <= step(h2_q, g2_q, shift2_q);
      if (wr_lvl_i)    lvl_q <= {wdata_i, {Frac{1'b0}}};
      else if (en2_q)  lvl_q <= step(lvl_q, g0_q, shift2_q);
    end
  end
endmodule
