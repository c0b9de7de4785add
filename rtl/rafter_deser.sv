// rafter_deser: 8:16 of the lane's codes, from ckw (clk_i, 1.5 GHz) to the 750 MHz word.
//
// Two ckw periods of eight codes make one word of sixteen, the older period at indices 0..7.
// Every flop of clk_i here is a falling-edge flop:
//   clk_i falling: in_q <= code_i. The lane's demultiplexers change their outputs just after
//                  ckw rises (8.0 to 17.4 ps at the pin, flow/rafter_core.sdc), so the falling
//                  edge, half a ckw period later, takes each period once, in the middle of it
//                  (its hold against the next change is also half a period, where a rising-edge
//                  capture had the clock tree's latency against 8 ps); prev_q <= in_q.
//   clk_i falling, every other one (phase_q = 0, the one before the divided clock rises):
//                  pair_q <= {in_q, prev_q}. This is the crossing into the divided domain:
//                  launched from a falling edge (flow notes: rising-edge launches missed hold
//                  by about 200 ps at slow, through the divided clock's later tree), pair_q is
//                  stable from half a ckw period before the divided edge to one and a half
//                  after it, which holds against the divided tree's later arrival.
//   divided rising: word_o <= pair_q.
// phase_q toggles at every falling edge and is reset with the divider (rst_fast_ni): the
// first falling edge after the release, which comes before the divider's first rising edge,
// loads pair_q. The enable is a falling-edge flop into falling-edge flops, a whole ckw period;
// in 7b7fae2 it came from the divider's rising-edge phase flop, a half-cycle path of fanout 48
// that was the setup-critical path (-8.4 ps at SS before placement, the review of 7b7fae2).
// Hold at word_q: the flow's timer does not see the enable (it is data), so it checks each
// pair bit against the falling edge half a period after the divided edge, as if pair_q loaded
// at every falling edge; with the clock gates the word clock's tree is about 490 ps later than
// clk_i's at SS (CTS balances the plain word-clock sinks to the gated trees), and the flow
// puts about 350 hold buffers on the 48 word bits (helper runs flow-2, without the enable, and
// flow-3, with it; doc/failures.md). In silicon the pair stands for one and a half periods
// after the divided edge, so a multicycle hold exception from pair_q to word_q would be true
// for this form (an SDC decision, not taken here); the form without the enable (72 flops of
// clk_i, helper run flow-2) would need the buffers.
// The words hold the same two periods as in 7b7fae2 (in_q and prev_q hold what its rising-edge
// new_q and old_q held at each falling edge).
// in_q, prev_q and pair_q have no reset (fewer cells and tie cells): they run on clk_i during
// the reset too and hold codes before word_q, which is reset, takes them.
// The pairing of ckw periods into words is fixed by the divider's phase after reset; the DFE
// and the checker do not depend on it.
module rafter_deser (
  input  logic             clk_i,
  input  logic             rst_fast_ni,  // clk_i domain reset (the divider's)
  input  logic             clk_word_i,   // the divided clock
  input  logic             rst_word_ni,  // divided-domain reset
  input  logic [7:0][2:0]  code_i,       // index 0 the oldest (a0 b0 a1 b1 a2 b2 a3 b3)
  output logic [15:0][2:0] word_o        // index 0 the oldest
);
  logic [7:0][2:0]  in_q, prev_q;
  logic [15:0][2:0] pair_q, word_q;
  logic             phase_q;

  always_ff @(negedge clk_i or negedge rst_fast_ni) begin
    if (!rst_fast_ni) begin
      phase_q <= 1'b0;
    end else begin
      phase_q <= ~phase_q;
    end
  end

  always_ff @(negedge clk_i) begin
    in_q   <= code_i;
    prev_q <= in_q;
    if (!phase_q) pair_q <= {in_q, prev_q};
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
