// rafter_deser: 8:16 of the lane's codes, from ckw (clk_i, 1.5 GHz) to the 750 MHz word.
//
// Two ckw periods of eight codes make one word of sixteen, the older period at indices 0..7.
// Every code flop of clk_i is a falling-edge flop:
//   clk_i falling: in_q <= code_i. The lane's demultiplexers change their outputs just after
//                  ckw rises (8.0 to 17.4 ps at the pin, flow/rafter_core.sdc), so the falling
//                  edge, half a ckw period later, takes each period once, in the middle of it
//                  (its hold against the next change is also half a period, where a rising-edge
//                  capture had the clock tree's latency against 8 ps);
//                  new_q <= in_q; old_q <= new_q.
//   divided rising: word_o <= {new_q, old_q}. This is the crossing into the divided domain:
//                  launched from a falling edge (flow notes: rising-edge launches missed hold
//                  by about 200 ps at slow, through the divided clock's later tree), new_q and
//                  old_q are stable from half a ckw period before the divided edge to half a
//                  period after it, which holds against the divided tree's later arrival (about
//                  240 ps more than clk_i's at SS in the flow notes).
// At each divided edge word_o takes the same two periods as before (the review of 7b7fae2):
// new_q and old_q hold what the rising-edge new_q and old_q held, and the word the same
// {new_q, old_q} that a falling-edge pair_q had taken from them in the cycle before the
// divided clock rose. That pair_q loaded only then (phase_i = 0): its enable, from a
// rising-edge flop into 48 falling-edge muxes, was the setup-critical half-cycle path
// (-8.4 ps at SS before placement). Now 72 flops run on clk_i (were 96: 48 rising, 48 falling
// behind muxes), no half-cycle path is left inside, and no enable.
// Hold at word_q: with the clock gates the word clock's tree is about 490 ps later than clk_i's
// at SS (CTS balances the plain word-clock sinks to the gated trees), half a period of hold
// is short of it, and the flow puts about 350 hold buffers on the 48 word bits (helper run
// flow-2; doc/failures.md). A pair enabled at every other falling edge (stable for one and a
// half periods, 3615c00) did not remove them: the timer does not see an enable, which is data.
// in_q, new_q and old_q have no reset (fewer cells and tie cells): they run on clk_i during
// the reset too and hold codes before word_q, which is reset, takes them.
// The pairing of ckw periods into words is fixed by the divider's phase after reset; the DFE
// and the checker do not depend on it.
module rafter_deser (
  input  logic             clk_i,
  input  logic             clk_word_i,   // the divided clock
  input  logic             rst_word_ni,  // divided-domain reset
  input  logic [7:0][2:0]  code_i,       // index 0 the oldest (a0 b0 a1 b1 a2 b2 a3 b3)
  output logic [15:0][2:0] word_o        // index 0 the oldest
);
  logic [7:0][2:0]  in_q, new_q, old_q;
  logic [15:0][2:0] word_q;

  always_ff @(negedge clk_i) begin
    in_q  <= code_i;
    new_q <= in_q;
    old_q <= new_q;
  end

  always_ff @(posedge clk_word_i or negedge rst_word_ni) begin
    if (!rst_word_ni) begin
      word_q <= '0;
    end else begin
      word_q <= {new_q, old_q};
    end
  end

  assign word_o = word_q;
endmodule
