// rafter_icg: the one clock gate of the RAFTER logic (every gated clock of rafter_core comes
// from an instance of this module).
//
// clk_o = clk_i while en_i was high at clk_i's last rising edge, else low: en_i is taken by a
// latch that is open while clk_i is low, so a change of en_i while clk_i is high (the flops
// that drive it change just after the rising edge) does not cut a pulse short.
// Synthesis (SYNTHESIS defined, as the flow's read_slang does): the kit's integrated clock
// gate ICGx1_ASAP7_75t_R (the SEQ Liberty: clock_gating_integrated_cell
// latch_posedge_precontrol; pins CLK, ENA, SE, GCLK), SE (scan enable) tied low. The
// platform makes ICG* DONT_USE; the flow's config takes them off that list (flow/flow.py), and
// an instantiated cell is kept by synthesis either way. x1: each gate drives one net, which
// the clock tree builder buffers behind it.
// Simulation (Verilator, Icarus): the same function, a latch and an AND.
module rafter_icg (
  input  logic clk_i,
  input  logic en_i,
  output logic clk_o
);
`ifdef SYNTHESIS
  ICGx1_ASAP7_75t_R u_icg (.CLK(clk_i), .ENA(en_i), .SE(1'b0), .GCLK(clk_o));
`else
  logic en_l;
  /* verilator lint_off LATCH */
  always_latch begin
    if (!clk_i) en_l = en_i;
  end
  /* verilator lint_on LATCH */
  assign clk_o = clk_i & en_l;
`endif
endmodule
