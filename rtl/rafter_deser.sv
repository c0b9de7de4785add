// rafter_deser: 8:16 of the lane's codes, from ckw (clk_i, 1.5 GHz) to the 750 MHz word.
//
// Two ckw periods of eight codes make one word of sixteen, the older period at indices 0..7.
// Every code flop of clk_i is a falling-edge flop. The lane's demultiplexers change their
// outputs just after ckw rises (8.0 to 17.4 ps at the pin, flow/rafter_core.sdc), so a falling
// edge, half a ckw period later, takes each period once, in the middle of it (its hold against
// the next change is also half a period, where a rising-edge capture had the clock tree's
// latency against 8 ps). With T a rising edge of the divided clock, E1 the falling edge of
// clk_i half a ckw period before it and E0 the one before that (one and a half periods before
// T):
//   every falling edge: in_q <= code_i (24 flops). At E1 it holds the period taken at E0.
//   at E1 only (load_q): pair_q <= {code_i, in_q} (48 flops behind muxes): the period of E1
//                  and the one of E0.
//   divided rising (T): word_q <= pair_q. This is the crossing into the divided domain.
// Setup: from E1 to T, half a ckw period, as every falling-edge launch into the divided domain
// has; the divided clock's tree arrives later than clk_i's (see Hold), which adds to it.
// Hold: pair_q next changes at the E1 before the next divided edge, two ckw periods after the
// last load, one and a half periods after T. The flow's clock gates make the divided clock's
// tree about 490 ps later than clk_i's at SS (CTS balances the plain word-clock sinks to the
// gated trees: doc/failures.md), more than the half period that a pair loaded at every falling
// edge leaves; the flow then put hold buffers on the 48 word bits (the CI run of 15aedce: 336 of
// its 357 hold buffers, and the 357 took 0.175 mW in TRAINED at the logic bench's activity). The
// timer does not see that an enable holds pair_q for two periods (an enable is data), so
// flow/rafter_core.sdc says it: a multicycle hold of one clk_i period from pair_q to word_q,
// which moves the hold check from the falling edge after T to the one after that (one and a
// half periods after T). The simulation check below holds the RTL to it: at every rising edge
// of the divided clock out of reset, the pair loaded at E1 and not at E0.
// load_q: the divider's phase (rafter_clkdiv2 phase_o: high in the clk_i period after each
// rising edge of the divided clock, low in the one before it) taken at every falling edge. At
// E0 the phase is high, at E1 low, so load_q is high from E0 to E1 and the pair loads at E1.
// Its path to the 48 muxes is a whole ckw period, falling edge to falling edge; the phase's
// into load_q is half a period, into one flop. (An enable taken straight from the phase, a
// rising-edge flop, into the 48 falling-edge muxes was the setup-critical half-cycle path
// until 9893505: -8.44 ps at SS, flow/flow.py syn on 9e418ec.)
// Latency: the word at T holds the periods of E0 and E1. Up to 60dc33a it held the periods one
// ckw period older, through a third register (old_q, 24 flops) that only delayed them: that
// register and its ckw period of latency are gone (every code reaches data_o one ckw period
// sooner: tb/rafter_tb.sv's DecLag), and 72 code flops run on clk_i as at 60dc33a (48 of them
// behind muxes now), with load_q beside them.
// in_q, pair_q and load_q have no reset (fewer cells and tie cells): they run on clk_i during
// the reset too and hold codes before word_q, which is reset, takes them.
// The pairing of ckw periods into words is fixed by the divider's phase after reset; the DFE
// and the checker do not depend on it.
module rafter_deser (
  input  logic             clk_i,
  input  logic             phase_i,      // rafter_clkdiv2 phase_o
  input  logic             clk_word_i,   // the divided clock
  input  logic             rst_word_ni,  // divided-domain reset
  input  logic [7:0][2:0]  code_i,       // index 0 the oldest (a0 b0 a1 b1 a2 b2 a3 b3)
  output logic [15:0][2:0] word_o        // index 0 the oldest
);
  logic             load_q;
  logic [7:0][2:0]  in_q;
  logic [15:0][2:0] pair_q, word_q;

  always_ff @(negedge clk_i) begin
    load_q <= phase_i;
    in_q   <= code_i;
    if (load_q) pair_q <= {code_i, in_q};
  end

  always_ff @(posedge clk_word_i or negedge rst_word_ni) begin
    if (!rst_word_ni) begin
      word_q <= '0;
    end else begin
      word_q <= pair_q;
    end
  end

  assign word_o = word_q;

`ifndef SYNTHESIS
  // The check of the multicycle hold (see the header): loads_q holds whether the pair loaded at
  // the last two falling edges (bit 0 the last). Out of reset, at every rising edge of the
  // divided clock, the pair must have loaded at the falling edge just before it (E1) and not at
  // the one before that (E0); else the run stops ($fatal), which fails the bench that ran it.
  // pair_checks counts the edges checked; the bench prints it at the end ("deser_pair_checks").
  logic [1:0] loads_q;
  /* verilator lint_off PROCASSINIT */
  int unsigned pair_checks = 0;   // a count of the simulation only: no reset of its own
  /* verilator lint_on PROCASSINIT */
  always_ff @(negedge clk_i) loads_q <= {loads_q[0], load_q};
  always_ff @(posedge clk_word_i) begin
    if (rst_word_ni) begin
      if (loads_q != 2'b01) begin
        $fatal(1, "rafter_deser: pair loads %b at the two falling edges before a divided edge (want 01)",
               loads_q);
      end
      pair_checks <= pair_checks + 1;
    end
  end
  final $display("deser_pair_checks = %0d", pair_checks);
`endif
endmodule
