// rafter_deser: 8:16 of the lane's codes, from ckw (clk_i, 1.5 GHz) to the 750 MHz word.
//
// Two ckw periods of eight codes make one word of sixteen, the older period at indices 0..7.
//   clk_i rising:  new_q <= code_i (the lane's demultiplexers change just after ckw rises,
//                  so each period is taken once, a whole ckw period after it left the lane);
//                  old_q <= new_q.
//   clk_i falling, every one: pair_q <= {new_q, old_q}. This is the crossing into the divided
//                  domain: launched from a falling edge (flow notes: rising-edge launches
//                  missed hold by about 200 ps at slow, through the divided clock's later
//                  tree), pair_q is stable from half a ckw period before the divided edge to
//                  half a period after it, which holds against the divided tree's later
//                  arrival (about 240 ps more than clk_i's at SS in the flow notes).
//                  It used to load only in the cycle before the divided clock rises
//                  (phase_i = 0), stable for one and a half periods after the edge; that
//                  enable, from a rising-edge flop into 48 falling-edge muxes, was the
//                  setup-critical half-cycle path (-8.4 ps at SS before placement, the review
//                  of 7b7fae2). At the divided edge pair_q holds the same pair either way.
//   divided rising: word_o <= pair_q.
// new_q, old_q and pair_q have no reset (fewer cells and tie cells): they run on clk_i during
// the reset too and hold codes before word_q, which is reset, takes them.
// The pairing of ckw periods into words is fixed by the divider's phase after reset; the DFE
// and the checker do not depend on it.
module rafter_deser (
  input  logic            clk_i,
  input  logic            clk_word_i,   // the divided clock
  input  logic            rst_word_ni,  // divided-domain reset
  input  logic [7:0][2:0] code_i,       // index 0 the oldest (a0 b0 a1 b1 a2 b2 a3 b3)
  output logic [15:0][2:0] word_o       // index 0 the oldest
);
  logic [7:0][2:0]  new_q, old_q;
  logic [15:0][2:0] pair_q, word_q;

  always_ff @(posedge clk_i) begin
    new_q <= code_i;
    old_q <= new_q;
  end

  always_ff @(negedge clk_i) begin
    pair_q <= {new_q, old_q};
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
