// rafter_dfe: 2-tap loop-unrolled decision-feedback equaliser over the 16 codes of a word.
//
// Decision rule (code units, d = +1 for a decided 1, -1 for a 0):
//   decide 1 when code[n] - 3.5 - h1 d[n-1] - h2 d[n-2] > 0.
// Since a code is an integer, "code > T" is "code >= floor(T) + 1 = floor(T + 1)" for any
// real T, so each of the four thresholds T(d1, d2) = 3.5 + h1 d1 + h2 d2 becomes a 4-bit
// integer K = clamp(floor(4.5 + h1 d1 + h2 d2), 0, 8), computed from the tap registers one
// word clock ahead (a registered stage: the adders sit outside the feedback path, and taps
// change slowly).
//
// Pipeline (750 MHz word clock):
//   thr_q   the four K, registered from h1_i, h2_i.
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
  output logic [15:0]      dec_o,    // index 0 the oldest
  output logic             valid_o   // the pipeline has filled since reset (the first words
                                     // hold the codes of the reset period)
);
  // 4.5 codes in the tap format; T needs 18 bits: 4.5 + 2 x (+-32 codes).
  localparam logic signed [17:0] Half9 = 18'sd4608;

  logic [3:0][3:0]         thr_d, thr_q;       // K for s = {d1, d2} = 0..3
  logic [1:0][3:0][7:0]    half_d, half_q;     // [half][start history][code in the half]
  logic [15:0]             dec_d, dec_q;
  logic [2:0]              valid_q;            // pipeline fill after reset

  // Thresholds: 4.5 + s1 h1 + s2 h2, floor by an arithmetic shift of 10 bits.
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

  // Stage 1: speculative decisions and the two halves' chains (generate loops: every index
  // is a constant, which Icarus also needs).
  logic [15:0][3:0] spec;             // spec[n][{d1, d2}]
  for (genvar n = 0; n < 16; n++) begin : g_spec
    for (genvar s = 0; s < 4; s++) begin : g_hyp
      assign spec[n][s] = ({1'b0, word_i[n]} >= thr_q[s]);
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
