// rafter_rst_fall: one falling-edge flop that carries a clk_i-domain reset towards the
// divided clock's domain.
//
// The divided clock's tree starts after the divider and its buffer, so it arrives later than
// clk_i's (flow notes: 160 vs 43 ps at FF, 327 vs 88 ps at SS). A reset launched on clk_i's
// rising edge into the divided domain missed hold by about 200 ps at slow; launched from
// clk_i's falling edge it has half a clk_i period (333 ps) of hold margin instead.
// Assertion stays asynchronous (rst_ni), release follows d_i.
module rafter_rst_fall (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic d_i,
  output logic rst_no
);
  logic rst_q;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_q <= 1'b0;
    end else begin
      rst_q <= d_i;
    end
  end

  assign rst_no = rst_q;
endmodule
