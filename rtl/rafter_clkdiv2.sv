// rafter_clkdiv2: divides ckw (clk_i, 1.5 GHz) by two to the 750 MHz word clock.
//
// One flop toggles on every rising edge of clk_i; its output goes through rafter_clkbuf
// (the flow's clock buffer and generated-clock pin), and the clock net drives nothing but the
// buffer. (A second flop in step with it, phase_o, gave rafter_deser its phase; the 8:16 no
// longer reads it, so it went.)
// Reset (clk_i domain, asynchronous assertion) holds the flop at 0, so the divided clock
// stops low during reset and its first rising edge is the first clk_i edge after release.
module rafter_clkdiv2 (
  input  logic clk_i,
  input  logic rst_ni,
  output logic clk_div_o
);
  logic div_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      div_q <= 1'b0;
    end else begin
      div_q <= ~div_q;
    end
  end

  rafter_clkbuf u_clkbuf (
    .clk_i (div_q),
    .clk_o (clk_div_o)
  );
endmodule
