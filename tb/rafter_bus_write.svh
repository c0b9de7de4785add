// rafter_bus_write: the register write of both logic benches (tb/rafter_tb.sv in Verilator,
// tb/rafter_reset_tb.sv in Icarus), included inside each bench module. reg_* are driven on the
// falling edge of the core's 750 MHz clock (dut.clk_w), so that they are stable at the rising
// edge that samples them; the write strobe lasts one word clock.
task automatic bus_write(input logic [5:0] a, input logic [15:0] d);
  @(negedge dut.clk_w);
  reg_addr_i  = a;
  reg_wdata_i = d;
  reg_we_i    = 1'b1;
  @(negedge dut.clk_w);
  reg_we_i    = 1'b0;
endtask
