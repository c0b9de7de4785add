// rafter_deser: 8:16 of the lane's codes, from ckw (clk_i, 1.5 GHz) to the 750 MHz word.
//
// Two ckw periods of eight codes make one word of sixteen, the older period at indices 0..7.
//   clk_i rising:  new_q <= code_i (the lane's demultiplexers change just after ckw rises,
//                  so each period is taken once, a whole ckw period after it left the lane);
//                  old_q <= new_q.
//   clk_i falling, in the cycle before the divided clock rises (phase_i = 0):
//                  pair_q <= {new_q, old_q}. This is the crossing into the divided domain:
//                  launched from a falling edge (flow notes: rising-edge launches missed hold
//                  by about 200 ps at slow, through the divided clock's later tree), pair_q is
//                  stable from half a ckw period before the divided edge to one and a half
//                  after it.
//   divided rising: word_o <= pair_q.
// The pairing of ckw periods into words is fixed by the divider's phase after reset; the DFE
// and the checker do not depend on it.
module rafter_deser (
  input  logic            clk_i,
  input  logic            rst_fast_ni,  // clk_i domain reset
  input  logic            phase_i,      // rafter_clkdiv2 phase_o
  input  logic            clk_word_i,   // the divided clock
  input  logic            rst_word_ni,  // divided-domain reset
  input  logic [7:0][2:0] code_i,       // index 0 the oldest (a0 b0 a1 b1 a2 b2 a3 b3)
  output logic [15:0][2:0] word_o       // index 0 the oldest
);
  logic [7:0][2:0]  new_q, old_q;
  logic [15:0][2:0] pair_q, word_q;

  always_ff @(posedge clk_i or negedge rst_fast_ni) begin
    if (!rst_fast_ni) begin
      new_q <= '0;
      old_q <= '0;
    end else begin
      new_q <= code_i;
      old_q <= new_q;
    end
  end

  always_ff @(negedge clk_i or negedge rst_fast_ni) begin
    if (!rst_fast_ni) begin
      pair_q <= '0;
    end else if (!phase_i) begin
      pair_q <= {new_q, old_q};
    end
  end

  always_ff @(posedge clk_word_i or negedge rst_word_ni) begin
    if (!rst_word_ni) begin
      word_q <= '0;
    end else begin
      word_q <= pair_q;
    end
  end

  assign word_o = word_q;
endmodule
