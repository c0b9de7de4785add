// rafter_reset_tb: Icarus (iverilog -g2012, no DPI) reset test of rtl/rafter_core.
//
// Every output must be 0 or 1 (no X, no Z) from one time unit after rst_ni first falls to
// the end: during reset, after release, while the logic runs on random codes (training
// started through the register bus, every register address read in turn), through a second
// reset asserted at a time that is not a clock edge, and after it.
// Outputs are checked one time unit after every clk_i edge (clk_i half period 5 units; no
// timescale: the test is cycle based). Codes: $random from a fixed seed.
// Prints `reset_tb_checks = N` and `reset_tb_errors = M`; $fatal (exit 1) on any error.
// Run by tests/test_logic.py.
module rafter_reset_tb;
  import rafter_pkg::*;

  logic             clk_i = 1'b0;
  logic             clk_w_o;
  logic             rst_ni;
  logic [7:0][2:0]  code_i;
  logic             cal_o;
  logic             idle_o;
  logic [13:0][4:0] trim_o;
  logic [15:0]      data_o;
  logic             data_valid_o;
  logic [5:0]       reg_addr_i;
  logic [15:0]      reg_wdata_i;
  logic             reg_we_i;
  logic [15:0]      reg_rdata_o;
  logic             trained_o, fail_o;

  rafter_core dut (
    .clk_i, .clk_w_o, .rst_ni, .code_i, .cal_o, .idle_o, .trim_o, .data_o, .data_valid_o,
    .reg_addr_i, .reg_wdata_i, .reg_we_i, .reg_rdata_o, .trained_o, .fail_o
  );

  always #5 clk_i = ~clk_i;

  // Bound: every wait of this bench is on clk_w_o edges (bus_ready, bus_write) or counts of
  // clk_i; a watchdog on the bench's own clk_i ends a run whose clk_w_o stopped, far above the
  // run's own length (about 5700 clk_i periods).
  initial begin
    repeat (50000) @(posedge clk_i);
    $fatal(1, "watchdog: 50000 clk_i periods passed (the run takes about 5700): clk_w_o stopped?");
  end

  integer seed = 12345;
  integer checks = 0;
  integer errors = 0;
  logic   checking = 1'b0;

  // random codes, one ckw period after every rising edge
  always @(posedge clk_i) begin
    for (int j = 0; j < 8; j++) code_i[j] <= 3'($random(seed));
  end

  always @(clk_i) begin
    if (checking) begin
      #1;
      checks = checks + 1;
      // (^v) === 1'bx for X or Z in v, one output at a time: Icarus 13's $isunknown of a
      // concatenation this wide (106 bits) returned 1 with every bit known (seen here)
      if ((^cal_o) === 1'bx || (^idle_o) === 1'bx || (^trim_o) === 1'bx
          || (^data_o) === 1'bx || (^data_valid_o) === 1'bx || (^reg_rdata_o) === 1'bx
          || (^trained_o) === 1'bx || (^fail_o) === 1'bx) begin
        errors = errors + 1;
        if (errors <= 10)
          $display({"X or Z at %0t: cal %b idle %b trim %h data %h valid %b rdata %h",
                    " trained %b fail %b"},
                   $time, cal_o, idle_o, trim_o, data_o, data_valid_o, reg_rdata_o, trained_o, fail_o);
      end
    end
  end

  `include "rafter_bus_write.svh"

  task automatic read_all(input int rounds);
    for (int r = 0; r < rounds; r++) begin
      for (int a = 0; a < 64; a++) begin
        @(negedge clk_w_o);
        reg_addr_i = 6'(a);
      end
    end
  endtask

  initial begin
    rst_ni      = 1'b0;
    reg_addr_i  = '0;
    reg_wdata_i = '0;
    reg_we_i    = 1'b0;
    #1;
    checking = 1'b1;
    repeat (20) @(posedge clk_i);
    @(negedge clk_i);
    rst_ni = 1'b1;
    bus_ready();
    read_all(2);
    // training on random codes: calibration runs (and fails or times out: the codes do not
    // depend on the trims); shorter calibration votes and time-outs keep the test short
    bus_write(AddrCalVote, 16'd2);
    bus_write(AddrCalSettle, 16'd1);
    bus_write(AddrCtrl, 16'h0001);
    read_all(20);
    // adaptation and check on random codes (calibration skipped)
    bus_write(AddrLmsLarge, 16'd64);
    bus_write(AddrLmsSmall, 16'd256);
    bus_write(AddrToLock, 16'd64);
    bus_write(AddrCtrl, 16'h0002 | 16'h0001);
    read_all(20);
    // a second reset, not on a clock edge
    #3;
    rst_ni = 1'b0;
    repeat (10) @(posedge clk_i);
    #2;
    rst_ni = 1'b1;
    bus_ready();
    read_all(2);
    checking = 1'b0;
    $display("reset_tb_checks = %0d", checks);
    $display("reset_tb_errors = %0d", errors);
    if (errors != 0) $fatal(1, "outputs were X or Z after reset");
    $finish;
  end
endmodule
