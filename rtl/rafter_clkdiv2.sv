// rafter_clkdiv2: divides ckw (clk_i, 1.5 GHz) by two to the 750 MHz word clock.
//
// One flop toggles on every rising edge of clk_i; its output goes through rafter_clkbuf
// (the flow's clock buffer and generated-clock pin), and the clock net drives nothing but the
// buffer. A second flop, phase_q, toggles in step with it (the same reset, the same edge), so
// phase_o is the divided clock's level as data: high in the clk_i period after each rising
// edge of the divided clock. rafter_deser takes it into a falling-edge flop to know which
// falling edge of clk_i comes just before a rising edge of the divided clock.
// Reset (clk_i domain, asynchronous assertion) holds both flops at 0, so the divided clock
// stops low during reset and its first rising edge is the first clk_i edge after release.
module rafter_clkdiv2 (
  input  logic clk_i,
  input  logic rst_ni,
  output logic clk_div_o,
  output logic phase_o
);
  logic div_q, phase_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      div_q   <= 1'b0;
      phase_q <= 1'b0;
    end else begin
      div_q   <= ~div_q;
      phase_q <= ~phase_q;
    end
  end

  rafter_clkbuf u_clkbuf (
    .clk_i (div_q),
    .clk_o (clk_div_o)
  );

  assign phase_o = phase_q;
endmodule
