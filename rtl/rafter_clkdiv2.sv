// rafter_clkdiv2: divides ckw (clk_i, 1.5 GHz) by two to the 750 MHz word clock.
//
// One flop toggles on every rising edge of clk_i; its output goes through rafter_clkbuf
// (the flow's clock buffer and generated-clock pin). A second flop toggles in step with it
// and is the copy that logic may read as data (phase_o), so that the clock net itself
// drives nothing but the buffer.
// phase_o is 0 in the clk_i cycle before the divided clock rises and 1 in the cycle after.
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
