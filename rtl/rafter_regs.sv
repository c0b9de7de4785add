// rafter_regs: the register block of rafter_core (map: doc/registers.md; addresses in
// rafter_pkg), synchronous to the 750 MHz word clock (clk_w_o of rafter_core).
//
// A write takes effect at the clock edge where reg_we_i is high. Reads are registered:
// reg_rdata_o shows the register at reg_addr_i of the previous clock (one word clock of
// read latency, so the read mux is not in the path to the port). Unmapped addresses read 0.
// The 32-bit counters BITS and TRAIN are read LO first: the first clock at the LO address
// takes a snapshot of the whole counter, which LO and then HI read (a host that holds the
// address for more clocks still reads one value).
// CTRL.start and CTRL.clear are pulses: writing 1 acts once, they read back 0.
// The taps live in rafter_lms (a write here is a strobe to it), the live-ladder trims LIVE_i in
// rafter_cal (likewise: wr_live_o, one strobe a LIVE register, with wdata_o), since its live
// pass writes them too; the counters and status in rafter_seq, rafter_cal, rafter_prbs_chk and
// rafter_place (MODE).
// Clock gating (rafter_icg): the registers that only a write or a LO read's snapshot changes
// (every read/write field, TRIM_OVR_i and the two snapshots) run on a clock that is on only in
// a clock with reg_we_i high or a snapshot due, so with the bus idle they cost no clock power
// (until 9893505, 297 of the block's 321 flops were enabled flops on the free clock, each
// clocked in every word clock). The pulses start and clear, the address of the previous clock
// and the read data stay on the word clock.
module rafter_regs (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [5:0]       reg_addr_i,
  input  logic [15:0]      reg_wdata_i,
  input  logic             reg_we_i,
  output logic [15:0]      reg_rdata_o,
  // control
  output logic             start_o,       // pulse
  output logic             clear_o,       // pulse: PRBS counters and lost flag
  output logic             skip_cal_o,
  output logic             skip_adapt_o,
  output logic             freeze_o,
  output logic             trim_ovr_o,
  output logic             chk_hold_o,
  output logic             bg_lms_o,
  output logic             watch_off_o,
  output logic             chk_off_o,
  output logic             flash2_o,      // CTRL.flash2: train into the second mode
  output logic             force2_o,      // CTRL.force2: the second mode at once
  output logic [15:0]      to_cal_o,
  output logic [15:0]      to_adapt_o,
  output logic [15:0]      to_lock_o,
  output logic [15:0]      check_len_o,
  output logic [7:0]       cal_settle_o,
  output logic [7:0]       cal_vote_o,
  output logic [3:0]       lms_shift_large_o,
  output logic [3:0]       lms_shift_small_o,
  output logic [3:0]       lms_shift_bg_o,
  output logic [3:0]       lms_shift2_o,  // LMS_STEP[15:12]: the second mode's shift in ADAPT
  output logic [15:0]      lms_large_o,
  output logic [15:0]      lms_small_o,
  output logic [15:0]      lms_conv_o,
  output logic [15:0]      level_min_o,
  output logic             wr_h1_o,
  output logic             wr_h2_o,
  output logic             wr_lvl_o,
  output logic [4:0]       wr_live_o,     // strobes: LIVE_0..LIVE_4 written (rafter_cal)
  output logic [15:0]      wdata_o,
  output logic [13:0][4:0] trim_ovr_val_o,
  // status, read only
  input  logic [2:0]       state_i,
  input  logic             trained_i,
  input  logic             fail_i,
  input  logic             lock_i,
  input  logic             lost_i,
  input  logic             lms_small_i,
  input  logic [3:0]       cause_i,
  input  logic [3:0]       index_i,
  input  logic [13:0]      mask_i,
  input  logic [15:0]      h1_i,
  input  logic [15:0]      h2_i,
  input  logic [15:0]      lvl_i,
  input  logic [31:0]      train_clocks_i,
  input  logic [15:0]      errors_i,
  input  logic [31:0]      bits_i,
  input  logic [13:0][4:0] trim_i,         // calibration results
  input  logic [13:0][4:0] live_i,         // live-ladder trims (LIVE_i, rafter_cal)
  input  logic [6:0]       mode_i          // MODE: {phase[1:0], live_fail, refused, switching,
                                           // live, second}
);
  import rafter_pkg::*;

  logic             start_q, clear_q;
  logic             skip_cal_q, skip_adapt_q, freeze_q, trim_ovr_q, chk_hold_q;
  logic             bg_lms_q, watch_off_q, chk_off_q, flash2_q, force2_q;
  logic [15:0]      to_cal_q, to_adapt_q, to_lock_q, check_len_q;
  logic [7:0]       cal_settle_q, cal_vote_q;
  logic [3:0]       shift_large_q, shift_small_q, shift_bg_q, shift2_q;
  logic [5:0]       addr_q;                  // the address of the previous clock
  logic [31:0]      bits_snap_q, train_snap_q;   // the counters as a LO read found them
  logic [15:0]      lms_large_q, lms_small_q, lms_conv_q, level_min_q;
  logic [13:0][4:0] trim_val_q;     // TRIM_OVR_0..13
  logic [15:0]      rdata_d, rdata_q;

  logic wr;
  assign wr = reg_we_i;

  // A read of a LO half takes a snapshot of its counter at the first clock of that address:
  // LO and HI then read the snapshot, however long the host holds either address.
  logic snap_bits, snap_train;
  assign snap_bits  = (reg_addr_i == AddrBitsLo) && (addr_q != AddrBitsLo);
  assign snap_train = (reg_addr_i == AddrTrainLo) && (addr_q != AddrTrainLo);

  // The gated clock (see the header).
  // The clock runs while rst_ni is low as well: a simulator that starts with the reset already
  // low sees no falling edge of it (Verilator starts every signal at 0), so the flops of a
  // gated clock are reset only by clock edges under reset, as those of the free clock are
  // (clk_w starts under rst_w_n). In silicon the asynchronous reset does it either way.
  logic clk_g, clk_en;
  assign clk_en = !rst_ni || wr || snap_bits || snap_train;
  rafter_icg u_icg (.clk_i, .en_i(clk_en), .clk_o(clk_g));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q <= 1'b0;
      clear_q <= 1'b0;
      addr_q  <= '0;
      rdata_q <= '0;
    end else begin
      start_q <= wr && (reg_addr_i == AddrCtrl) && reg_wdata_i[0];
      clear_q <= wr && (reg_addr_i == AddrCtrl) && reg_wdata_i[5];
      rdata_q <= rdata_d;
      addr_q  <= reg_addr_i;
    end
  end

  always_ff @(posedge clk_g or negedge rst_ni) begin
    if (!rst_ni) begin
      skip_cal_q    <= 1'b0;
      skip_adapt_q  <= 1'b0;
      freeze_q      <= 1'b0;
      trim_ovr_q    <= 1'b0;
      chk_hold_q    <= 1'b0;
      bg_lms_q      <= 1'b0;
      watch_off_q   <= 1'b0;
      chk_off_q     <= 1'b0;
      flash2_q      <= 1'b0;
      force2_q      <= 1'b0;
      to_cal_q      <= ToCalReset;
      to_adapt_q    <= ToAdaptReset;
      to_lock_q     <= ToLockReset;
      check_len_q   <= CheckLenReset;
      cal_settle_q  <= CalSettleReset;
      cal_vote_q    <= CalVoteReset;
      shift_large_q <= LmsShiftLargeReset;
      shift_small_q <= LmsShiftSmallReset;
      shift_bg_q    <= LmsShiftBgReset;
      shift2_q      <= LmsShift2Reset;
      bits_snap_q   <= '0;
      train_snap_q  <= '0;
      lms_large_q   <= LmsLargeReset;
      lms_small_q   <= LmsSmallReset;
      lms_conv_q    <= LmsConvReset;
      level_min_q   <= LevelMinReset;
      trim_val_q    <= {14{TrimMid}};
    end else begin
      if (wr) begin
        unique case (reg_addr_i)
          AddrCtrl: begin
            skip_cal_q   <= reg_wdata_i[1];
            skip_adapt_q <= reg_wdata_i[2];
            freeze_q     <= reg_wdata_i[3];
            trim_ovr_q   <= reg_wdata_i[4];
            chk_hold_q   <= reg_wdata_i[6];
            bg_lms_q     <= reg_wdata_i[7];
            watch_off_q  <= reg_wdata_i[8];
            chk_off_q    <= reg_wdata_i[9];
            flash2_q     <= reg_wdata_i[10];
            force2_q     <= reg_wdata_i[11];
          end
          AddrToCal:     to_cal_q      <= reg_wdata_i;
          AddrToAdapt:   to_adapt_q    <= reg_wdata_i;
          AddrToLock:    to_lock_q     <= reg_wdata_i;
          AddrCheckLen:  check_len_q   <= reg_wdata_i;
          AddrCalSettle: cal_settle_q  <= reg_wdata_i[7:0];
          AddrCalVote:   cal_vote_q    <= reg_wdata_i[7:0];
          AddrLmsStep: begin
            shift_large_q <= reg_wdata_i[3:0];
            shift_small_q <= reg_wdata_i[7:4];
            shift_bg_q    <= reg_wdata_i[11:8];
            shift2_q      <= reg_wdata_i[15:12];
          end
          AddrLmsLarge:  lms_large_q   <= reg_wdata_i;
          AddrLmsSmall:  lms_small_q   <= reg_wdata_i;
          AddrLmsConv:   lms_conv_q    <= reg_wdata_i;
          AddrLevelMin:  level_min_q   <= reg_wdata_i;
          default: begin
            if (reg_addr_i >= AddrTrimOvr && reg_addr_i < AddrTrimOvr + 6'd14) begin
              trim_val_q[4'(reg_addr_i - AddrTrimOvr)] <= reg_wdata_i[4:0];
            end
          end
        endcase
      end
      if (snap_bits)  bits_snap_q  <= bits_i;
      if (snap_train) train_snap_q <= train_clocks_i;
    end
  end

  // Read mux.
  always_comb begin
    unique case (reg_addr_i)
      AddrCtrl:      rdata_d = {4'd0, force2_q, flash2_q, chk_off_q, watch_off_q, bg_lms_q,
                                chk_hold_q, 1'b0, trim_ovr_q, freeze_q, skip_adapt_q, skip_cal_q,
                                1'b0};
      AddrStatus:    rdata_d = {index_i, cause_i, lms_small_i, lost_i, lock_i, fail_i,
                                trained_i, state_i};
      AddrFailMask:  rdata_d = {2'd0, mask_i};
      AddrId:        rdata_d = IdValue;
      AddrToCal:     rdata_d = to_cal_q;
      AddrToAdapt:   rdata_d = to_adapt_q;
      AddrToLock:    rdata_d = to_lock_q;
      AddrCheckLen:  rdata_d = check_len_q;
      AddrCalSettle: rdata_d = {8'd0, cal_settle_q};
      AddrCalVote:   rdata_d = {8'd0, cal_vote_q};
      AddrLmsStep:   rdata_d = {shift2_q, shift_bg_q, shift_small_q, shift_large_q};
      AddrLmsLarge:  rdata_d = lms_large_q;
      AddrLmsSmall:  rdata_d = lms_small_q;
      AddrLmsConv:   rdata_d = lms_conv_q;
      AddrLevelMin:  rdata_d = level_min_q;
      AddrMode:      rdata_d = {9'd0, mode_i};
      AddrH1:        rdata_d = h1_i;
      AddrH2:        rdata_d = h2_i;
      AddrLevel:     rdata_d = lvl_i;
      AddrLive:      rdata_d = {1'b0, live_i[2], live_i[1], live_i[0]};
      AddrLive + 6'd1: rdata_d = {1'b0, live_i[5], live_i[4], live_i[3]};
      AddrLive + 6'd2: rdata_d = {1'b0, live_i[8], live_i[7], live_i[6]};
      AddrLive + 6'd3: rdata_d = {1'b0, live_i[11], live_i[10], live_i[9]};
      AddrLive + 6'd4: rdata_d = {6'd0, live_i[13], live_i[12]};
      AddrTrainLo:   rdata_d = snap_train ? train_clocks_i[15:0] : train_snap_q[15:0];
      AddrTrainHi:   rdata_d = train_snap_q[31:16];
      AddrErrors:    rdata_d = errors_i;
      AddrBitsLo:    rdata_d = snap_bits ? bits_i[15:0] : bits_snap_q[15:0];
      AddrBitsHi:    rdata_d = bits_snap_q[31:16];
      default: begin
        rdata_d = '0;
        if (reg_addr_i >= AddrTrimOvr && reg_addr_i < AddrTrimOvr + 6'd14) begin
          rdata_d = {11'd0, trim_val_q[4'(reg_addr_i - AddrTrimOvr)]};
        end else if (reg_addr_i >= AddrTrim && reg_addr_i < AddrTrim + 6'd14) begin
          rdata_d = {11'd0, trim_i[4'(reg_addr_i - AddrTrim)]};
        end
      end
    endcase
  end

  assign reg_rdata_o       = rdata_q;
  assign start_o           = start_q;
  assign clear_o           = clear_q;
  assign skip_cal_o        = skip_cal_q;
  assign skip_adapt_o      = skip_adapt_q;
  assign freeze_o          = freeze_q;
  assign trim_ovr_o        = trim_ovr_q;
  assign chk_hold_o        = chk_hold_q;
  assign bg_lms_o          = bg_lms_q;
  assign watch_off_o       = watch_off_q;
  assign chk_off_o         = chk_off_q;
  assign to_cal_o          = to_cal_q;
  assign to_adapt_o        = to_adapt_q;
  assign to_lock_o         = to_lock_q;
  assign check_len_o       = check_len_q;
  assign cal_settle_o      = cal_settle_q;
  assign cal_vote_o        = cal_vote_q;
  assign lms_shift_large_o = shift_large_q;
  assign lms_shift_small_o = shift_small_q;
  assign lms_shift_bg_o    = shift_bg_q;
  assign lms_shift2_o      = shift2_q;
  assign flash2_o          = flash2_q;
  assign force2_o          = force2_q;
  assign lms_large_o       = lms_large_q;
  assign lms_small_o       = lms_small_q;
  assign lms_conv_o        = lms_conv_q;
  assign level_min_o       = level_min_q;
  assign wr_h1_o           = wr && (reg_addr_i == AddrH1);
  assign wr_h2_o           = wr && (reg_addr_i == AddrH2);
  assign wr_lvl_o          = wr && (reg_addr_i == AddrLevel);
  for (genvar j = 0; j < 5; j++) begin : g_wr_live
    assign wr_live_o[j] = wr && (reg_addr_i == AddrLive + 6'(j));
  end
  assign wdata_o           = reg_wdata_i;
  assign trim_ovr_val_o    = trim_val_q;
endmodule
