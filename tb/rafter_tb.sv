// rafter_tb: Verilator bench of rtl/rafter_core with the RAFTER model through DPI-C.
//
// One binary, one scenario a run, chosen by +mode=; tb/logic_bench.py builds it, runs the
// scenarios and judges what they print (`name = value` lines). The bench only drives ports
// and the register bus, timed to the word clock port clk_w_o; it reaches nothing inside the
// DUT (the bus is used from the fourth clk_w_o edge after reset, tb/rafter_bus_write.svh) but
// the ports of the LMS, which its probe (lms_dump, below) only reads, and the outputs of
// rafter_place (the second mode's views, their validity, the phase and upd_ok), which the
// second mode's snapshot (place_snap, below) only reads: no port or register shows them.
//
// Code sources (one ckw period of eight codes after every rising edge of clk_i):
//   model   rafter_next_word() of the model (rafter_sample.h), with the DUT's trim_o, cal_o
//           and idle_o pushed into the model before each period (the model's cal from cal_o,
//           its idle from idle_o: the partner idle in both calibration passes, the ladder
//           live in the second, the live-ladder one);
//   file    one line of eight codes a period (replay of captured lane codes);
//   prbs    PRBS7 of the bench itself as codes 6 (bit 1) and 1 (bit 0), with bit errors at
//           chosen places (the checker's count is then known exactly); the refuse scenario
//           sends codes 7 and 0;
//   zero    all codes 0;
//   comp    a deterministic comparator bank of the bench (calibration cases): comparator i
//           (trim index 0..13) decides 1 on a fraction p_i(t) = clamp(0.5 + (t - T_i) / W_i, 0,
//           1) of its samples at trim t (+comp_t_I=, +comp_w_I=; p in 1/1024, spread evenly by
//           an accumulator, so that any 2 x n consecutive samples at p = 1/2 hold n ones), the
//           banks' codes through the encoder's bubble cleanup t_k = MAJ(c_k-1, c_k, c_k+1)
//           (c_0 = 1, c_8 = 0) as the sum of the t_k (spice/therm2bin.sp's rule, written here
//           apart from the model).
// Codes are the values 0..7 everywhere in this bench (ring, files, prints); the pins code_i
// carry their Gray code, as the lane's encoders (spice/therm2bin.sp) put it on da*/db*:
// the model's rafter_next_word() gives Gray codes, which go to code_i as they are and are
// decoded for the ring (gray2bin below); the other sources' codes are encoded (bin2gray).
// The DUT turns them back to binary itself (rtl/rafter_gray2bin.sv).
// Every applied period is kept in a ring with its line (or period) number, so that each
// decision on data_o can be matched to the code it decided (DecLag below).
//
// Scenarios (+mode=): train, replay, regs, calfail, calend, calvote0, flush, bglms, bgrace,
// timeouts, resetmid, prbs, seqchk, bitslatch, calonly, ovrcal, smallstep, converge, lmsrange,
// retrain, trainlatch, refuse, livefail (train and replay also in the second mode: +flash2=1).
// Each ends with $finish after its prints, or $fatal (exit 1) when it cannot run (a model that
// does not open, a file that does not read, a DUT whose word clock never starts).
// Bounds: every wait of a scenario is bounded by a count of word clocks (clk_w_o edges); a wait
// that reaches its bound prints a `note: bound ...` line naming what it waited for, and the
// run prints `bounds_hit = N` at its end. Behind them a watchdog counts the bench's own clk_i
// (+max_ckw=, default 1000000 periods, far above every scenario's own bounds): it ends the run
// with $fatal naming the wait in progress, so that a DUT whose clk_w_o stops cannot hang it.
// Port monitors: the word clock edges of clk_w_o are counted from reset release (w_count), and
// the edge after which cal_o, trained_o and fail_o first rose is noted, so that the time a
// state took is read at the ports to the word clock, not through the two-clock poll of STATUS.
//
// Registers: +wN=AAVVVV (N = 0..15, hex: address AA, value VVVV) are written after reset in
// every scenario before its own writes, so that a run can change any parameter.
// Time unit: tb/logic_bench.py builds with --timescale 1ps/1ps (no `timescale here, so that
// the RTL, which has none, shares the bench's).
module rafter_tb;
  import rafter_pkg::*;

  import "DPI-C" function chandle dpi_open(input string ami, input string channel, input int seed);
  import "DPI-C" function void    dpi_close(input chandle h);
  import "DPI-C" function string  dpi_error(input chandle h);
  import "DPI-C" function int     dpi_set_trim(input chandle h, input int index, input int code);
  import "DPI-C" function int     dpi_set_cal(input chandle h, input int cal);
  import "DPI-C" function int     dpi_set_idle(input chandle h, input int idle);
  import "DPI-C" function int     dpi_next_word(input chandle h, output int codes[8]);
  import "DPI-C" function int     dpi_latency(input chandle h);
  import "DPI-C" function int     dpi_sent_bit(input chandle h, input int n);
  import "DPI-C" function real    dpi_switch_mv(input chandle h, input int index, input int code);
  import "DPI-C" function int     dpi_best_trim(input chandle h, input int index);
  import "DPI-C" function int     dpi_trim_reachable(input chandle h, input int index);
  import "DPI-C" function int     dpi_set_offset_mv(input chandle h, input int index, input real mv);
  import "DPI-C" function real    dpi_lsb_mv(input chandle h);
  import "DPI-C" function real    dpi_idle_mv(input chandle h);
  import "DPI-C" function real    dpi_level_mv(input chandle h, input int index);
  import "DPI-C" function int     dpi_ls_taps(input chandle h, input int nwords, output real h1,
                                              output real h2, output real level);

  // clk_i: 666 ps, 1.5 GHz within 0.1 % (the logic is cycle based; only the order of edges
  // matters). Rising edge k is at 333 + 666 k ps.
  localparam int HalfPs   = 333;
  localparam int PeriodPs = 2 * HalfPs;
  // data_o, sampled at a falling edge of the divided clock (which falls at rising edge m of
  // clk_i), holds the decisions of the periods applied after rising edges m - DecLag
  // (indices 0..7) and m - DecLag + 1 (8..15): the older period is taken by rafter_deser's
  // in_q at the falling edge after its edge (+0.5), paired with the newer one at the next
  // (+1.5, the one before the divided edge +2), word_q at +2, rafter_dfe's chain_q at +4 and
  // dec_q at +6, seen at the falling edge +7 of the older period, +6 of the newer. The replay
  // alignment check of tb/logic_bench.py tests it.
  localparam int DecLag   = 7;
  localparam int Ring     = 256;

  logic             clk_i = 1'b0;
  logic             clk_w_o;
  // rst_ni starts high so that do_reset's drop at time 0 is a falling edge: a gate-level run
  // (tb/logic_bench.py activity --netlist) has flops whose clocks do not run in reset, and a
  // signal that starts low gives Verilator no edge to reset them on
  logic             rst_ni = 1'b1;
  logic [7:0][2:0]  code_i = '0;
  logic             cal_o, idle_o;
  logic [13:0][4:0] trim_o;
  logic [15:0]      data_o;
  logic             data_valid_o;
  logic [5:0]       reg_addr_i = '0;
  logic [15:0]      reg_wdata_i = '0;
  logic             reg_we_i = 1'b0;
  logic [15:0]      reg_rdata_o;
  logic             trained_o, fail_o;

  rafter_core dut (.*);

  always #(HalfPs) clk_i = ~clk_i;

  // the Gray code on the lane's pins (g = n ^ (n >> 1)) and back (each bit the parity of the
  // Gray bits at and above it), written here apart from the RTL's rafter_gray2bin
  function automatic int bin2gray(int n);
    return (n ^ (n >> 1)) & 7;
  endfunction
  function automatic int gray2bin(int g);
    int n;
    n = g & 4;
    n |= ((n >> 1) ^ (g & 2)) & 2;
    n |= ((n >> 1) ^ (g & 1)) & 1;
    return n;
  endfunction

  function automatic int cyc_now();
    return int'(($time - 64'(HalfPs)) / 64'(PeriodPs));
  endfunction

  // ------------------------------------------------------------------ code sources
  typedef enum int {SrcZero, SrcModel, SrcFile, SrcPrbs, SrcComp} src_e;
  src_e   src = SrcZero;
  chandle mh = null;
  int     pushed_trim[14];
  int     pushed_cal = -1;
  int     pushed_idle = -1;
  int     ring_code[Ring][8];
  int     ring_line[Ring];        // line / period number of the applied period, -1 none, -2 after the file
  int     line_next = 0;
  int     file_flat[$];           // the replay file, eight codes a line
  int     file_lines = 0;
  // prbs source: bit stream state and the bit indices that are sent inverted
  logic [6:0] prbs_r = 7'h7F;
  int     prbs_n = 0;
  int     prbs_flip[$];
  int     prbs_flips_sent = 0;
  int     prbs_one = 6, prbs_zero = 1;   // the codes of a 1 and a 0 (refuse: 7 and 0)

  // comp source: T_i and W_i, and each comparator's accumulator (units of 1/1024)
  real    comp_t[14];
  real    comp_w[14];
  int     comp_acc[14];

  function automatic int comp_p1024(int i, int t);
    real p;
    p = 0.5 + (real'(t) - comp_t[i]) / comp_w[i];
    if (p < 0.0) p = 0.0;
    if (p > 1.0) p = 1.0;
    return int'($rtoi(p * 1024.0 + 0.5));
  endfunction

  // one code of bank b (0 a, 1 b) from the comparators at their trims on trim_o
  function automatic int comp_code(int b);
    int c[9];
    int code;
    c[0] = 1;
    c[8] = 0;
    for (int k = 1; k <= 7; k++) begin
      int i;
      i = 7 * b + k - 1;
      comp_acc[i] += comp_p1024(i, int'(trim_o[i]));
      if (comp_acc[i] >= 1024) begin
        c[k] = 1;
        comp_acc[i] -= 1024;
      end else begin
        c[k] = 0;
      end
    end
    code = 0;
    for (int k = 1; k <= 7; k++) code += ((c[k - 1] + c[k] + c[k + 1]) >= 2) ? 1 : 0;
    return code;
  endfunction

  function automatic int prbs_next_bit();
    logic nb;
    nb = prbs_r[6] ^ prbs_r[5];
    prbs_r = {prbs_r[5:0], nb};
    return int'(nb);
  endfunction

  task automatic push_model();
    for (int i = 0; i < 14; i++) begin
      if (int'(trim_o[i]) != pushed_trim[i]) begin
        if (dpi_set_trim(mh, i, int'(trim_o[i])) < 0) $fatal(1, "rafter_set_trim: %s", dpi_error(mh));
        pushed_trim[i] = int'(trim_o[i]);
      end
    end
    if (int'(cal_o) != pushed_cal) begin
      if (dpi_set_cal(mh, int'(cal_o)) < 0) $fatal(1, "rafter_set_cal: %s", dpi_error(mh));
      pushed_cal = int'(cal_o);
    end
    if (int'(idle_o) != pushed_idle) begin
      if (dpi_set_idle(mh, int'(idle_o)) < 0) $fatal(1, "rafter_set_idle: %s", dpi_error(mh));
      pushed_idle = int'(idle_o);
    end
  endtask

  always @(posedge clk_i) begin
    int k, line;
    int codes[8], pins[8];
    k = cyc_now();
    line = -1;
    for (int j = 0; j < 8; j++) begin
      codes[j] = 0;
      pins[j] = 0;
    end
    unique case (src)
      SrcModel: begin
        push_model();
        if (dpi_next_word(mh, pins) < 0) $fatal(1, "rafter_next_word: %s", dpi_error(mh));
        for (int j = 0; j < 8; j++) begin
          if (pins[j] < 0 || pins[j] > 7)
            $fatal(1, "rafter_next_word: code %0d out of 0..7", pins[j]);
          codes[j] = gray2bin(pins[j]);
        end
        line = line_next;
        line_next++;
      end
      SrcFile: begin
        if (line_next < file_lines) begin
          for (int j = 0; j < 8; j++) codes[j] = file_flat[8 * line_next + j];
          line = line_next;
          line_next++;
        end else begin
          line = -2;
        end
      end
      SrcComp: begin
        for (int j = 0; j < 8; j++) codes[j] = comp_code(j % 2);
        line = line_next;
        line_next++;
      end
      SrcPrbs: begin
        for (int j = 0; j < 8; j++) begin
          int b;
          b = prbs_next_bit();
          if (prbs_flip.size() > 0 && prbs_flip[0] == prbs_n) begin
            b = 1 - b;
            void'(prbs_flip.pop_front());
            prbs_flips_sent++;
          end
          codes[j] = (b != 0) ? prbs_one : prbs_zero;
          prbs_n++;
        end
        line = line_next;
        line_next++;
      end
      default: ;
    endcase
    for (int j = 0; j < 8; j++) begin
      ring_code[k % Ring][j] = codes[j];
      code_i[j] <= 3'((src == SrcModel) ? pins[j] : bin2gray(codes[j]));
    end
    ring_line[k % Ring] = line;
  end

  // ------------------------------------------------------------------ word clock side
  int          w_count = 0;            // divided-clock edges since reset release
  always @(posedge clk_w_o or negedge rst_ni) begin
    if (!rst_ni) w_count <= 0;
    else         w_count <= w_count + 1;
  end

  // Bounds (see the header): waiting names the wait in progress for the watchdog's message.
  string waiting = "the scenario's start";
  int    bounds_hit = 0;
  task automatic bound_hit(input string what, input int words);
    bounds_hit++;
    $display("note: bound of %0d word clocks reached while waiting for %s", words, what);
  endtask
  initial begin
    int max_ckw;
    if (!$value$plusargs("max_ckw=%d", max_ckw)) max_ckw = 1000000;
    repeat (max_ckw) @(posedge clk_i);
    $display("watchdog_ckw = %0d", max_ckw);
    $fatal(1, "watchdog: %0d clk_i periods (%0d edges of clk_w_o) passed while waiting for %s",
           max_ckw, w_count, waiting);
  end

  // Port monitors, sampled at the falling edge of clk_w_o (half a word clock after the edge
  // that set them): w_count is then the number of that edge. mark_ports() starts them again.
  int cal_rise_w = -1, cal_fall_w = -1, fail_rise_w = -1, trained_rise_w = -1;
  int idle_rise_w = -1, idle_fall_w = -1;
  logic cal_seen = 1'b0, idle_seen = 1'b0;
  task automatic mark_ports();
    cal_rise_w = -1;
    cal_fall_w = -1;
    fail_rise_w = -1;
    trained_rise_w = -1;
    idle_rise_w = -1;
    idle_fall_w = -1;
    cal_seen = 1'b0;
    idle_seen = 1'b0;
  endtask
  always @(negedge clk_w_o) begin
    if (idle_o && idle_rise_w < 0) begin
      idle_rise_w = w_count;
      idle_seen = 1'b1;
    end
    if (!idle_o && idle_seen && idle_fall_w < 0) idle_fall_w = w_count;
    if (cal_o && cal_rise_w < 0) begin
      cal_rise_w = w_count;
      cal_seen = 1'b1;
    end
    if (!cal_o && cal_seen && cal_fall_w < 0) cal_fall_w = w_count;
    if (fail_o && fail_rise_w < 0) fail_rise_w = w_count;
    if (trained_o && trained_rise_w < 0) trained_rise_w = w_count;
  end

  // The word clock port: rising edges of clk_i and clk_w_o counted while clk_watch is set, and
  // changes of data_o or data_valid_o at any time other than a rising edge of clk_w_o.
  logic   clk_watch = 1'b0;
  int     ck_edges = 0, ckw_edges = 0, off_edge_changes = 0;
  longint last_ckw_rise = -1;
  always @(posedge clk_i) if (clk_watch) ck_edges++;
  always @(posedge clk_w_o) begin
    last_ckw_rise = $time;
    if (clk_watch) ckw_edges++;
  end
  always @(data_o or data_valid_o) begin
    if (clk_watch && $time != last_ckw_rise) off_edge_changes++;
  end

  // Reference DFE (real arithmetic, the spec's rule) against data_o, history from the DUT's
  // own previous decisions: each decision is checked given the two before it.
  // In the second mode (ref_tab_on) the rule is flash2.decide's: code >= K[{d[n-1], d[n-2]}],
  // with the table ref_tab that the bench computes from the views (nearest_table below).
  logic        ref_on = 1'b0;
  real         ref_h1 = 0.0, ref_h2 = 0.0;
  logic        ref_tab_on = 1'b0;
  int          ref_tab[4];
  int          ref_compared = 0, ref_mismatch = 0;
  logic [15:0] prev_data = '0;
  logic        prev_valid = 1'b0;
  int          dec_fd = 0;             // replay: decisions file
  int          last_m = 0;

  function automatic int word_code(int m, int n);
    return ring_code[(m - DecLag + n / 8) % Ring][n % 8];
  endfunction
  function automatic int word_line(int m, int n);
    return ring_line[(m - DecLag + n / 8) % Ring];
  endfunction

  always @(negedge clk_w_o) begin
    int m;
    m = cyc_now();
    last_m = m;
    if (data_valid_o && ref_on && prev_valid) begin
      logic d1, d2;
      d1 = prev_data[15];
      d2 = prev_data[14];
      for (int n = 0; n < 16; n++) begin
        real y;
        logic d;
        y = real'(word_code(m, n)) - 3.5 - ref_h1 * (d1 ? 1.0 : -1.0) - ref_h2 * (d2 ? 1.0 : -1.0);
        d = (y > 0.0);
        if (ref_tab_on) d = (word_code(m, n) >= ref_tab[{d1, d2}]);
        ref_compared++;
        if (d != data_o[n]) ref_mismatch++;
        d2 = d1;
        d1 = data_o[n];
      end
    end
    if (data_valid_o && dec_fd != 0) begin
      for (int n = 0; n < 16; n++) begin
        int line;
        line = word_line(m, n);
        if (line >= 0) $fdisplay(dec_fd, "%0d %0d", 8 * line + n % 8, data_o[n]);
      end
    end
    prev_data  = data_o;
    prev_valid = data_valid_o;
  end

  // words with cal_o high while watch_cal is set (the skip_cal check)
  logic watch_cal = 1'b0;
  int   cal_words = 0;
  always @(negedge clk_w_o) if (watch_cal && cal_o) cal_words++;

  // The LMS's own ports (the one reach inside the DUT): with lms_fd open, one line a word
  // clock, 1 ps after each falling edge of clk_w_o (after the bus's own changes there, so that
  // a write strobe is seen in the clock that samples it), of what rtl/rafter_lms.sv sees at its
  // next rising edge and of its taps after the last one:
  //   w rst en shift wr wdata code14 code15 dec h1 h2 level
  // (w: w_count; wr: {wr_h2, wr_h1, wr_lvl}; code14, code15: word_i[14], word_i[15]; dec:
  // dec_i[15:12]; taps as 16-bit unsigned). tb/logic_bench.py's reference of the LMS
  // (lms_reference) runs the same inputs and holds the taps to its own, bit for bit. The LMS's
  // enable and step come from the sequencer inside the DUT, and its codes and decisions from
  // the 8:16 and the DFE: no port shows them, so the probe reads them there. A gate-level build
  // (tb/logic_bench.py activity --netlist, RAFTER_NETLIST defined) has no u_lms: no probe.
  int lms_fd = 0;
  int lms_lines = 0;
`ifndef RAFTER_NETLIST
  initial begin
    forever begin
      @(negedge clk_w_o);
      #1;
      if (lms_fd != 0) begin
        $fdisplay(lms_fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", w_count,
                  dut.u_lms.rst_ni, dut.u_lms.en_i, dut.u_lms.shift_i,
                  {dut.u_lms.wr_h2_i, dut.u_lms.wr_h1_i, dut.u_lms.wr_lvl_i}, dut.u_lms.wdata_i,
                  dut.u_lms.word_i[14], dut.u_lms.word_i[15], dut.u_lms.dec_i[15:12],
                  dut.u_lms.h1_o, dut.u_lms.h2_o, dut.u_lms.lvl_o);
        lms_lines++;
      end
    end
  end
`endif
  task automatic lms_dump_open();
    string f;
    if ($value$plusargs("lms_dump=%s", f)) begin
`ifdef RAFTER_NETLIST
      $fatal(1, "+lms_dump=: a gate-level build has no LMS probe");
`endif
      lms_fd = $fopen(f, "w");
      if (lms_fd == 0) $fatal(1, "cannot write %s", f);
      $fdisplay(lms_fd, "# w rst en shift wr wdata code14 code15 dec h1 h2 level (rafter_tb's LMS probe)");
      lms_lines = 0;
    end
  endtask
  task automatic lms_dump_close();
    if (lms_fd != 0) begin
      $fclose(lms_fd);
      lms_fd = 0;
      $display("lms_dump_lines = %0d", lms_lines);
    end
  endtask

  // ------------------------------------------------------------------ bus
  `include "rafter_bus_write.svh"

  task automatic bus_read(input logic [5:0] a, output logic [15:0] d);
    @(negedge clk_w_o);
    reg_addr_i = a;
    reg_we_i   = 1'b0;
    @(negedge clk_w_o);
    d = reg_rdata_o;
  endtask

  function automatic real q10(input logic [15:0] v);
    return real'(signed'(v)) / 1024.0;
  endfunction
  function automatic logic [15:0] to_q10(input real x);
    real r;
    r = x * 1024.0;
    r = (r >= 0.0) ? r + 0.5 : r - 0.5;
    if (r > 32767.0) r = 32767.0;
    if (r < -32768.0) r = -32768.0;
    return 16'(int'($rtoi(r)));
  endfunction

  // ------------------------------------------------------------------ common tasks
  task automatic do_reset();
    rst_ni = 1'b0;
    repeat (8) @(posedge clk_i);
    @(negedge clk_i);
    rst_ni = 1'b1;
    fork
      begin
        bus_ready();
      end
      begin
        repeat (64) @(posedge clk_i);
        $fatal(1, "the DUT's word clock clk_w_o did not start within 64 ckw periods");
      end
    join_any
    disable fork;
    repeat (2) @(negedge clk_w_o);
  endtask

  // A write of CTRL with start; start_w is the word clock edge that sampled it (the state
  // changes at the edge after it).
  int start_w = -1;
  task automatic start_write(input logic [15:0] ctrl);
    bus_write(AddrCtrl, ctrl | 16'h0001);
    start_w = w_count;
    mark_ports();
  endtask

  task automatic plusarg_writes();
    for (int n = 0; n < 16; n++) begin
      string key;
      logic [23:0] v;
      key = $sformatf("w%0d=%%h", n);
      if ($value$plusargs(key, v)) bus_write(v[21:16], v[15:0]);
    end
  endtask

  task automatic open_model();
    string ami, channel;
    int seed;
    if (!$value$plusargs("ami=%s", ami)) $fatal(1, "+ami= missing");
    if (!$value$plusargs("channel=%s", channel)) $fatal(1, "+channel= missing");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    mh = dpi_open(ami, channel, seed);
    if (mh == null) $fatal(1, "rafter_open(%s, %s): %s", ami, channel, dpi_error(null));
    for (int i = 0; i < 14; i++) pushed_trim[i] = -1;
    pushed_cal = -1;
    pushed_idle = -1;
    $display("model = %s", ami);
    $display("seed = %0d", seed);
    $display("lsb_mv = %.3f", dpi_lsb_mv(mh));
    $display("model_latency = %0d", dpi_latency(mh));
  endtask

  // The taps to trace_fd every 64 words (poll, poll2): h1, h2 and the level in code units.
  task automatic trace_taps(input int trace_fd, inout int next_trace);
    logic [15:0] a, b, c;
    if (trace_fd != 0 && w_count >= next_trace) begin
      bus_read(AddrH1, a);
      bus_read(AddrH2, b);
      bus_read(AddrLevel, c);
      $fdisplay(trace_fd, "%0d %.5f %.5f %.5f", w_count, q10(a), q10(b), q10(c));
      next_trace += 64;
    end
  endtask

  // Poll STATUS every word clock until trained or failed or max_words; note the word at
  // which each state was first seen; trace the taps every 64 words to trace_fd.
  int state_first[8];
  int states_seen;
  task automatic poll(input int max_words, input int trace_fd, output logic [15:0] st);
    int t0, next_trace;
    t0 = w_count;
    next_trace = w_count;
    for (int s = 0; s < 8; s++) state_first[s] = -1;
    states_seen = 0;
    waiting = "TRAINED or FAIL (poll)";
    forever begin
      bus_read(AddrStatus, st);
      if (state_first[st[2:0]] < 0) state_first[st[2:0]] = w_count;
      states_seen = states_seen | (1 << st[2:0]);
      if (st[3] || st[4]) break;
      if (w_count - t0 > max_words) begin
        bound_hit($sformatf("TRAINED or FAIL (poll, in state %0d)", st[2:0]), max_words);
        break;
      end
      trace_taps(trace_fd, next_trace);
    end
  endtask

  // poll2: poll for a training into the second mode: STATUS and MODE in turn (four word clocks
  // a round), the word at which each state and each MODE flag (second, live, switching) was
  // first seen, and check2_w: the first CHECK seen after MODE.switching.
  int mode_first[3];
  int check2_w;
  task automatic poll2(input int max_words, input int trace_fd, output logic [15:0] st);
    int t0, next_trace;
    logic [15:0] md;
    logic sw_seen;
    t0 = w_count;
    next_trace = w_count;
    for (int s = 0; s < 8; s++) state_first[s] = -1;
    for (int f = 0; f < 3; f++) mode_first[f] = -1;
    check2_w = -1;
    sw_seen = 1'b0;
    states_seen = 0;
    waiting = "TRAINED or FAIL (poll2)";
    forever begin
      bus_read(AddrStatus, st);
      if (state_first[st[2:0]] < 0) state_first[st[2:0]] = w_count;
      states_seen = states_seen | (1 << st[2:0]);
      if (sw_seen && st[2:0] == StCheck && check2_w < 0) check2_w = w_count;
      if (st[3] || st[4]) break;
      bus_read(AddrMode, md);
      for (int f = 0; f < 3; f++) if (md[f] && mode_first[f] < 0) mode_first[f] = w_count;
      if (md[2]) sw_seen = 1'b1;
      if (w_count - t0 > max_words) begin
        bound_hit($sformatf("TRAINED or FAIL (poll2, in state %0d)", st[2:0]), max_words);
        break;
      end
      trace_taps(trace_fd, next_trace);
    end
  endtask

  // The second mode's snapshot (place_snap): rafter_place's outputs (the views V_k, their
  // validity, the phase, upd_ok: the one other reach inside the DUT, read only) and trim_o, at a
  // falling edge of clk_w_o at which the error slicers have settled at their phase (upd_ok high
  // at it and at the edge before) in the second mode, or at once in the first (switched_o low);
  // the trims and the phase are read again at the next edge, and the snapshot is taken again
  // (up to 256 word clocks) if either moved. snap_tab: the DFE's table that the bench's own
  // nearest-view rule (nearest_table, written from flash2.dfe_table apart from the RTL) gives
  // for those views and the taps.
  int snap_view[7], snap_vok[7], snap_trim[14], snap_tab[4], snap_zero[14];
  int snap_phase, snap_tries;
  int snap_second = 0;
  function automatic void nearest_table(input int h1, input int h2);
    for (int s = 0; s < 4; s++) begin
      int t, bk, bd, dd;
      t = ((s & 2) != 0 ? h1 : -h1) + ((s & 1) != 0 ? h2 : -h2);
      bk = 0;
      bd = (-4096 - t < 0) ? t + 4096 : -4096 - t;
      for (int k = 1; k <= 7; k++) begin
        if (snap_vok[k - 1] != 0) begin
          dd = snap_view[k - 1] - t;
          if (dd < 0) dd = -dd;
          if (dd <= bd) begin
            bk = k;
            bd = dd;
          end
        end
      end
      dd = 4096 - t;
      if (dd < 0) dd = -dd;
      if (dd <= bd) bk = 8;
      snap_tab[s] = bk;
    end
  endfunction
  task automatic place_snap(input int h1, input int h2);
`ifdef RAFTER_NETLIST
    $fatal(1, "place_snap: a gate-level build has no rafter_place outputs to read");
`else
    logic prev_ok, same;
    int ph2;
    prev_ok = 1'b0;
    snap_tries = 0;
    waiting = "the error slicers settled (place_snap)";
    forever begin
      @(negedge clk_w_o);
      snap_tries++;
      snap_second = int'(dut.u_place.switched_o);
      if (snap_tries > 256) begin
        bound_hit("the error slicers settled (place_snap)", 256);
        break;
      end
      if (snap_second == 0 || (prev_ok && dut.u_place.upd_ok_o)) begin
        for (int k = 0; k < 7; k++) begin
          snap_view[k] = int'(signed'(dut.u_place.view_o[k]));
          snap_vok[k] = int'(dut.u_place.view_ok_o[k]);
        end
        for (int i = 0; i < 14; i++) snap_trim[i] = int'(trim_o[i]);
        snap_phase = int'(dut.u_place.phase_o);
        @(negedge clk_w_o);
        same = 1'b1;
        for (int i = 0; i < 14; i++) if (int'(trim_o[i]) != snap_trim[i]) same = 1'b0;
        ph2 = int'(dut.u_place.phase_o);
        if (same && ph2 == snap_phase) break;
      end
      prev_ok = dut.u_place.upd_ok_o;
    end
    nearest_table(h1, h2);
`endif
  endtask

  // The snapshot's prints (view_k, view_ok_k, table_s, phase, trim_i as trim_o stands, zero_i
  // the offset calibration's TRIM_i, live_i LIVE_i) and the model's thresholds at those trims:
  // level_mv_i (rafter_level_mv, the ladder live) and tap_mv_i, its ladder tap (level_mv less
  // the switching point of the trim, rafter_switch_mv). The model's trims are the port's (the
  // bench pushes trim_o before each period: checked, trims_pushed).
  task automatic print_second(input int h1, input int h2);
    logic [15:0] v;
    int pushed_ok;
    place_snap(h1, h2);
    @(posedge clk_i);
    #1;
    pushed_ok = 1;
    for (int i = 0; i < 14; i++) if (pushed_trim[i] != snap_trim[i]) pushed_ok = 0;
    $display("snap_second = %0d", snap_second);
    $display("snap_tries = %0d", snap_tries);
    $display("phase = %0d", snap_phase);
    for (int k = 1; k <= 7; k++) begin
      $display("view_%0d = %0d", k, snap_view[k - 1]);
      $display("view_ok_%0d = %0d", k, snap_vok[k - 1]);
    end
    for (int s = 0; s < 4; s++) $display("table_%0d = %0d", s, snap_tab[s]);
    for (int i = 0; i < 14; i++) $display("trim_now_%0d = %0d", i, snap_trim[i]);
    for (int i = 0; i < 14; i++) begin
      bus_read(AddrTrim + 6'(i), v);
      $display("zero_%0d = %0d", i, v);
      snap_zero[i] = int'(v[4:0]);
    end
    for (int j = 0; j < 5; j++) begin
      bus_read(AddrLive + 6'(j), v);
      for (int f = 0; f < 3; f++) if (3 * j + f < 14) $display("live_%0d = %0d", 3 * j + f, v[5 * f +: 5]);
    end
    $display("trims_pushed = %0d", pushed_ok);
    if (mh != null) begin
      for (int i = 0; i < 14; i++) begin
        $display("level_mv_%0d = %.4f", i, dpi_level_mv(mh, i));
        $display("tap_mv_%0d = %.4f", i, dpi_level_mv(mh, i) - dpi_switch_mv(mh, i, snap_trim[i]));
      end
    end
  endtask

  task automatic print_mode(input string pre);
    logic [15:0] md;
    bus_read(AddrMode, md);
    $display("%smode_reg = %0d", pre, md);
    $display("%ssecond = %0d", pre, md[0]);
    $display("%srefused = %0d", pre, md[3]);
    $display("%slive_fail = %0d", pre, md[4]);
  endtask

  task automatic print_status(input string pre);
    logic [15:0] st, mask, lo, hi;
    bus_read(AddrStatus, st);
    bus_read(AddrFailMask, mask);
    bus_read(AddrTrainLo, lo);
    bus_read(AddrTrainHi, hi);
    $display("%sstate = %0d", pre, st[2:0]);
    $display("%strained = %0d", pre, st[3]);
    $display("%sfail = %0d", pre, st[4]);
    $display("%scause = %0d", pre, st[11:8]);
    $display("%sfail_index = %0d", pre, st[15:12]);
    $display("%sfail_mask = %0d", pre, mask);
    $display("%strain_clocks = %0d", pre, {hi, lo});
    $display("%strained_port = %0d", pre, trained_o);
    $display("%sfail_port = %0d", pre, fail_o);
  endtask

  task automatic read_counts(output int errors, output longint bits);
    logic [15:0] e, lo, hi;
    bus_read(AddrErrors, e);
    bus_read(AddrBitsLo, lo);
    bus_read(AddrBitsHi, hi);
    errors = int'(e);
    bits = longint'({hi, lo});
  endtask

  // ------------------------------------------------------------------ scenarios
  // train: full training on the model, then a mission run with the reference DFE, the
  // model's facts, and (with +codes_out=F) the model's codes of a further run for replay.
  // +flash2=1: CTRL.flash2 with the start, the training into the second mode (poll2 for its
  // steps); then ERRORS and BITS as the training left them (the checker is not cleared from the
  // first CHECK on: check_errors, check_bits), MODE, the second mode's snapshot (print_second)
  // and the mission's reference DFE on its table (flash2.decide's rule). Without it, +snap=1
  // prints the snapshot too (the first mode's views and trims: tb/logic_bench.py train); the
  // other runs of the first mode (the checks' corner training, the activity windows) keep the
  // bus traffic they had before the second mode.
  task automatic sc_train();
    int trace_fd, max_words, mission, errors, cap_lines, flash2, snap;
    longint bits;
    logic [15:0] st, v, ctrl;
    logic [15:0] h1q, h2q, lvlq;
    real h1, h2, lvl, ls1, ls2, lsl;
    string trace, codes_out;
    open_model();
    src = SrcModel;
    do_reset();
    lms_dump_open();
    plusarg_writes();
    if (!$value$plusargs("flash2=%d", flash2)) flash2 = 0;
    if (!$value$plusargs("snap=%d", snap)) snap = 0;
    if (!$value$plusargs("max_words=%d", max_words)) max_words = 300000;
    if (!$value$plusargs("mission=%d", mission)) mission = 8192;
    trace_fd = 0;
    if ($value$plusargs("trace=%s", trace)) begin
      trace_fd = $fopen(trace, "w");
      if (trace_fd == 0) $fatal(1, "cannot write %s", trace);
      $fdisplay(trace_fd, "# word_clock h1 h2 level (code units), rafter_tb train");
    end
    bus_read(AddrCtrl, ctrl);
    if (flash2 != 0) ctrl = ctrl | 16'h0400;
    start_write(ctrl);
    if (flash2 != 0) poll2(max_words, trace_fd, st);
    else             poll(max_words, trace_fd, st);
    if (flash2 != 0) begin
      read_counts(errors, bits);
      $display("check_errors = %0d", errors);
      $display("check_bits = %0d", bits);
      $display("live_entered = %0d", mode_first[1]);
      $display("switch_entered = %0d", mode_first[2]);
      $display("second_entered = %0d", mode_first[0]);
      $display("check2_entered = %0d", check2_w);
      $display("idle_rise_w = %0d", idle_rise_w);
      $display("idle_fall_w = %0d", idle_fall_w);
      $display("cal_rise_w = %0d", cal_rise_w);
      $display("cal_fall_w = %0d", cal_fall_w);
      $display("start_w = %0d", start_w);
      $display("trained_rise_w = %0d", trained_rise_w);
    end
    if (trace_fd != 0) $fclose(trace_fd);
    print_status("");
    if (flash2 != 0 || snap != 0) print_mode("");
    $display("cal_entered = %0d", state_first[StCal]);
    $display("adapt_entered = %0d", state_first[StAdapt]);
    $display("check_entered = %0d", state_first[StCheck]);
    $display("trained_entered = %0d", state_first[StTrained]);
    $display("tb_words = %0d", w_count);
    bus_read(AddrToCal, v);    $display("to_cal = %0d", v);
    bus_read(AddrToAdapt, v);  $display("to_adapt = %0d", v);
    bus_read(AddrToLock, v);   $display("to_lock = %0d", v);
    bus_read(AddrCheckLen, v); $display("check_len = %0d", v);
    bus_read(AddrH1, h1q);    h1 = q10(h1q);
    bus_read(AddrH2, h2q);    h2 = q10(h2q);
    bus_read(AddrLevel, lvlq); lvl = q10(lvlq);
    $display("h1 = %.5f", h1);
    $display("h2 = %.5f", h2);
    $display("level = %.5f", lvl);
    $display("h1_q10 = %0d", signed'(h1q));
    $display("h2_q10 = %0d", signed'(h2q));
    $display("level_q10 = %0d", signed'(lvlq));
`ifndef RAFTER_NETLIST
    // rafter_place's outputs are read from the hierarchy: a gate-level build (the flow's
    // activity run) has none, and trains and runs its mission without the snapshot
    if (flash2 != 0 || snap != 0) print_second(int'(signed'(h1q)), int'(signed'(h2q)));
`endif
    for (int i = 0; i < 14; i++) begin
      bus_read(AddrTrim + 6'(i), v);
      $display("trim_%0d = %0d", i, v);
      $display("trim_port_%0d = %0d", i, trim_o[i]);
      $display("best_trim_%0d = %0d", i, dpi_best_trim(mh, i));
      $display("reachable_%0d = %0d", i, dpi_trim_reachable(mh, i));
      $display("switch_mv_%0d = %.3f", i, dpi_switch_mv(mh, i, int'(v[4:0])));
      // the switching points beside the trim and at the model's best (the half-step check)
      $display("switch_below_mv_%0d = %.3f", i, (v[4:0] > 0) ? dpi_switch_mv(mh, i, int'(v[4:0]) - 1) : 0.0 / 0.0);
      $display("switch_above_mv_%0d = %.3f", i, (v[4:0] < 31) ? dpi_switch_mv(mh, i, int'(v[4:0]) + 1) : 0.0 / 0.0);
      $display("best_switch_mv_%0d = %.3f", i, dpi_switch_mv(mh, i, dpi_best_trim(mh, i)));
    end
    $display("idle_mv = %.3f", dpi_idle_mv(mh));
    $display("lsb_mv_model = %.4f", dpi_lsb_mv(mh));
    // mission: counters cleared, the reference DFE on, mission words
    ref_h1 = h1;
    ref_h2 = h2;
    ref_tab_on = (snap_second != 0);
    for (int s = 0; s < 4; s++) ref_tab[s] = snap_tab[s];
    bus_read(AddrCtrl, ctrl);
    bus_write(AddrCtrl, ctrl | 16'h0020);
    ref_compared = 0;
    ref_mismatch = 0;
`ifdef RAFTER_NETLIST
    ref_on = (flash2 == 0);   // no snapshot of the second mode's table at gate level: no reference
`else
    ref_on = 1'b1;
`endif
    ck_edges = 0;
    ckw_edges = 0;
    off_edge_changes = 0;
    clk_watch = 1'b1;
    repeat (mission) @(negedge clk_w_o);
    clk_watch = 1'b0;
    ref_on = 1'b0;
    ref_tab_on = 1'b0;
    read_counts(errors, bits);
    bus_read(AddrStatus, st);
    print_mode("mission_");
    $display("ck_edges = %0d", ck_edges);
    $display("ckw_edges = %0d", ckw_edges);
    $display("data_off_edge_changes = %0d", off_edge_changes);
    $display("mission_state = %0d", st[2:0]);
    $display("mission_words = %0d", mission);
    $display("mission_errors = %0d", errors);
    $display("mission_bits = %0d", bits);
    $display("mission_lock = %0d", st[5]);
    $display("dfe_compared = %0d", ref_compared);
    $display("dfe_mismatches = %0d", ref_mismatch);
    // the model's codes of a further run, for the replay check (the DUT sees them too)
    if ($value$plusargs("codes_out=%s", codes_out)) begin
      int fd, k0;
      if (!$value$plusargs("codes_lines=%d", cap_lines)) cap_lines = 400;
      fd = $fopen(codes_out, "w");
      if (fd == 0) $fatal(1, "cannot write %s", codes_out);
      $fdisplay(fd, "# codes of the model after training (rafter_tb train), one ckw period a line");
      @(posedge clk_i);
      #1;
      for (int l = 0; l < cap_lines; l++) begin
        k0 = cyc_now();
        @(posedge clk_i);
        #1;
        $fdisplay(fd, "%0d %0d %0d %0d %0d %0d %0d %0d", ring_code[k0 % Ring][0],
                  ring_code[k0 % Ring][1], ring_code[k0 % Ring][2], ring_code[k0 % Ring][3],
                  ring_code[k0 % Ring][4], ring_code[k0 % Ring][5], ring_code[k0 % Ring][6],
                  ring_code[k0 % Ring][7]);
      end
      $fclose(fd);
      $display("codes_lines = %0d", cap_lines);
    end
    // the model's least-squares taps over its own codes at the trained trims
    src = SrcZero;
    @(posedge clk_i);
    if (dpi_ls_taps(mh, 4096, ls1, ls2, lsl) < 0) $fatal(1, "rafter_ls_taps: %s", dpi_error(mh));
    $display("ls_h1 = %.5f", ls1);
    $display("ls_h2 = %.5f", ls2);
    $display("ls_level = %.5f", lsl);
    // with +flash2=1 also the least squares at the offset calibration's trims (TRIM_i: the first
    // mode's thresholds, a ladder step a code), ls_first_*: the second mode's taps beside the
    // channel's in codes of the ladder; the model's trims then go back to the port's
    if (flash2 != 0) begin
      for (int i = 0; i < 14; i++)
        if (dpi_set_trim(mh, i, snap_zero[i]) < 0) $fatal(1, "rafter_set_trim: %s", dpi_error(mh));
      if (dpi_ls_taps(mh, 4096, ls1, ls2, lsl) < 0) $fatal(1, "rafter_ls_taps: %s", dpi_error(mh));
      for (int i = 0; i < 14; i++)
        if (dpi_set_trim(mh, i, pushed_trim[i]) < 0) $fatal(1, "rafter_set_trim: %s", dpi_error(mh));
      $display("ls_first_h1 = %.5f", ls1);
      $display("ls_first_h2 = %.5f", ls2);
      $display("ls_first_level = %.5f", lsl);
    end
    // +restarts=N: the LMS's clock stopped and started again N times in TRAINED, on the model's
    // codes (after all of the above, so that none of its figures moves; from TRAINED again,
    // below): CTRL.bg_lms set for
    // 256 words, then cleared for a gap of 64, 2, 8, 40, 64, ... words (2: bg_lms set again
    // while updates are still in flight, so the clock never stops; 8: just after the pipeline
    // has drained). The first run is at the background shift of LMS_STEP (its reset value 12),
    // the others at shift 5, at which an update moves a tap by half an LSB or more (v x 2^11
    // of the accumulator's 2^12 an LSB, v the error sum in 1/64 code, |v| >= 1 unless 0), so
    // that a wrong update soon shows on the taps. The LMS probe (lms_dump) records it all.
    if (!$value$plusargs("restarts=%d", cap_lines)) cap_lines = 0;
    if (cap_lines > 0) begin
      logic [15:0] step0;
      int gaps[4];
      gaps = '{64, 2, 8, 40};
      // the least-squares fit's period of zero codes above has lost the checker's lock (FAIL):
      // a start with skip_cal and skip_adapt (CHECK_LEN 64 for it) brings the slice back to
      // TRAINED on the model's codes, its taps and trims as trained
      src = SrcModel;
      bus_read(AddrCheckLen, v);
      bus_write(AddrCheckLen, 16'd64);
      bus_read(AddrCtrl, ctrl);
      ctrl = ctrl | 16'h0006;
      bus_write(AddrCtrl, ctrl | 16'h0001);
      wait_state(2000, StTrained, st);
      bus_write(AddrCheckLen, v);
      $display("restart_entry_state = %0d", st[2:0]);
      bus_read(AddrLmsStep, step0);
      for (int r = 0; r < cap_lines; r++) begin
        bus_write(AddrLmsStep, {step0[15:12], (r == 0) ? step0[11:8] : 4'd5, step0[7:0]});
        bus_write(AddrCtrl, ctrl | 16'h0080);
        repeat (256) @(negedge clk_w_o);
        bus_write(AddrCtrl, ctrl);
        repeat (gaps[r % 4]) @(negedge clk_w_o);
      end
      bus_write(AddrLmsStep, step0);
      repeat (16) @(negedge clk_w_o);
      bus_read(AddrStatus, st);
      $display("restart_state = %0d", st[2:0]);
      $display("restarts = %0d", cap_lines);
    end
    lms_dump_close();
  endtask

  // replay: codes from a file, taps written, calibration and adaptation skipped, taps
  // frozen; the checker counts until the last complete word of the file's codes.
  // +flash2=1 (+level=, default the reset 2.0 codes): the second mode at once (CTRL.force2 with
  // freeze), so that the codes are decided on its thresholds: the snapshot of the views and the
  // table (place_snap) before the codes, and the reference DFE on that table.
  task automatic sc_replay();
    string codes, decs;
    real h1, h2, lvl;
    int flash2;
    int fd, c[8], nread, errors;
    longint bits;
    logic [15:0] ctrl, st;
    string line;
    if (!$value$plusargs("codes=%s", codes)) $fatal(1, "+codes= missing");
    if (!$value$plusargs("decisions=%s", decs)) $fatal(1, "+decisions= missing");
    if (!$value$plusargs("h1=%f", h1)) $fatal(1, "+h1= missing");
    if (!$value$plusargs("h2=%f", h2)) $fatal(1, "+h2= missing");
    if (!$value$plusargs("flash2=%d", flash2)) flash2 = 0;
    if (!$value$plusargs("level=%f", lvl)) lvl = 2.0;
    fd = $fopen(codes, "r");
    if (fd == 0) $fatal(1, "cannot read %s", codes);
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      if (line.len() == 0 || line.getc(0) == "#" || line.getc(0) == "\n") continue;
      nread = $sscanf(line, "%d %d %d %d %d %d %d %d", c[0], c[1], c[2], c[3], c[4], c[5], c[6], c[7]);
      if (nread != 8) $fatal(1, "%s: line %0d has %0d codes, not 8", codes, file_lines + 1, nread);
      for (int j = 0; j < 8; j++) begin
        if (c[j] < 0 || c[j] > 7) $fatal(1, "%s: code %0d out of 0..7", codes, c[j]);
        file_flat.push_back(c[j]);
      end
      file_lines++;
    end
    $fclose(fd);
    if (file_lines == 0) $fatal(1, "%s: no codes", codes);
    dec_fd = $fopen(decs, "w");
    if (dec_fd == 0) $fatal(1, "cannot write %s", decs);
    $fdisplay(dec_fd, "# index decision: index = 8 x line + position of the code in the codes file");
    src = SrcZero;
    do_reset();
    plusarg_writes();
    bus_write(AddrH1, to_q10(h1));
    bus_write(AddrH2, to_q10(h2));
    if (flash2 != 0) bus_write(AddrLevel, to_q10(lvl));
    bus_write(AddrToLock, 16'hFFFF);
    bus_write(AddrCheckLen, 16'hFFFF);
    ctrl = 16'h000E;                      // skip_cal, skip_adapt, freeze
    if (flash2 != 0) ctrl = ctrl | 16'h0800;   // force2
    bus_write(AddrCtrl, ctrl | 16'h0001); // start: straight to CHECK
    ref_h1 = q10(to_q10(h1));
    ref_h2 = q10(to_q10(h2));
    ref_tab_on = 1'b0;
    if (flash2 != 0) begin
      logic [15:0] lv;
      place_snap(int'(signed'(to_q10(h1))), int'(signed'(to_q10(h2))));
      bus_read(AddrLevel, lv);
      $display("level_written = %.5f", q10(lv));
      $display("level_q10 = %0d", signed'(lv));
      $display("h1_q10 = %0d", signed'(to_q10(h1)));
      $display("h2_q10 = %0d", signed'(to_q10(h2)));
      $display("phase = %0d", snap_phase);
      for (int k = 1; k <= 7; k++) begin
        $display("view_%0d = %0d", k, snap_view[k - 1]);
        $display("view_ok_%0d = %0d", k, snap_vok[k - 1]);
      end
      for (int q = 0; q < 4; q++) $display("table_%0d = %0d", q, snap_tab[q]);
      ref_tab_on = (snap_second != 0);
      for (int q = 0; q < 4; q++) ref_tab[q] = snap_tab[q];
    end
    print_mode("");
    ref_compared = 0;
    ref_mismatch = 0;
    ref_on = 1'b1;
    @(posedge clk_i);
    src = SrcFile;
    // Stop the checker before the first word that holds a period after the file: at the
    // falling edge m the next word holds the periods of edges m - DecLag + 2 and + 3; a
    // write of CTRL.chk_hold now takes effect at the divided edge that would count it.
    waiting = "the end of the replay's codes";
    for (int n = 0; ; n++) begin
      int m;
      @(negedge clk_w_o);
      reg_we_i = 1'b0;
      m = cyc_now();
      // a word clock takes two periods of the file: its end comes within file_lines / 2 + 8
      if (n > file_lines / 2 + 64) begin
        bound_hit("the end of the replay's codes", n);
        break;
      end
      if (ring_line[(m - DecLag + 3) % Ring] == -2 || ring_line[(m - DecLag + 2) % Ring] == -2) begin
        reg_addr_i  = AddrCtrl;
        reg_wdata_i = ctrl | 16'h0040;
        reg_we_i    = 1'b1;
        @(negedge clk_w_o);
        // STATUS as it stands at the edge that meets the first word after the file: lock and
        // lock_lost of the counted words only (the words after the file are not the codes',
        // and lose the lock, which lock_lost keeps even while the counters hold)
        reg_we_i   = 1'b0;
        reg_addr_i = AddrStatus;
        @(negedge clk_w_o);
        st = reg_rdata_o;
        break;
      end
    end
    repeat (4) @(negedge clk_w_o);
    ref_on = 1'b0;
    ref_tab_on = 1'b0;
    $fclose(dec_fd);
    dec_fd = 0;
    read_counts(errors, bits);
    $display("codes_lines = %0d", file_lines);
    $display("h1_written = %.5f", ref_h1);
    $display("h2_written = %.5f", ref_h2);
    $display("errors = %0d", errors);
    $display("bits = %0d", bits);
    $display("lock = %0d", st[5]);
    $display("lock_lost = %0d", st[6]);
    $display("dfe_compared = %0d", ref_compared);
    $display("dfe_mismatches = %0d", ref_mismatch);
  endtask

  // regs: read-back of every read/write register, reset values, read-only registers,
  // overrides (trims, frozen taps), skip_cal, skip_adapt.
  typedef struct packed {
    logic [5:0]  addr;
    logic [15:0] mask;
    logic [15:0] rst;
  } rw_reg_t;

  // A register's reset value as doc/registers.md gives it: +rst_AA=VVVV (hex), written by
  // tb/logic_bench.py from its parse of that file (tb/regmap.py), not from rafter_pkg.
  function automatic logic [15:0] doc_rst(input logic [5:0] a);
    logic [15:0] v;
    if (!$value$plusargs($sformatf("rst_%02h=%%h", a), v))
      $fatal(1, "+rst_%02h= missing: the reset value of 0x%02h from doc/registers.md", a, a);
    return v;
  endfunction

  task automatic sc_regs();
    rw_reg_t regs[$];
    logic [15:0] v, st, ctrl;
    logic [15:0] pats[4];
    int rb_err, rst_err, ro_err, ovr_err, n_rw;
    pats = '{16'hA5A5, 16'h5A5A, 16'hFFFF, 16'h0000};
    open_model();
    src = SrcModel;
    do_reset();
    // masks: the fields the map gives each register (start and clear of CTRL are pulses);
    // reset values: doc/registers.md's (doc_rst)
    regs.push_back('{AddrCtrl,      16'h0FDE, doc_rst(AddrCtrl)});
    regs.push_back('{AddrToCal,     16'hFFFF, doc_rst(AddrToCal)});
    regs.push_back('{AddrToAdapt,   16'hFFFF, doc_rst(AddrToAdapt)});
    regs.push_back('{AddrToLock,    16'hFFFF, doc_rst(AddrToLock)});
    regs.push_back('{AddrCheckLen,  16'hFFFF, doc_rst(AddrCheckLen)});
    regs.push_back('{AddrCalSettle, 16'h00FF, doc_rst(AddrCalSettle)});
    regs.push_back('{AddrCalVote,   16'h00FF, doc_rst(AddrCalVote)});
    regs.push_back('{AddrLmsStep,   16'hFFFF, doc_rst(AddrLmsStep)});
    regs.push_back('{AddrLmsLarge,  16'hFFFF, doc_rst(AddrLmsLarge)});
    regs.push_back('{AddrLmsSmall,  16'hFFFF, doc_rst(AddrLmsSmall)});
    regs.push_back('{AddrLmsConv,   16'hFFFF, doc_rst(AddrLmsConv)});
    regs.push_back('{AddrLevelMin,  16'hFFFF, doc_rst(AddrLevelMin)});
    regs.push_back('{AddrH1,        16'hFFFF, doc_rst(AddrH1)});
    regs.push_back('{AddrH2,        16'hFFFF, doc_rst(AddrH2)});
    regs.push_back('{AddrLevel,     16'hFFFF, doc_rst(AddrLevel)});
    for (int j = 0; j < 5; j++)
      regs.push_back('{AddrLive + 6'(j), (j < 4) ? 16'h7FFF : 16'h03FF, doc_rst(AddrLive + 6'(j))});
    for (int i = 0; i < 14; i++) regs.push_back('{AddrTrimOvr + 6'(i), 16'h001F, doc_rst(AddrTrimOvr + 6'(i))});
    n_rw = regs.size();
    rb_err = 0;
    rst_err = 0;
    foreach (regs[r]) begin
      bus_read(regs[r].addr, v);
      if (v != regs[r].rst) begin
        rst_err++;
        $display("note: reset value of 0x%02h is 0x%04h, expected 0x%04h", regs[r].addr, v, regs[r].rst);
      end
    end
    foreach (regs[r]) begin
      foreach (pats[p]) begin
        bus_write(regs[r].addr, pats[p] & regs[r].mask);
        bus_read(regs[r].addr, v);
        if (v != (pats[p] & regs[r].mask)) begin
          rb_err++;
          $display("note: 0x%02h wrote 0x%04h read 0x%04h", regs[r].addr, pats[p] & regs[r].mask, v);
        end
      end
    end
    // back to the reset values for what follows
    foreach (regs[r]) bus_write(regs[r].addr, regs[r].rst);
    // read-only registers keep their value when written (their values: the doc's)
    ro_err = 0;
    bus_write(AddrId, 16'h0000);
    bus_read(AddrId, v);
    if (v != doc_rst(AddrId)) ro_err++;
    bus_write(AddrStatus, 16'hFFFF);
    bus_read(AddrStatus, v);
    if (16'(v[4:0]) != (doc_rst(AddrStatus) & 16'h001F)) ro_err++;   // state and flags (lock may follow the codes)
    bus_write(AddrTrim + 6'd3, 16'h0001);
    bus_read(AddrTrim + 6'd3, v);
    if (v != doc_rst(AddrTrim + 6'd3)) ro_err++;
    bus_write(AddrTrainHi, 16'hFFFF);
    bus_read(AddrTrainHi, v);
    if (v != 16'd0) ro_err++;
    bus_write(AddrMode, 16'hFFFF);
    bus_read(AddrMode, v);
    if (v != doc_rst(AddrMode)) ro_err++;
    $display("rw_registers = %0d", n_rw);
    $display("reset_value_errors = %0d", rst_err);
    $display("readback_errors = %0d", rb_err);
    $display("readonly_errors = %0d", ro_err);

    // trim override: every trim_o follows its TRIM_OVR register, and falls back without it
    ovr_err = 0;
    for (int i = 0; i < 14; i++) bus_write(AddrTrimOvr + 6'(i), 16'((i * 7 + 3) % 32));
    bus_write(AddrCtrl, 16'h0010);
    repeat (3) @(negedge clk_w_o);
    for (int i = 0; i < 14; i++) if (int'(trim_o[i]) != (i * 7 + 3) % 32) ovr_err++;
    bus_write(AddrCtrl, 16'h0000);
    repeat (3) @(negedge clk_w_o);
    for (int i = 0; i < 14; i++) if (16'(trim_o[i]) != doc_rst(AddrTrim + 6'(i))) ovr_err++;
    $display("trim_override_errors = %0d", ovr_err);

    // frozen written taps through a whole (short) adaptation, and the DFE uses them
    bus_write(AddrLmsLarge, 16'd64);
    bus_write(AddrLmsSmall, 16'd256);
    bus_write(AddrCheckLen, 16'd256);
    bus_write(AddrH1, 16'sd768);        // 0.75
    bus_write(AddrH2, -16'sd256);       // -0.25
    bus_write(AddrLevel, 16'sd1536);    // 1.5
    ref_h1 = 0.75;
    ref_h2 = -0.25;
    ref_compared = 0;
    ref_mismatch = 0;
    ref_on = 1'b1;
    ctrl = 16'h000A;                    // skip_cal, freeze
    bus_write(AddrCtrl, ctrl | 16'h0001);
    cal_words = 0;
    watch_cal = 1'b1;
    poll(20000, 0, st);
    ref_on = 1'b0;
    $display("freeze_states_seen = %0d", states_seen);
    bus_read(AddrH1, v);    $display("freeze_h1 = %.5f", q10(v));
    bus_read(AddrH2, v);    $display("freeze_h2 = %.5f", q10(v));
    bus_read(AddrLevel, v); $display("freeze_level = %.5f", q10(v));
    $display("freeze_dfe_compared = %0d", ref_compared);
    $display("freeze_dfe_mismatches = %0d", ref_mismatch);
    $display("skip_cal_cal_words = %0d", cal_words);
    // not frozen: the same short adaptation moves the taps
    bus_write(AddrCtrl, 16'h0002 | 16'h0001);
    poll(20000, 0, st);
    bus_read(AddrH1, v);    $display("adapt_h1 = %.5f", q10(v));
    bus_read(AddrLevel, v); $display("adapt_level = %.5f", q10(v));
    // skip_adapt (and skip_cal): IDLE -> CHECK directly
    bus_write(AddrCtrl, 16'h0006 | 16'h0001);
    poll(20000, 0, st);
    $display("skip_adapt_states_seen = %0d", states_seen);
    $display("skip_adapt_state = %0d", st[2:0]);
    $display("skip_both_cal_words = %0d", cal_words);
    watch_cal = 1'b0;
  endtask

  // calfail: one comparator moved beyond the trim range; the sequencer must name it.
  task automatic sc_calfail();
    int idx, max_words;
    real mv;
    logic [15:0] st, ctrl;
    open_model();
    if (!$value$plusargs("offset_index=%d", idx)) $fatal(1, "+offset_index= missing");
    if (!$value$plusargs("offset_mv=%f", mv)) $fatal(1, "+offset_mv= missing");
    if (dpi_set_offset_mv(mh, idx, mv) < 0) $fatal(1, "rafter_set_offset_mv: %s", dpi_error(mh));
    $display("offset_index = %0d", idx);
    $display("offset_mv = %.1f", mv);
    $display("reachable = %0d", dpi_trim_reachable(mh, idx));
    src = SrcModel;
    do_reset();
    plusarg_writes();
    if (!$value$plusargs("max_words=%d", max_words)) max_words = 100000;
    bus_read(AddrCtrl, ctrl);
    bus_write(AddrCtrl, ctrl | 16'h0001);
    poll(max_words, 0, st);
    print_status("");
    $display("fail_word = %0d", state_first[StFail]);
    $display("cal_entered = %0d", state_first[StCal]);
    bus_read(AddrToCal, st);
    $display("to_cal = %0d", st);
  endtask

  // timeouts: each state's time-out fires with its cause, within its time.
  task automatic sc_timeouts();
    logic [15:0] st;
    open_model();
    // Each time-out is timed at the ports: from the edge after the one that sampled the start
    // (the state's first edge) to the edge after which fail_o rose.
    // calibration: 20 words a comparator are too few for a trial of 24 words
    src = SrcModel;
    do_reset();
    bus_write(AddrToCal, 16'd20);
    start_write(16'h0000);
    poll(20000, 0, st);
    print_status("cal_to_");
    $display("cal_to_fail_word = %0d", fail_rise_w - (start_w + 1));
    // adaptation: 100 words against LMS_LARGE
    do_reset();
    bus_write(AddrToAdapt, 16'd100);
    start_write(16'h0002);
    poll(20000, 0, st);
    print_status("adapt_to_");
    $display("adapt_to_fail_word = %0d", fail_rise_w - (start_w + 1));
    // lock: all-zero codes never lock
    src = SrcZero;
    do_reset();
    bus_write(AddrToLock, 16'd200);
    start_write(16'h0006);
    poll(20000, 0, st);
    print_status("lock_to_");
    $display("lock_to_fail_word = %0d", fail_rise_w - (start_w + 1));
  endtask

  // resetmid: reset in the middle of adaptation, every output at its reset value during
  // reset, then a full training again.
  task automatic sc_resetmid();
    logic [15:0] st, v;
    int bad, k;
    open_model();
    src = SrcModel;
    do_reset();
    bus_write(AddrCtrl, 16'h0001);
    // into adaptation and 1000 words further
    k = 0;
    waiting = "ADAPT before the reset (resetmid)";
    do begin
      bus_read(AddrStatus, st);
      k++;
    end while (st[2:0] != StAdapt && k < 50000);
    if (st[2:0] != StAdapt) bound_hit("ADAPT before the reset", 2 * k);
    repeat (1000) @(negedge clk_w_o);
    bus_read(AddrStatus, st);
    $display("state_before_reset = %0d", st[2:0]);
    bus_read(AddrH1, v);
    $display("h1_before_reset = %.5f", q10(v));
    #(PeriodPs / 3);           // not aligned to any clock edge
    rst_ni = 1'b0;
    #1;
    bad = 0;
    for (int t = 0; t < 10; t++) begin
      if (trained_o !== 1'b0 || fail_o !== 1'b0 || cal_o !== 1'b0 || data_valid_o !== 1'b0) bad++;
      if (data_o !== 16'd0 || reg_rdata_o !== 16'd0) bad++;
      for (int i = 0; i < 14; i++) if (16'(trim_o[i]) !== doc_rst(AddrTrim + 6'(i))) bad++;
      @(posedge clk_i);
      #1;
    end
    $display("reset_output_errors = %0d", bad);
    @(negedge clk_i);
    rst_ni = 1'b1;
    waiting = "clk_w_o after the second reset (resetmid)";
    fork
      bus_ready();
      begin
        repeat (64) @(posedge clk_i);
        $fatal(1, "the DUT's word clock clk_w_o did not start within 64 ckw periods of the second release");
      end
    join_any
    disable fork;
    repeat (2) @(negedge clk_w_o);
    bus_read(AddrStatus, st);
    $display("after_reset_status = %0d", st);
    bus_read(AddrH1, v);
    $display("after_reset_h1 = %.5f", q10(v));
    bus_read(AddrLevel, v);
    $display("after_reset_level = %.5f", q10(v));
    bus_write(AddrCtrl, 16'h0001);
    poll(160000, 0, st);
    print_status("retrain_");
  endtask

  // prbs: the checker on the bench's own PRBS7 with bit errors at known places, taps 0.
  task automatic sc_prbs();
    int errors, nflip, n0;
    longint bits;
    logic [15:0] st;
    if (!$value$plusargs("flips=%d", nflip)) nflip = 5;
    src = SrcPrbs;
    do_reset();
    bus_write(AddrToLock, 16'hFFFF);
    bus_write(AddrCheckLen, 16'hFFFF);
    bus_write(AddrCtrl, 16'h000E | 16'h0001);
    repeat (64) @(negedge clk_w_o);
    bus_read(AddrStatus, st);
    $display("lock_before = %0d", st[5]);
    bus_write(AddrCtrl, 16'h000E | 16'h0020);
    // flips one every 997 bits, starting well after the bits already sent
    n0 = prbs_n + 4096;
    for (int f = 0; f < nflip; f++) prbs_flip.push_back(n0 + 997 * f);
    repeat ((4096 + 997 * nflip) / 16 + 64) @(negedge clk_w_o);
    read_counts(errors, bits);
    bus_read(AddrStatus, st);
    $display("flips_sent = %0d", prbs_flips_sent);
    $display("errors = %0d", errors);
    $display("bits = %0d", bits);
    $display("lock = %0d", st[5]);
    $display("lock_lost = %0d", st[6]);
  endtask

  // ------------------------------------------------------------------ repairs' scenarios
  // Inverted bits of the prbs source: n of them, starting `ahead` bits after the last bit
  // generated (appended to the queue in order).
  task automatic prbs_invert(input int ahead, input int n);
    int last;
    last = (prbs_flip.size() > 0) ? prbs_flip[prbs_flip.size() - 1] : -1;
    for (int i = 0; i < n; i++) begin
      if (prbs_n + ahead + i <= last) $fatal(1, "prbs_invert: bits out of order");
      prbs_flip.push_back(prbs_n + ahead + i);
    end
  endtask

  task automatic wait_state(input int max_words, input logic [2:0] want, output logic [15:0] st);
    int t0;
    t0 = w_count;
    waiting = $sformatf("state %0d (wait_state)", want);
    do bus_read(AddrStatus, st);
    while (st[2:0] != want && w_count - t0 < max_words);
    if (st[2:0] != want) bound_hit($sformatf("state %0d (in state %0d)", want, st[2:0]), max_words);
  endtask

  // The calibration's results and the model's best codes, trim_N and best_trim_N.
  task automatic print_trims();
    logic [15:0] v;
    for (int i = 0; i < 14; i++) begin
      bus_read(AddrTrim + 6'(i), v);
      $display("trim_%0d = %0d", i, v);
      $display("best_trim_%0d = %0d", i, dpi_best_trim(mh, i));
    end
  endtask

  // calend: one comparator moved so that its switching point at the end code of its trim
  // (+end=31 or 0) lies +depth= of a trim step (the step beside that end, 0 < depth < 0.5)
  // inside (+inside=1: still reachable, the end code its best) or outside (+inside=0) of the
  // held idle value; then a full training. 0.15 of a step inside at code 31 (about 1.1 mV:
  // the fault was found at 0.96 mV) puts the toggling point at code 30.85: at trim 31
  // the comparator decides 1 on about 59 % of the calibration's samples (the fitted models'
  // noise, about 5 mV rms, against steps of 7 to 8 mV there), a weak 1 for the comparator
  // above it. (Half a step would tie the end code and its neighbour.)
  task automatic sc_calend();
    int idx, e, ins, nxt;
    real sp_end, sp_nxt, step, idle, target, mv, depth;
    logic [15:0] st;
    open_model();
    if (!$value$plusargs("offset_index=%d", idx)) $fatal(1, "+offset_index= missing");
    if (!$value$plusargs("end=%d", e)) $fatal(1, "+end= missing");
    if (!$value$plusargs("inside=%d", ins)) $fatal(1, "+inside= missing");
    if (!$value$plusargs("depth=%f", depth)) $fatal(1, "+depth= missing");
    if (e != 0 && e != 31) $fatal(1, "+end= is 0 or 31");
    if (!(depth > 0.0 && depth < 0.5)) $fatal(1, "+depth= lies between 0 and 0.5");
    nxt = (e == 31) ? 30 : 1;
    sp_end = dpi_switch_mv(mh, idx, e);
    sp_nxt = dpi_switch_mv(mh, idx, nxt);
    idle = dpi_idle_mv(mh);
    // a higher code moves the switching point negative: step > 0 at either end
    step = (e == 31) ? sp_nxt - sp_end : sp_end - sp_nxt;
    // code 31: inside is below the held idle value; code 0: inside is above it
    target = idle + ((e == 31) == (ins != 0) ? -depth : depth) * step;
    mv = target - sp_end;
    if (dpi_set_offset_mv(mh, idx, mv) < 0) $fatal(1, "rafter_set_offset_mv: %s", dpi_error(mh));
    $display("offset_index = %0d", idx);
    $display("end_code = %0d", e);
    $display("inside = %0d", ins);
    $display("depth = %.3f", depth);
    $display("offset_mv = %.3f", mv);
    $display("step_mv = %.3f", step);
    $display("end_switch_mv = %.3f", dpi_switch_mv(mh, idx, e));
    $display("idle_mv = %.3f", idle);
    $display("reachable = %0d", dpi_trim_reachable(mh, idx));
    src = SrcModel;
    do_reset();
    plusarg_writes();
    start_write(16'h0000);
    poll(100000, 0, st);
    print_status("");
    print_trims();
  endtask

  // calvote0: CAL_VOTE written 0 (a vote of one word), then a full training.
  task automatic sc_calvote0();
    logic [15:0] st, v;
    open_model();
    src = SrcModel;
    do_reset();
    plusarg_writes();
    bus_write(AddrCalVote, 16'd0);
    bus_read(AddrCalVote, v);
    $display("cal_vote_read = %0d", v);
    start_write(16'h0000);
    poll(100000, 0, st);
    print_status("");
    $display("cal_rise_w = %0d", cal_rise_w);
    $display("cal_fall_w = %0d", cal_fall_w);
    print_trims();
  endtask

  // flush: the first word clock at which the LMS moves a tap after ADAPT's first edge. The
  // level is read every two word clocks from the end of calibration (cal_o falls one edge
  // after the state left CAL); a read returns the register as it was before the edge that
  // registered it.
  task automatic sc_flush();
    logic [15:0] st, v, v0;
    int entry, prev, moved;
    open_model();
    src = SrcModel;
    do_reset();
    plusarg_writes();
    start_write(16'h0000);
    waiting = "the end of calibration (flush)";
    while (cal_fall_w < 0 && w_count - start_w < 100000) @(negedge clk_w_o);
    if (cal_fall_w < 0) $fatal(1, "calibration did not end within 100000 word clocks");
    entry = cal_fall_w - 1;
    bus_read(AddrLevel, v0);
    prev = w_count - 1;
    moved = -1;
    for (int r = 0; r < 200 && moved < 0; r++) begin
      bus_read(AddrLevel, v);
      if (v != v0) moved = w_count - 1;
      else prev = w_count - 1;
    end
    bus_read(AddrCalSettle, st);
    $display("cal_settle = %0d", st);
    $display("flush_unmoved_to = %0d", prev - entry);
    $display("flush_first_move = %0d", moved - entry);
  endtask

  // bglms: after training, the level written 0.5 code off (it enters only the LMS's error, not
  // a decision); with CTRL.bg_lms the background LMS takes it back, without it stays.
  task automatic sc_bglms();
    logic [15:0] st, ctrl, v;
    real h1, h2, lvl;
    int wait_words;
    open_model();
    src = SrcModel;
    do_reset();
    plusarg_writes();
    if (!$value$plusargs("bg_words=%d", wait_words)) wait_words = 8192;
    start_write(16'h0000);
    poll(160000, 0, st);
    $display("trained_state = %0d", st[2:0]);
    bus_read(AddrH1, v);    h1 = q10(v);
    bus_read(AddrH2, v);    h2 = q10(v);
    bus_read(AddrLevel, v); lvl = q10(v);
    $display("trained_h1 = %.5f", h1);
    $display("trained_h2 = %.5f", h2);
    $display("trained_level = %.5f", lvl);
    $display("bg_words = %0d", wait_words);
    bus_read(AddrCtrl, ctrl);
    bus_write(AddrLevel, to_q10(lvl + 0.5));
    bus_write(AddrCtrl, ctrl | 16'h0080);
    repeat (wait_words) @(negedge clk_w_o);
    bus_read(AddrLevel, v); $display("bg_level = %.5f", q10(v));
    bus_read(AddrH1, v);    $display("bg_h1 = %.5f", q10(v));
    bus_read(AddrH2, v);    $display("bg_h2 = %.5f", q10(v));
    bus_read(AddrStatus, st);
    $display("bg_state = %0d", st[2:0]);
    bus_write(AddrCtrl, ctrl);
    bus_write(AddrLevel, to_q10(lvl + 0.5));
    repeat (wait_words) @(negedge clk_w_o);
    bus_read(AddrLevel, v); $display("nobg_level = %.5f", q10(v));
    bus_read(AddrStatus, st);
    $display("nobg_state = %0d", st[2:0]);
  endtask

  // Two register writes gap word clocks apart (0: in consecutive clocks, which one call of
  // bus_write after another cannot do; 1: as two bus_write calls).
  task automatic bus_write_pair(input logic [5:0] a0, input logic [15:0] d0,
                                input logic [5:0] a1, input logic [15:0] d1, input int gap);
    @(negedge clk_w_o);
    reg_addr_i  = a0;
    reg_wdata_i = d0;
    reg_we_i    = 1'b1;
    @(negedge clk_w_o);
    if (gap > 0) begin
      reg_we_i = 1'b0;
      repeat (gap) @(negedge clk_w_o);
    end
    reg_addr_i  = a1;
    reg_wdata_i = d1;
    reg_we_i    = 1'b1;
    @(negedge clk_w_o);
    reg_we_i    = 1'b0;
  endtask

  // bgrace: a LEVEL write racing the background LMS's updates in flight. After training,
  // CTRL.bg_lms on at the background shift +bg_shift= (LMS_STEP[11:8]); LEVEL written one
  // code above its trained value, so that the updates the LMS then computes pull it down
  // (e d is about -1 code a sample); after 8 words (the pipeline full of those updates)
  // CTRL.bg_lms cleared and LEVEL written +gap= word clocks later (0: the next clock). With
  // bg_lms off nothing may move a tap: LEVEL must read as written, and H1, H2 and LEVEL the
  // same just after the write and 256 words later.
  task automatic sc_bgrace();
    logic [15:0] st, ctrl, step, v, lvl_w;
    int gap, shift;
    real lvl;
    open_model();
    src = SrcModel;
    do_reset();
    plusarg_writes();
    if (!$value$plusargs("gap=%d", gap)) $fatal(1, "+gap= missing");
    if (!$value$plusargs("bg_shift=%d", shift)) $fatal(1, "+bg_shift= missing");
    $display("gap = %0d", gap);
    $display("bg_shift = %0d", shift);
    start_write(16'h0000);
    poll(160000, 0, st);
    $display("trained_state = %0d", st[2:0]);
    bus_read(AddrLevel, v); lvl = q10(v);
    $display("trained_level = %.5f", lvl);
    bus_read(AddrLmsStep, step);
    bus_write(AddrLmsStep, {step[15:12], 4'(shift), step[7:0]});
    bus_read(AddrCtrl, ctrl);
    bus_write(AddrCtrl, ctrl | 16'h0080);
    repeat (64) @(negedge clk_w_o);
    bus_write(AddrLevel, to_q10(lvl + 1.0));
    repeat (8) @(negedge clk_w_o);
    lvl_w = to_q10(lvl + 0.5);
    bus_write_pair(AddrCtrl, ctrl, AddrLevel, lvl_w, gap);
    $display("written_level_q10 = %0d", signed'(lvl_w));
    bus_read(AddrH1, v);    $display("after_h1_q10 = %0d", signed'(v));
    bus_read(AddrH2, v);    $display("after_h2_q10 = %0d", signed'(v));
    bus_read(AddrLevel, v); $display("after_level_q10 = %0d", signed'(v));
    repeat (256) @(negedge clk_w_o);
    bus_read(AddrH1, v);    $display("end_h1_q10 = %0d", signed'(v));
    bus_read(AddrH2, v);    $display("end_h2_q10 = %0d", signed'(v));
    bus_read(AddrLevel, v); $display("end_level_q10 = %0d", signed'(v));
    bus_read(AddrStatus, st);
    $display("end_state = %0d", st[2:0]);
  endtask

  // seqchk: the sequencer and checker on the bench's PRBS7 codes (taps 0, calibration and
  // adaptation skipped), one +case= a run:
  //   lost_in_check      TO_LOCK 64, no end to CHECK: lock, then 16 inverted bits after more
  //                      than TO_LOCK words;
  //   lost_held          lock, CTRL.chk_hold, then 16 inverted bits: lock_lost must be set;
  //   trained_error      CHECK_LEN 64 to TRAINED, then one inverted bit;
  //   trained_burst      to TRAINED, then 16 inverted bits;
  //   trained_unwatched  the same two with CTRL.watch_off.
  task automatic sc_seqchk();
    string c;
    logic [15:0] st, ctrl;
    int errors;
    longint bits;
    if (!$value$plusargs("case=%s", c)) $fatal(1, "+case= missing");
    $display("case = %s", c);
    src = SrcPrbs;
    do_reset();
    ctrl = 16'h0006 | ((c == "trained_unwatched") ? 16'h0100 : 16'h0000);
    bus_write(AddrToLock, (c == "lost_in_check") ? 16'd64 : 16'hFFFF);
    bus_write(AddrCheckLen, (c == "lost_in_check" || c == "lost_held") ? 16'hFFFF : 16'd64);
    start_write(ctrl);
    if (c == "lost_in_check" || c == "lost_held") begin
      repeat (200) @(negedge clk_w_o);
    end else begin
      wait_state(2000, StTrained, st);
    end
    bus_read(AddrStatus, st);
    $display("before_state = %0d", st[2:0]);
    $display("before_lock = %0d", st[5]);
    if (c == "lost_held") bus_write(AddrCtrl, ctrl | 16'h0040);
    if (c == "trained_error") begin
      prbs_invert(256, 1);
    end else if (c == "trained_unwatched") begin
      prbs_invert(256, 1);
      prbs_invert(1024, 16);
    end else begin
      prbs_invert(256, 16);
    end
    repeat (160) @(negedge clk_w_o);
    print_status("");
    bus_read(AddrStatus, st);
    $display("lock = %0d", st[5]);
    $display("lock_lost = %0d", st[6]);
    read_counts(errors, bits);
    $display("errors = %0d", errors);
    $display("flips_sent = %0d", prbs_flips_sent);
  endtask

  // chkoff: the checker's clock gate (rtl/rafter_prbs_chk.sv, CTRL.chk_off). To TRAINED on the
  // bench's PRBS7 (taps 0, calibration and adaptation skipped, CHECK_LEN 64) with
  // CTRL.watch_off and CTRL.chk_off set; 16 inverted bits while the checker is off, which must
  // move nothing (BITS, ERRORS, lock and lock_lost hold); then chk_off cleared: BITS counts
  // again, and the resumed checker, back in step, counts no error and keeps its lock.
  task automatic sc_chkoff();
    logic [15:0] st, ctrl;
    int errors;
    longint bits;
    src = SrcPrbs;
    do_reset();
    ctrl = 16'h0306;                        // skip_cal, skip_adapt, watch_off, chk_off
    bus_write(AddrToLock, 16'hFFFF);
    bus_write(AddrCheckLen, 16'd64);
    start_write(ctrl);
    wait_state(2000, StTrained, st);
    $display("before_state = %0d", st[2:0]);
    $display("before_lock = %0d", st[5]);
    read_counts(errors, bits);
    $display("off_bits_first = %0d", bits);
    $display("off_errors_first = %0d", errors);
    prbs_invert(256, 16);
    repeat (160) @(negedge clk_w_o);
    bus_read(AddrStatus, st);
    $display("off_state = %0d", st[2:0]);
    $display("off_lock = %0d", st[5]);
    $display("off_lock_lost = %0d", st[6]);
    read_counts(errors, bits);
    $display("off_bits_last = %0d", bits);
    $display("off_errors_last = %0d", errors);
    $display("off_flips_sent = %0d", prbs_flips_sent);
    bus_write(AddrCtrl, ctrl & ~16'h0200);  // chk_off cleared: the clock on again
    read_counts(errors, bits);
    $display("on_bits_first = %0d", bits);
    repeat (160) @(negedge clk_w_o);
    bus_read(AddrStatus, st);
    $display("on_state = %0d", st[2:0]);
    $display("on_lock = %0d", st[5]);
    $display("on_lock_lost = %0d", st[6]);
    read_counts(errors, bits);
    $display("on_bits_last = %0d", bits);
    $display("on_errors_last = %0d", errors);
  endtask

  // bitslatch: BITS read as LO then HI, over and over, while the checker counts through three
  // wraps of the low half (16 bits a word); a pair must never be less than the pair before or
  // more than it by the bits of the words between (plus a word). The gaps between pairs vary
  // (0, 1, 2 word clocks), so that some LO read falls in each half-word before a wrap.
  task automatic sc_bitslatch();
    logic [15:0] st, lo, hi;
    longint prev, val, span;
    int prev_w, pairs, bad, wraps, t0;
    src = SrcPrbs;
    do_reset();
    bus_write(AddrToLock, 16'hFFFF);
    bus_write(AddrCheckLen, 16'hFFFF);
    start_write(16'h0006);
    repeat (64) @(negedge clk_w_o);
    bus_read(AddrStatus, st);
    $display("lock = %0d", st[5]);
    prev = 0;
    prev_w = w_count;
    pairs = 0;
    bad = 0;
    wraps = 0;
    t0 = w_count;
    waiting = "three wraps of BITS_LO (bitslatch)";
    // bounded: three wraps take 3 x 4096 words of a locked checker
    while (wraps < 3 && pairs < 20000) begin
      bus_read(AddrBitsLo, lo);
      bus_read(AddrBitsHi, hi);
      val = longint'({hi, lo});
      span = longint'(w_count) - longint'(prev_w) + 1;
      if (pairs > 0 && (val < prev || val > prev + 16 * span)) begin
        bad++;
        if (bad <= 5) $display("note: BITS pair 0x%08h after 0x%08h, %0d words apart", val, prev, w_count - prev_w);
      end
      if (pairs > 0 && (val >> 16) != (prev >> 16)) wraps++;
      prev = val;
      prev_w = w_count;
      pairs++;
      repeat (pairs % 3) @(negedge clk_w_o);
    end
    if (wraps < 3) bound_hit($sformatf("three wraps of BITS_LO (%0d seen)", wraps), w_count - t0);
    $display("bits_pairs = %0d", pairs);
    $display("bits_pair_errors = %0d", bad);
    $display("bits_wraps = %0d", wraps);
  endtask

  // ------------------------------------------------------------------ edge cases' scenarios
  // Wait, bounded, until the sequence has left CAL (ADAPT, CHECK or FAIL after CAL was seen),
  // or until it fails; STATUS polled every two word clocks.
  task automatic wait_cal_end(input int max_words, output logic [15:0] st);
    int t0;
    logic seen;
    t0 = w_count;
    seen = 1'b0;
    waiting = "the end of calibration (wait_cal_end)";
    forever begin
      bus_read(AddrStatus, st);
      if (st[2:0] == StCal) seen = 1'b1;
      if (st[4] || (seen && st[2:0] != StCal)) break;
      if (w_count - t0 > max_words) begin
        bound_hit($sformatf("the end of calibration (in state %0d)", st[2:0]), max_words);
        break;
      end
    end
  endtask

  // calonly: a calibration alone, on the model (+src=model, the default) or on the bench's
  // deterministic comparators (+src=comp, +comp_t_I= and +comp_w_I=); it ends when the
  // sequence leaves CAL. Prints the status, the calibration's words at the ports and the trims.
  task automatic sc_calonly();
    string sname;
    logic [15:0] st;
    int max_words;
    if (!$value$plusargs("src=%s", sname)) sname = "model";
    if (!$value$plusargs("max_words=%d", max_words)) max_words = 20000;
    if (sname == "comp") begin
      for (int i = 0; i < 14; i++) begin
        real t, w;
        if (!$value$plusargs($sformatf("comp_t_%0d=%%f", i), t)) $fatal(1, "+comp_t_%0d= missing", i);
        if (!$value$plusargs($sformatf("comp_w_%0d=%%f", i), w)) w = 2.0;
        if (!(w > 0.0)) $fatal(1, "+comp_w_%0d= must be positive", i);
        comp_t[i] = t;
        comp_w[i] = w;
        comp_acc[i] = 0;
      end
      src = SrcComp;
    end else if (sname == "model") begin
      open_model();
      src = SrcModel;
    end else begin
      $fatal(1, "+src=%s: model or comp", sname);
    end
    $display("src = %s", sname);
    do_reset();
    plusarg_writes();
    start_write(16'h0000);
    wait_cal_end(max_words, st);
    print_status("");
    $display("cal_rise_w = %0d", cal_rise_w);
    $display("cal_fall_w = %0d", cal_fall_w);
    $display("fail_rise_w = %0d", fail_rise_w);
    $display("start_w = %0d", start_w);
    for (int i = 0; i < 14; i++) begin
      logic [15:0] v;
      bus_read(AddrTrim + 6'(i), v);
      $display("trim_%0d = %0d", i, v);
    end
  endtask

  // ovrcal: CTRL.trim_ovr written during calibration's search. TRIM_OVR_i written to
  // (7 i + 3) mod 32 before the start; once cal_o has been high for 300 word clocks (inside
  // the search of comparator 1) CTRL is written with trim_ovr; then for 64 word clocks
  // (from the fourth after the write: the write's edge, the trims' flop and a margin) trim_o
  // is compared with TRIM_OVR at every falling edge of clk_w_o while STATUS shows CAL.
  task automatic sc_ovrcal();
    logic [15:0] st;
    int bad, words, t0;
    open_model();
    src = SrcModel;
    do_reset();
    plusarg_writes();
    for (int i = 0; i < 14; i++) bus_write(AddrTrimOvr + 6'(i), 16'((i * 7 + 3) % 32));
    start_write(16'h0000);
    t0 = w_count;
    waiting = "cal_o (ovrcal)";
    while (cal_rise_w < 0 && w_count - t0 < 1000) @(negedge clk_w_o);
    if (cal_rise_w < 0) bound_hit("cal_o high", 1000);
    while (w_count < cal_rise_w + 300 && w_count - t0 < 2000) @(negedge clk_w_o);
    bus_write(AddrCtrl, 16'h0010);
    repeat (3) @(negedge clk_w_o);
    bus_read(AddrStatus, st);
    $display("ovr_state_at_write = %0d", st[2:0]);
    bad = 0;
    words = 0;
    for (int n = 0; n < 64; n++) begin
      @(negedge clk_w_o);
      words++;
      for (int i = 0; i < 14; i++) if (int'(trim_o[i]) != (i * 7 + 3) % 32) begin
        bad++;
        break;
      end
    end
    bus_read(AddrStatus, st);
    $display("ovr_state_after = %0d", st[2:0]);
    $display("ovr_cal_port = %0d", cal_o);
    $display("ovr_words = %0d", words);
    $display("ovr_mismatch_words = %0d", bad);
    for (int i = 0; i < 14; i++) $display("ovr_trim_port_%0d = %0d", i, trim_o[i]);
  endtask

  // smallstep: the small step's length in word clocks. Calibration skipped, LMS_CONV written
  // 0xFFF0 (every block converged) so that ADAPT ends at the first block end at least
  // LMS_SMALL words into the small step (+w writes set LMS_LARGE and LMS_SMALL). STATUS is read
  // every two word clocks: small_w is the first read with lms_small set, check_w the first
  // that shows CHECK (one read latency in both).
  task automatic sc_smallstep();
    logic [15:0] st;
    int t0, small_w, check_w;
    open_model();
    src = SrcModel;
    do_reset();
    bus_write(AddrLmsConv, 16'hFFF0);
    plusarg_writes();
    start_write(16'h0002);
    t0 = w_count;
    small_w = -1;
    check_w = -1;
    waiting = "CHECK after the small step (smallstep)";
    forever begin
      bus_read(AddrStatus, st);
      if (st[7] && st[2:0] == StAdapt && small_w < 0) small_w = w_count;
      if (st[2:0] != StAdapt && st[2:0] != StIdle && w_count - t0 > 4) begin
        check_w = w_count;
        break;
      end
      if (w_count - t0 > 40000) begin
        bound_hit($sformatf("the end of ADAPT (in state %0d)", st[2:0]), 40000);
        break;
      end
    end
    $display("small_state_after = %0d", st[2:0]);
    $display("small_w = %0d", small_w);
    $display("small_check_w = %0d", check_w);
    $display("small_words = %0d", (small_w >= 0 && check_w >= 0) ? check_w - small_w : -1);
  endtask

  // converge: calibration skipped, LMS_LARGE and LMS_SMALL written 0 (+w writes), so that
  // ADAPT is the small step from its flush on and may end at any block end at which the taps
  // moved by at most LMS_CONV over the block. The taps are read in turn (H1, H2, LEVEL, then
  // STATUS: eight word clocks a sample) into +trace=; the first read after ADAPT gives its end.
  task automatic sc_converge();
    logic [15:0] st, a, b, c;
    string trace;
    int fd, t0, small_w, end_w;
    open_model();
    src = SrcModel;
    if (!$value$plusargs("trace=%s", trace)) $fatal(1, "+trace= missing");
    fd = $fopen(trace, "w");
    if (fd == 0) $fatal(1, "cannot write %s", trace);
    $fdisplay(fd, "# word_clock h1 h2 level (code units) during ADAPT, rafter_tb converge");
    do_reset();
    plusarg_writes();
    start_write(16'h0002);
    t0 = w_count;
    small_w = -1;
    end_w = -1;
    waiting = "the end of ADAPT (converge)";
    forever begin
      bus_read(AddrStatus, st);
      if (st[2:0] == StAdapt && st[7] && small_w < 0) small_w = w_count;
      if (st[2:0] != StAdapt && w_count - t0 > 8) begin
        end_w = w_count;
        break;
      end
      bus_read(AddrH1, a);
      bus_read(AddrH2, b);
      bus_read(AddrLevel, c);
      $fdisplay(fd, "%0d %.5f %.5f %.5f", w_count, q10(a), q10(b), q10(c));
      if (w_count - t0 > 40000) begin
        bound_hit($sformatf("the end of ADAPT (in state %0d)", st[2:0]), 40000);
        break;
      end
    end
    $fclose(fd);
    $display("conv_state_after = %0d", st[2:0]);
    $display("conv_small_w = %0d", small_w);
    $display("conv_end_w = %0d", end_w);
    bus_read(AddrH1, a);
    bus_read(AddrH2, b);
    bus_read(AddrLevel, c);
    $display("conv_h1 = %.5f", q10(a));
    $display("conv_h2 = %.5f", q10(b));
    $display("conv_level = %.5f", q10(c));
    bus_read(AddrLmsConv, a);
    $display("conv_bound = %0d", a);
  endtask

  // lmsrange: the LMS on all-zero codes (every decision 0, so that d[n] = d[n-1] = d[n-2] = -1
  // and each tap takes the same update mu (3.5 - A - h1 - h2) a sample) from taps written far
  // apart (+h1=, +h2=, +level=, code units), calibration skipped; +w writes set the steps. The
  // sum of the taps goes to 3.5 codes, each tap moving alike, until a tap reaches the range's
  // hold at +-16 codes. H1 is read every four word clocks during ADAPT (its largest value
  // printed), the taps at its end.
  task automatic sc_lmsrange();
    logic [15:0] st, a, b, c;
    real h1, h2, lvl, h1_max;
    int t0;
    if (!$value$plusargs("h1=%f", h1)) $fatal(1, "+h1= missing");
    if (!$value$plusargs("h2=%f", h2)) $fatal(1, "+h2= missing");
    if (!$value$plusargs("level=%f", lvl)) $fatal(1, "+level= missing");
    src = SrcZero;
    do_reset();
    plusarg_writes();
    // H2 first, then H1: with the history 0, 0 of the all-zero codes the threshold
    // K(0, 0) = floor(4.5 - h1 - h2) stays at 8 (never 1) through both writes, so that every
    // decision stays 0 (H1 written first would put K(0, 0) at 0 for a word: a decision of 1)
    bus_write(AddrH2, to_q10(h2));
    bus_write(AddrLevel, to_q10(lvl));
    bus_write(AddrH1, to_q10(h1));
    bus_write(AddrToLock, 16'd64);
    $display("range_h1_written = %.5f", q10(to_q10(h1)));
    $display("range_h2_written = %.5f", q10(to_q10(h2)));
    $display("range_level_written = %.5f", q10(to_q10(lvl)));
    start_write(16'h0002);
    t0 = w_count;
    h1_max = -100.0;
    waiting = "the end of ADAPT (lmsrange)";
    forever begin
      bus_read(AddrStatus, st);
      if (st[2:0] != StAdapt && w_count - t0 > 8) break;
      bus_read(AddrH1, a);
      if (q10(a) > h1_max) h1_max = q10(a);
      if (w_count - t0 > 40000) begin
        bound_hit($sformatf("the end of ADAPT (in state %0d)", st[2:0]), 40000);
        break;
      end
    end
    $display("range_state_after = %0d", st[2:0]);
    $display("range_adapt_words = %0d", w_count - t0);
    bus_read(AddrH1, a);
    bus_read(AddrH2, b);
    bus_read(AddrLevel, c);
    if (q10(a) > h1_max) h1_max = q10(a);
    $display("range_h1 = %.5f", q10(a));
    $display("range_h2 = %.5f", q10(b));
    $display("range_level = %.5f", q10(c));
    $display("range_h1_max = %.5f", h1_max);
  endtask

  // retrain: training started again with no reset, from TRAINED and from FAIL. Calibration
  // on the bench's deterministic comparators (source comp, +comp_t_I=, +comp_w_I= as calonly
  // takes them: exact counts, so that every calibration must find the same trims), ADAPT and
  // CHECK on the bench's PRBS7 (the source switched when STATUS shows the end of CAL; ADAPT's
  // flush keeps the words between out of the LMS). Four starts (CTRL.start, the register
  // values kept): 1 from reset, 2 from TRAINED, 3 from TRAINED with TO_ADAPT 100 (a whole
  // calibration, then adapt_timeout: FAIL), 4 from FAIL with TO_ADAPT back. The source goes
  // back to comp just after each start's write (the start's edge has passed: the checker,
  // watched in TRAINED, sees the change only in CAL). For each: the state it ended in, its
  // cause, the words cal_o was high and from the start to cal_o (at the ports), the trims.
  task automatic sc_retrain();
    logic [15:0] st, to_adapt, v;
    for (int i = 0; i < 14; i++) begin
      real t, w;
      if (!$value$plusargs($sformatf("comp_t_%0d=%%f", i), t)) $fatal(1, "+comp_t_%0d= missing", i);
      if (!$value$plusargs($sformatf("comp_w_%0d=%%f", i), w)) w = 2.0;
      if (!(w > 0.0)) $fatal(1, "+comp_w_%0d= must be positive", i);
      comp_t[i] = t;
      comp_w[i] = w;
      comp_acc[i] = 0;
    end
    src = SrcComp;
    do_reset();
    plusarg_writes();
    bus_read(AddrToAdapt, to_adapt);
    for (int t = 1; t <= 4; t++) begin
      if (t == 3) bus_write(AddrToAdapt, 16'd100);
      if (t == 4) bus_write(AddrToAdapt, to_adapt);
      start_write(16'h0000);
      src = SrcComp;
      wait_cal_end(20000, st);
      src = SrcPrbs;
      poll(40000, 0, st);
      // cal_o falls one edge after the state left CAL: the port monitor has seen it by now
      repeat (4) @(negedge clk_w_o);
      print_status($sformatf("t%0d_", t));
      $display("t%0d_cal_words = %0d", t, (cal_rise_w >= 0 && cal_fall_w >= 0) ? cal_fall_w - cal_rise_w : -1);
      $display("t%0d_cal_from_start = %0d", t, (cal_rise_w >= 0) ? cal_rise_w - start_w : -1);
      for (int i = 0; i < 14; i++) begin
        bus_read(AddrTrim + 6'(i), v);
        $display("t%0d_trim_%0d = %0d", t, i, v);
      end
    end
  endtask

  // trainlatch: TRAIN_CLOCKS through 65536 and on, read as TRAIN_LO then TRAIN_HI while it
  // counts. Calibration and adaptation skipped, TO_LOCK and CHECK_LEN 0xFFFF: CHECK waits
  // 4096 words on all-zero codes (no lock), then the bench's PRBS7 locks the checker and CHECK
  // lasts its 65535 clean words, so that the count passes 65536 about 4000 words before
  // TRAINED (CHECK_LEN is the register that holds a training longest, and the bench's own
  // codes need no model). A pair holds TRAIN_LO for 1 to 5 word clocks, then reads TRAIN_HI
  // once; pairs follow each other 0 to 2 words apart; near the wrap one pair is placed so that
  // its snapshot is taken at the count 0xFFFF (from the offset the pairs before it gave). The
  // rule: a pair is the word clocks counted to the edge of its snapshot, the bench's w_count
  // there less one offset for the whole run (the clk_w_o edges before the word-clock reset's
  // release); a pair that breaks it is printed. At the end, after TRAINED, TRAIN once more:
  // the bench's count at trained_o's rise less the same offset.
  int lat_off = -1000;
  int lat_bad = 0, lat_pairs = 0;
  task automatic train_pair(input int hold, output longint val, output int w_snap);
    logic [15:0] lo, hi;
    @(negedge clk_w_o);
    reg_addr_i = AddrTrainLo;
    reg_we_i   = 1'b0;
    w_snap = w_count;              // the snapshot is taken at the next edge: the count through this one
    @(negedge clk_w_o);
    lo = reg_rdata_o;
    repeat (hold - 1) @(negedge clk_w_o);
    reg_addr_i = AddrTrainHi;
    @(negedge clk_w_o);
    hi = reg_rdata_o;
    val = longint'({hi, lo});
    if (lat_off == -1000) lat_off = w_snap - int'(val);
    lat_pairs++;
    if (val != longint'(w_snap) - longint'(lat_off)) begin
      lat_bad++;
      if (lat_bad <= 5)
        $display("note: TRAIN pair 0x%08h at w_count %0d, want 0x%08h", val, w_snap, w_snap - lat_off);
    end
  endtask

  task automatic sc_trainlatch();
    logic [15:0] st, lo, hi;
    longint val, final_val, prev;
    int w_snap, t0, n, wraps, aimed;
    src = SrcZero;
    do_reset();
    bus_write(AddrToLock, 16'hFFFF);
    bus_write(AddrCheckLen, 16'hFFFF);
    start_write(16'h0006);
    t0 = w_count;
    n = 0;
    wraps = 0;
    prev = -1;
    aimed = 0;
    waiting = "TRAINED after CHECK_LEN 0xFFFF (trainlatch)";
    while (trained_rise_w < 0 && fail_rise_w < 0 && w_count - t0 < 80000) begin
      if (src == SrcZero && w_count - t0 >= 4096) src = SrcPrbs;
      if (aimed == 0 && lat_off != -1000 && w_count - lat_off >= 32'h0000_FFF0) begin
        // the aimed pair: its snapshot's edge is the one after the negedge at which
        // train_pair reads w_count (the next one): wait until that count is 0xFFFF
        while (w_count + 1 - lat_off < 32'h0000_FFFF) @(negedge clk_w_o);
        train_pair(1, val, w_snap);
        $display("latch_aimed_snap = %0d", w_snap - lat_off);
        $display("latch_aimed_val = %0d", val);
        aimed = 1;
      end else begin
        train_pair(1 + n % 5, val, w_snap);
      end
      if (prev >= 0 && (val >> 16) != (prev >> 16)) wraps++;
      prev = val;
      n++;
      repeat (n % 3) @(negedge clk_w_o);
    end
    if (trained_rise_w < 0) bound_hit("TRAINED (trainlatch)", 80000);
    repeat (4) @(negedge clk_w_o);
    bus_read(AddrTrainLo, lo);
    bus_read(AddrTrainHi, hi);
    final_val = longint'({hi, lo});
    bus_read(AddrStatus, st);
    $display("latch_state = %0d", st[2:0]);
    $display("latch_pairs = %0d", lat_pairs);
    $display("latch_pair_errors = %0d", lat_bad);
    $display("latch_wraps = %0d", wraps);
    $display("latch_offset = %0d", lat_off);
    $display("latch_aimed = %0d", aimed);
    $display("latch_trained_w = %0d", trained_rise_w);
    $display("latch_final = %0d", final_val);
    $display("latch_final_hi = %0d", hi);
  endtask

  // ------------------------------------------------------------------ the second mode's cases
  // refuse: flash2.switch_allowed at its bounds. On the bench's PRBS7 as codes 7 and 0 (every
  // comparator's threshold decides them right, in either mode and at every step of the switch:
  // the codes do not follow the written taps, and with |h1| + |h2| near 2 codes the switch's
  // second step leaves a history's decision to comparator 7, still at its tap of 3 codes, which
  // codes 6 and 1 would not pass), calibration and adaptation
  // skipped, taps frozen at written values, CHECK_LEN 64, CTRL.flash2: after the first CHECK
  // the sequence switches (the second mode: SWITCH, the second CHECK, TRAINED) or refuses
  // (TRAINED in the first mode, MODE.refused). +cases=N cases, each +h1_J=, +h2_J=, +lvl_J= in
  // the taps' format (integers), +ovr_J=1 with CTRL.trim_ovr as well; a start each. Prints each case's state, cause, MODE and
  // whether SWITCH was seen.
  task automatic sc_refuse();
    int n, h1, h2, lv, ovr, errors;
    longint bits;
    logic [15:0] st, md;
    prbs_one = 7;
    prbs_zero = 0;
    src = SrcPrbs;
    do_reset();
    plusarg_writes();
    if (!$value$plusargs("cases=%d", n)) $fatal(1, "+cases= missing");
    bus_write(AddrToLock, 16'hFFFF);
    bus_write(AddrCheckLen, 16'd64);
    for (int j = 0; j < n; j++) begin
      if (!$value$plusargs($sformatf("h1_%0d=%%d", j), h1)) $fatal(1, "+h1_%0d= missing", j);
      if (!$value$plusargs($sformatf("h2_%0d=%%d", j), h2)) $fatal(1, "+h2_%0d= missing", j);
      if (!$value$plusargs($sformatf("lvl_%0d=%%d", j), lv)) $fatal(1, "+lvl_%0d= missing", j);
      if (!$value$plusargs($sformatf("ovr_%0d=%%d", j), ovr)) ovr = 0;
      bus_write(AddrH2, 16'(h2));
      bus_write(AddrLevel, 16'(lv));
      bus_write(AddrH1, 16'(h1));
      start_write((ovr != 0) ? 16'h041E : 16'h040E);   // flash2, freeze, skip_adapt, skip_cal
                                                        // (and trim_ovr)
      poll2(4000, 0, st);
      read_counts(errors, bits);
      bus_read(AddrMode, md);
      $display("r%0d_state = %0d", j, st[2:0]);
      $display("r%0d_cause = %0d", j, st[11:8]);
      $display("r%0d_second = %0d", j, md[0]);
      $display("r%0d_refused = %0d", j, md[3]);
      $display("r%0d_switch_seen = %0d", j, (mode_first[2] >= 0) ? 1 : 0);
      $display("r%0d_errors = %0d", j, errors);
      $display("r%0d_bits = %0d", j, bits);
      $display("r%0d_h1_q10 = %0d", j, h1);
      $display("r%0d_h2_q10 = %0d", j, h2);
      $display("r%0d_lvl_q10 = %0d", j, lv);
    end
  endtask

  // livefail: one comparator moved (rafter_set_offset_mv) so that its offset calibration is
  // well inside its trim's reach, but its live-ladder point lies +depth= of a trim step beyond
  // the end of the trim that the live pass needs (comparators 1..3: the low end, code 0, the
  // trim shifting the threshold up by 4 - k codes; 5..7: the high end, code 31); then a full
  // training with CTRL.flash2. The ladder tap is the model's level less its switching point
  // (rafter_level_mv, rafter_switch_mv at trim 16, with the ladder live).
  task automatic sc_livefail();
    int idx, k;
    real depth, thr, idle, sp_end, sp_nxt, step, mv;
    logic [15:0] st;
    open_model();
    if (!$value$plusargs("offset_index=%d", idx)) $fatal(1, "+offset_index= missing");
    if (!$value$plusargs("depth=%f", depth)) $fatal(1, "+depth= missing");
    k = idx % 7 + 1;
    if (k == 4) $fatal(1, "livefail: comparator 4 (the spare) has no live point of its own");
    if (dpi_set_cal(mh, 0) < 0) $fatal(1, "rafter_set_cal: %s", dpi_error(mh));
    if (dpi_set_trim(mh, idx, 16) < 0) $fatal(1, "rafter_set_trim: %s", dpi_error(mh));
    thr = dpi_level_mv(mh, idx) - dpi_switch_mv(mh, idx, 16);
    idle = dpi_idle_mv(mh);
    if (k < 4) begin
      sp_end = dpi_switch_mv(mh, idx, 0);
      sp_nxt = dpi_switch_mv(mh, idx, 1);
      step = sp_end - sp_nxt;
      mv = idle - depth * step - thr - sp_end;
    end else begin
      sp_end = dpi_switch_mv(mh, idx, 31);
      sp_nxt = dpi_switch_mv(mh, idx, 30);
      step = sp_nxt - sp_end;
      mv = idle + depth * step - thr - sp_end;
    end
    if (dpi_set_offset_mv(mh, idx, mv) < 0) $fatal(1, "rafter_set_offset_mv: %s", dpi_error(mh));
    $display("offset_index = %0d", idx);
    $display("offset_mv = %.3f", mv);
    $display("tap_mv = %.3f", thr);
    $display("step_mv = %.3f", step);
    $display("live_end_mv = %.3f", thr + dpi_switch_mv(mh, idx, (k < 4) ? 0 : 31) - idle);
    $display("reachable = %0d", dpi_trim_reachable(mh, idx));
    for (int i = 0; i < 14; i++) pushed_trim[i] = -1;
    pushed_cal = -1;
    pushed_idle = -1;
    src = SrcModel;
    do_reset();
    plusarg_writes();
    start_write(16'h0400);
    poll2(100000, 0, st);
    print_status("");
    print_mode("");
    $display("live_entered = %0d", mode_first[1]);
    $display("switch_entered = %0d", mode_first[2]);
    print_trims();
  endtask

  // ------------------------------------------------------------------ activity dump
  // With +vcd=F (a build with --trace: tb/logic_bench.py activity), the DUT's signals go to the
  // VCD file F over one window of +vcd_words= word clocks (default 2048), and the run ends at
  // the window's end. +vcd_window=adapt starts +vcd_skip= words (default 16) after STATUS first
  // reads ADAPT on the bus (the train scenario's poll); +vcd_window=trained starts when
  // trained_o has been high and the bus ports have not changed for +vcd_skip= words (the train
  // scenario's mission; its poll of STATUS, at one address, is no change). Both are seen at the
  // ports only, at falling edges of clk_w_o. Prints the window's first word and time, the
  // STATUS states read within it (a mask), the bus port changes within it, trained_o and fail_o
  // at its end, then `vcd_end = WINDOW`. (Verilator 5.046 dumps the whole bench whatever
  // $dumpvars names and ignores $dumpoff: so one window a run, ended by $finish.)
  initial begin
    string       vcd_file, vcd_win;
    int          vcd_words, vcd_skip, quiet, changes, seen, w0;
    longint      t0;
    logic [23:0] bus, bus_last;
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      if (!$value$plusargs("vcd_window=%s", vcd_win)) $fatal(1, "+vcd_window= missing");
      if (vcd_win != "adapt" && vcd_win != "trained") $fatal(1, "+vcd_window=%s: adapt or trained", vcd_win);
      if (!$value$plusargs("vcd_words=%d", vcd_words)) vcd_words = 2048;
      if (!$value$plusargs("vcd_skip=%d", vcd_skip)) vcd_skip = 16;
      quiet = 0;
      bus_last = '0;
      forever begin
        @(negedge clk_w_o);
        bus = {reg_addr_i, reg_wdata_i, reg_we_i, rst_ni};
        quiet = (bus == bus_last && trained_o) ? quiet + 1 : 0;
        bus_last = bus;
        if (vcd_win == "adapt" && rst_ni && !reg_we_i && reg_addr_i == AddrStatus
            && reg_rdata_o[2:0] == StAdapt) break;
        if (vcd_win == "trained" && trained_o && quiet >= vcd_skip) break;
      end
      if (vcd_win == "adapt") repeat (vcd_skip) @(negedge clk_w_o);
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
      w0 = w_count;
      t0 = $time;
      changes = 0;
      seen = 0;
      for (int i = 0; i < vcd_words; i++) begin
        @(negedge clk_w_o);
        bus = {reg_addr_i, reg_wdata_i, reg_we_i, rst_ni};
        if (bus != bus_last) changes++;
        bus_last = bus;
        if (!reg_we_i && reg_addr_i == AddrStatus) seen |= 1 << reg_rdata_o[2:0];
      end
      $display("vcd_window = %s", vcd_win);
      $display("vcd_first_word = %0d", w0);
      $display("vcd_words = %0d", w_count - w0);
      $display("vcd_from_ps = %0d", t0);
      $display("vcd_to_ps = %0d", $time);
      $display("vcd_states_read = %0d", seen);
      $display("vcd_bus_changes = %0d", changes);
      $display("vcd_trained_port = %0d", trained_o);
      $display("vcd_fail_port = %0d", fail_o);
      $display("vcd_end = %s", vcd_win);
      $finish;
    end
  end

  initial begin
    string mode;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "+mode= missing");
    $display("mode = %s", mode);
    if (mode == "train")         sc_train();
    else if (mode == "replay")   sc_replay();
    else if (mode == "regs")     sc_regs();
    else if (mode == "calfail")  sc_calfail();
    else if (mode == "timeouts") sc_timeouts();
    else if (mode == "resetmid") sc_resetmid();
    else if (mode == "prbs")     sc_prbs();
    else if (mode == "calend")   sc_calend();
    else if (mode == "calvote0") sc_calvote0();
    else if (mode == "flush")    sc_flush();
    else if (mode == "bglms")    sc_bglms();
    else if (mode == "bgrace")   sc_bgrace();
    else if (mode == "seqchk")   sc_seqchk();
    else if (mode == "chkoff")   sc_chkoff();
    else if (mode == "bitslatch") sc_bitslatch();
    else if (mode == "calonly")  sc_calonly();
    else if (mode == "ovrcal")   sc_ovrcal();
    else if (mode == "smallstep") sc_smallstep();
    else if (mode == "converge") sc_converge();
    else if (mode == "lmsrange") sc_lmsrange();
    else if (mode == "retrain")  sc_retrain();
    else if (mode == "trainlatch") sc_trainlatch();
    else if (mode == "refuse")   sc_refuse();
    else if (mode == "livefail") sc_livefail();
    else $fatal(1, "unknown +mode=%s", mode);
    if (mh != null) dpi_close(mh);
    $display("bounds_hit = %0d", bounds_hit);
    $display("end = %s", mode);
    $finish;
  end
endmodule
