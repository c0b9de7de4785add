// rafter_core: the logic of the RAFTER receiver slice (ports: blocks.md).
//
// Clocks. clk_i is ckw, the lane's 1.5 GHz word clock. rafter_clkdiv2 divides it to the
// 750 MHz clock (clk_w) of everything after the 8:16; only rafter_deser runs on clk_i.
// The one crossing, clk_i -> clk_w, launches from a falling edge of clk_i (rafter_deser, and
// the reset below), the flow notes' fix for the divided tree's later arrival.
// Reset. rst_ni asserts every flop asynchronously. Release: two clk_i flops
// (rafter_rst_sync), one falling-edge clk_i flop (rafter_rst_fall), then two clk_w flops,
// so no flop of either domain sees a release that is not registered in its own clock.
// The divider is held by the clk_i reset, so clk_w stands low during reset.
//
// Data path: code_i carries the Gray code of each code (the lane's encoders, spice/
// therm2bin.sp); rafter_gray2bin turns each of the eight to binary before the 8:16 (clk_i).
// Then (clk_w): 8:16 -> DFE (rafter_dfe, decisions to data_o) -> PRBS7 checker and
// sign-data LMS; calibration (rafter_cal) and the sequencer (rafter_seq) drive cal_o, idle_o
// and the trims; rafter_regs holds the register map (doc/registers.md).
// The flash's second mode (model/flash2.py): rafter_place turns the taps, the offset
// calibration's trims (TRIM_i) and the live-ladder calibration's (LIVE_i) into the trims that
// put comparators 2, 3, 5, 6 on the DFE's speculative thresholds and 1, 7 on the error slicers'
// levels, runs the switch (rafter_seq's mode2) and the error slicers' pattern phase, and gives
// the DFE the thresholds it decides on (its views) and the LMS its phase; in the first mode
// (mode2 low, CTRL.force2 clear) its outputs are the first mode's (trim_o = TRIM_i, views
// k - 4 codes), so the logic behaves as it did without it.
// clk_w leaves the block as clk_w_o, the receiver's parallel clock (a PHY's RX clock): the
// register bus and every output below are synchronous to it.
// Outputs, all in the clk_w domain: data_o, data_valid_o and reg_rdata_o are flops of the
// DFE and the register block; trained_o and fail_o decode the sequencer's state flops; cal_o
// and idle_o get a flop each of their own here (cal_q, idle_q). trim_o is the mux below of
// what holds the trims already (the override registers TRIM_OVR_i in rafter_regs, the search
// pattern's state in rafter_cal, and rafter_place's trim_o: the results TRIM_i of rafter_cal
// in the first mode, the placed trims in the second): it used to get 70 flops of its own here
// as well, so that the trims were held three times (210 flops, until 9893505). Out of
// calibration each
// input and the selects are flops that hold still, so trim_o is as static as a flop's output;
// it changes only at a trim change, where a flop would change too (the mux may add a glitch
// of a gate delay there, against the comparators' settle time of CAL_SETTLE words), and one
// word clock earlier than through a flop (the calibration's settle time counts from there).
// data_valid_o is high in every word clock once the pipeline has filled (a new word each
// clock).
module rafter_core (
  input  logic             clk_i,
  output logic             clk_w_o,
  input  logic             rst_ni,
  input  logic [7:0][2:0]  code_i,
  output logic             cal_o,          // the ladders off (the offset calibration)
  output logic             idle_o,         // the link partner asked to be idle (either
                                           // calibration pass)
  output logic [13:0][4:0] trim_o,
  output logic [15:0]      data_o,
  output logic             data_valid_o,
  input  logic [5:0]       reg_addr_i,
  input  logic [15:0]      reg_wdata_i,
  input  logic             reg_we_i,
  output logic [15:0]      reg_rdata_o,
  output logic             trained_o,
  output logic             fail_o
);
  import rafter_pkg::*;

  // ---- clocks and resets
  // rst_fast_n is the asynchronous reset of the clk_i flops and, on purpose, the data input
  // of the falling-edge reset flop that carries the release towards clk_w.
  /* verilator lint_off SYNCASYNCNET */
  logic rst_fast_n;
  /* verilator lint_on SYNCASYNCNET */
  logic rst_fall_n, rst_w_n;
  logic clk_w, clk_w_phase;

  rafter_rst_sync #(.Stages(2)) u_rst_fast (
    .clk_i, .rst_ni, .d_i(1'b1), .rst_no(rst_fast_n)
  );
  rafter_clkdiv2 u_clkdiv (
    .clk_i, .rst_ni(rst_fast_n), .clk_div_o(clk_w), .phase_o(clk_w_phase)
  );
  rafter_rst_fall u_rst_fall (
    .clk_i, .rst_ni, .d_i(rst_fast_n), .rst_no(rst_fall_n)
  );
  rafter_rst_sync #(.Stages(2)) u_rst_w (
    .clk_i(clk_w), .rst_ni, .d_i(rst_fall_n), .rst_no(rst_w_n)
  );

  // ---- Gray to binary: the lane's encoders put each code's Gray code on its pins
  // (spice/therm2bin.sp); everything from the 8:16 on works on binary codes.
  logic [7:0][2:0] code_bin;
  for (genvar j = 0; j < 8; j++) begin : gen_gray2bin
    rafter_gray2bin #(.Width(3)) u_gray2bin (
      .gray_i(code_i[j]), .bin_o(code_bin[j])
    );
  end

  // ---- 8:16
  logic [15:0][2:0] word;
  rafter_deser u_deser (
    .clk_i, .phase_i(clk_w_phase), .clk_word_i(clk_w),
    .rst_word_ni(rst_w_n), .code_i(code_bin), .word_o(word)
  );

  // ---- register block
  logic        start, clear, skip_cal, skip_adapt, freeze, trim_ovr, chk_hold, bg_lms, watch_off,
               chk_off, flash2, force2;
  logic [15:0] to_cal, to_adapt, to_lock, check_len, lms_large, lms_small, lms_conv, level_min;
  logic [7:0]  cal_settle, cal_vote;
  logic [3:0]  shift_large, shift_small, shift_bg, shift2;
  logic        wr_h1, wr_h2, wr_lvl;
  logic [4:0]  wr_live;
  logic [15:0] wdata;
  logic [13:0][4:0] trim_ovr_val, cal_result, cal_drive, cal_live, place_trim;

  // ---- status and counters
  logic [2:0]  state;
  logic [3:0]  cause, fail_index, cal_cause, cal_index;
  logic [13:0] fail_mask, cal_mask;
  logic        trained, failed, lock, lost, lms_small_ph, lms_bg, cal_run;
  logic [31:0] train_clocks, bits;
  logic [15:0] errors, h1, h2, lvl;
  logic        cal_start, cal_abort, cal_done, cal_fail, lms_en, chk_clear;
  logic        cal_idle, cal_live_pass, mode2, adapt2, live_run, switching, refused, live_fail;
  logic        switched, upd_ok;
  logic [1:0]  phase;
  logic [6:0][15:0] view;
  logic [6:0]  view_ok;

  rafter_regs u_regs (
    .clk_i(clk_w), .rst_ni(rst_w_n),
    .reg_addr_i, .reg_wdata_i, .reg_we_i, .reg_rdata_o,
    .start_o(start), .clear_o(clear), .skip_cal_o(skip_cal), .skip_adapt_o(skip_adapt),
    .freeze_o(freeze), .trim_ovr_o(trim_ovr), .chk_hold_o(chk_hold),
    .bg_lms_o(bg_lms), .watch_off_o(watch_off), .chk_off_o(chk_off),
    .flash2_o(flash2), .force2_o(force2),
    .to_cal_o(to_cal), .to_adapt_o(to_adapt), .to_lock_o(to_lock), .check_len_o(check_len),
    .cal_settle_o(cal_settle), .cal_vote_o(cal_vote),
    .lms_shift_large_o(shift_large), .lms_shift_small_o(shift_small),
    .lms_shift_bg_o(shift_bg), .lms_shift2_o(shift2),
    .lms_large_o(lms_large), .lms_small_o(lms_small), .lms_conv_o(lms_conv),
    .level_min_o(level_min),
    .wr_h1_o(wr_h1), .wr_h2_o(wr_h2), .wr_lvl_o(wr_lvl), .wr_live_o(wr_live), .wdata_o(wdata),
    .trim_ovr_val_o(trim_ovr_val),
    .state_i(state), .trained_i(trained), .fail_i(failed), .lock_i(lock), .lost_i(lost),
    .lms_small_i(lms_small_ph), .cause_i(cause), .index_i(fail_index), .mask_i(fail_mask),
    .h1_i(h1), .h2_i(h2), .lvl_i(lvl), .train_clocks_i(train_clocks), .errors_i(errors),
    .bits_i(bits), .trim_i(cal_result), .live_i(cal_live),
    .mode_i({phase, live_fail, refused, switching, live_run, switched})
  );

  // ---- placement, views, the switch and the error slicers' phase (the second mode)
  rafter_place u_place (
    .clk_i(clk_w), .rst_ni(rst_w_n), .mode2_i(mode2 || force2), .force2_i(force2),
    .settle_i(cal_settle), .lvl_i(lvl), .h1_i(h1), .h2_i(h2),
    .zero_i(cal_result), .live_i(cal_live),
    .trim_o(place_trim), .view_o(view), .view_ok_o(view_ok), .phase_o(phase),
    .upd_ok_o(upd_ok), .switched_o(switched)
  );

  // ---- DFE
  logic [15:0]      dec;
  logic             dec_valid;
  rafter_dfe u_dfe (
    .clk_i(clk_w), .rst_ni(rst_w_n), .word_i(word), .h1_i(h1), .h2_i(h2),
    .view_i(view), .view_ok_i(view_ok),
    .dec_o(dec), .valid_o(dec_valid)
  );

  // ---- LMS: the sign-data rule in the first mode, the sign-sign one on the error slicers in
  // the second (switched); the shift: the background one in TRAINED, LMS_STEP[15:12] in ADAPT2,
  // else the first mode's ADAPT's large or small one
  rafter_lms u_lms (
    .clk_i(clk_w), .rst_ni(rst_w_n), .en_i(lms_en && !freeze),
    .shift_i(lms_bg ? shift_bg : (adapt2 ? shift2 : (lms_small_ph ? shift_small : shift_large))),
    .mode2_i(switched), .phase_i(phase), .upd_ok_i(upd_ok),
    .dec_i(dec), .word_i(word),
    .wr_h1_i(wr_h1), .wr_h2_i(wr_h2), .wr_lvl_i(wr_lvl), .wdata_i(wdata),
    .h1_o(h1), .h2_o(h2), .lvl_o(lvl)
  );

  // ---- PRBS7 checker: its clock is off in TRAINED while nothing watches it and CTRL.chk_off
  // asks for it (doc/registers.md). watch_off alone leaves it on: STATUS.prbs_lock and
  // lock_lost still report the partner's pattern to a host that polls them.
  logic chk_on;
  assign chk_on = !(trained && watch_off && chk_off);
  rafter_prbs_chk u_prbs (
    .clk_i(clk_w), .rst_ni(rst_w_n), .en_i(chk_on), .valid_i(dec_valid), .dec_i(dec),
    .clear_i(clear || chk_clear), .hold_i(chk_hold),
    .lock_o(lock), .lost_o(lost), .errors_o(errors), .bits_o(bits)
  );

  // ---- calibration
  logic cal_busy;
  rafter_cal u_cal (
    .clk_i(clk_w), .rst_ni(rst_w_n), .start_i(cal_start), .abort_i(cal_abort),
    .word_i(word), .settle_i(cal_settle), .vote_i(cal_vote), .timeout_i(to_cal),
    .live_i(cal_live_pass), .live_wr_i(wr_live), .live_wdata_i(wdata[14:0]),
    .busy_o(cal_busy), .done_o(cal_done), .fail_o(cal_fail), .cause_o(cal_cause),
    .index_o(cal_index), .mask_o(cal_mask), .drive_o(cal_drive), .result_o(cal_result),
    .live_o(cal_live)
  );

  // ---- sequencer
  rafter_seq u_seq (
    .clk_i(clk_w), .rst_ni(rst_w_n), .start_i(start), .skip_cal_i(skip_cal),
    .skip_adapt_i(skip_adapt), .trim_ovr_i(trim_ovr), .bg_lms_i(bg_lms),
    .watch_off_i(watch_off), .flash2_i(flash2), .force2_i(force2), .settle_i(cal_settle),
    .to_adapt_i(to_adapt), .to_lock_i(to_lock), .check_len_i(check_len),
    .lms_large_i(lms_large), .lms_small_i(lms_small), .lms_conv_i(lms_conv),
    .level_min_i(level_min), .h1_i(h1), .h2_i(h2), .lvl_i(lvl),
    .cal_done_i(cal_done), .cal_fail_i(cal_fail), .cal_cause_i(cal_cause),
    .cal_index_i(cal_index), .cal_mask_i(cal_mask), .lock_i(lock), .errors_i(errors),
    .switched_i(switched),
    .state_o(state), .cause_o(cause), .index_o(fail_index), .mask_o(fail_mask),
    .cal_start_o(cal_start), .cal_abort_o(cal_abort), .cal_o(cal_run), .idle_o(cal_idle),
    .cal_live_o(cal_live_pass), .mode2_o(mode2), .adapt2_o(adapt2), .live_o(live_run),
    .switching_o(switching), .refused_o(refused), .live_fail_o(live_fail),
    .lms_en_o(lms_en), .lms_small_o(lms_small_ph), .lms_bg_o(lms_bg), .chk_clear_o(chk_clear),
    .trained_o(trained), .fail_o(failed), .train_clocks_o(train_clocks)
  );

  // ---- outputs: the override registers whenever CTRL.trim_ovr is set, in every state
  // (doc/registers.md; before 9893505 a write of it during CAL left trim_o on the search),
  // else the search while calibrating (either pass: state CAL, idle high), else rafter_place's
  // trims (the calibration results in the first mode, the placed trims in the second).
  logic [13:0][4:0] trim;
  logic             cal_q, idle_q;
  always_comb begin
    if (trim_ovr)                  trim = trim_ovr_val;
    else if (cal_idle && cal_busy) trim = cal_drive;
    else                           trim = place_trim;
  end

  always_ff @(posedge clk_w or negedge rst_w_n) begin
    if (!rst_w_n) begin
      cal_q  <= 1'b0;
      idle_q <= 1'b0;
    end else begin
      cal_q  <= cal_run;
      idle_q <= cal_idle;
    end
  end

  assign clk_w_o      = clk_w;
  assign trim_o       = trim;
  assign cal_o        = cal_q;
  assign idle_o       = idle_q;
  assign data_o       = dec;
  assign data_valid_o = dec_valid;
  assign trained_o    = trained;
  assign fail_o       = failed;
endmodule
