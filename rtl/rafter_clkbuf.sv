// rafter_clkbuf: the buffer that drives the divided (750 MHz) clock tree.
//
// A module of its own so that the flow has one fixed pin to name the generated clock on
// (create_generated_clock on u_clkbuf's output) and can place a kit buffer there: with
// RAFTER_KIT_CLKBUF defined the ASAP7 BUFx4_ASAP7_75t_R is instantiated (pins A and Y, from
// the kit's INVBUF Liberty); otherwise it is a wire, for simulation and lint.
module rafter_clkbuf (
  input  logic clk_i,
  output logic clk_o
);
`ifdef RAFTER_KIT_CLKBUF
  BUFx4_ASAP7_75t_R u_buf (.A(clk_i), .Y(clk_o));
`else
  assign clk_o = clk_i;
`endif
endmodule
