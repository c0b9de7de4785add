// rafter_bus_write: the register write of both logic benches (tb/rafter_tb.sv in Verilator,
// tb/rafter_reset_tb.sv in Icarus), included inside each bench module. reg_* are driven on the
// falling edge of the core's 750 MHz clock (clk_w_o), so that they are stable at the rising
// edge that samples them; the write strobe lasts one word clock.
task automatic bus_write(input logic [5:0] a, input logic [15:0] d);
  @(negedge clk_w_o);
  reg_addr_i  = a;
  reg_wdata_i = d;
  reg_we_i    = 1'b1;
  @(negedge clk_w_o);
  reg_we_i    = 1'b0;
endtask

// After rst_ni rises the bus may be used from the fourth rising edge of clk_w_o
// (doc/registers.md: the divider starts two clk_i edges after release, and the word-clock
// reset is released by two clk_w_o flops behind one falling-edge clk_i flop). The benches
// count those edges at the port: they reach nothing inside the DUT.
task automatic bus_ready();
  repeat (4) @(posedge clk_w_o);
  @(negedge clk_w_o);
endtask
