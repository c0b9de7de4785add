// rafter_seq: the training sequencer.
//
//   IDLE --start--> CAL --done--> ADAPT --converged--> CHECK --CHECK_LEN clean words--> TRAINED
//                    |              |                    |                                |
//                    +--------------+--------------------+--------------------------------+--> FAIL
// CAL is skipped with skip_cal or trim_ovr (overridden trims make a search pointless), ADAPT
// with skip_adapt. A start in any state begins the sequence again (taps and trims are kept
// as they are: training starts from the register values).
// The flash's second mode (model/flash2.py; flash2_i, CTRL.flash2), inside the same states
// (STATUS.state keeps its values; MODE shows the steps):
//   CAL    after the offset calibration, its second pass: the live-ladder calibration
//          (rafter_cal with live_o high: cal_o low, idle_o high, results to LIVE_i). An end of
//          range in it is no failure of training: it sets live_fail (MODE.live_fail) and the
//          sequence goes on to ADAPT in the first mode, the second mode refused. Its time-out
//          (TO_CAL, a comparator's step) fails as cal_timeout, as in the offset pass.
//   ADAPT  (first mode, as without flash2) -> CHECK (as without it) -> if flash2, no live_fail
//          and flash2.switch_allowed(LEVEL, H1, H2): back to ADAPT for
//          SWITCH  (MODE.switching; the LMS off): mode2_o rises and rafter_place moves the
//                  comparators in the three steps of flash2.SWITCH_ORDER; it ends when
//                  rafter_place reports the switch done (switched_i);
//          ADAPT2  (MODE.second): the sign-sign LMS (lms_en_o, adapt2_o: LMS_STEP[15:12]) for
//                  LMS_SMALL word clocks (at least 2), rafter_place holding each pattern phase
//                  and the updates of its first CAL_SETTLE + 4 words (upd_ok); skipped with
//                  skip_adapt (SWITCH then leads to the second CHECK)
//          -> CHECK again: CHECK_LEN clean words -> TRAINED (the second mode).
//          The checker is not cleared from the first CHECK on: in SWITCH, ADAPT2 and the
//          second CHECK a counted error fails at once as prbs_errors and a lost lock as
//          lock_lost, so that every training checks that the switch left no gap.
//          Otherwise (flash2 set with live_fail, with trim_ovr, whose trims no placement moves,
//          or with taps that do not allow the switch) CHECK leads to TRAINED in the first mode
//          with refused (MODE.refused).
//   force2_i (CTRL.force2) puts the second mode in use at once (rafter_place, no switch): with
//          it the sequence takes no switch and sets no refused.
// mode2_o stays high from the switch on, through TRAINED and FAIL, until a start.
// Time-outs, in words (750 MHz clocks): CAL per comparator (inside rafter_cal, TO_CAL, in both
// passes), ADAPT from its entry (TO_ADAPT; from SWITCH's entry for SWITCH and ADAPT2 together:
// the switch takes 4 + 6 x 18 + 3 x (CAL_SETTLE + 76) words, 364 at CAL_SETTLE = 8, as
// rafter_place's header gives it, and ADAPT2 LMS_SMALL), CHECK until lock (TO_LOCK); the
// CHECK count after lock, the second CHECK (locked from the first CHECK on: a lost lock fails
// at once) and IDLE have none (the first two are CHECK_LEN words exactly, the last waits for
// software).
// CAL: the calibration's start (cal_start_o) is registered, so rafter_cal takes it one word
// clock after the sequencer entered CAL; in that first clock its done and fail outputs are
// still those of the calibration before (a second training after TRAINED or FAIL with no
// reset), and the sequencer does not read them there: it reads done and fail only from the
// second clock of CAL on, when they belong to this start. (rafter_cal also keeps done and
// fail to one-clock pulses through its clock enable; the sequencer does not rest on that.)
// ADAPT: first a flush of settle_i + 5 words with the LMS off, so that no code of the
// calibration (the trims' way to the codes, settle_i, then the DFE's and the LMS's own
// pipeline) reaches an update; then the large LMS step for LMS_LARGE words, then the small
// step in blocks of 256 words; it ends at the first block end, at least LMS_SMALL words into
// the small step, at which h1, h2 and the level each moved by at most LMS_CONV over the block
// (a converged LMS only wanders around its point; 256 words are 4096 updates). A level below
// LEVEL_MIN then means no eye was found (FAIL).
// CHECK: the checker's counters are cleared on entry (not on the second CHECK's); after lock,
// CHECK_LEN words with no error lead to TRAINED (or to the switch). A lock that is lost again
// before then fails as lock_lost (not as a
// time-out: the link locked, so it is not the partner's silence).
// TRAINED: unless watch_off_i (the partner sends traffic, not PRBS7), the checker is watched:
// a lost lock fails as lock_lost, a counted error as prbs_errors. With bg_lms_i the LMS runs
// on at the background step (lms_bg_o).
// train_clocks counts words from reset release until TRAINED (it pauses in FAIL and goes on
// after a new start, since it counts from reset release), saturating at 32 bits.
// Clock gating (rafter_icg): in TRAINED and FAIL nothing of the sequencer moves but a change
// of state (a fail, or a start), and no flop is read there but the state, the failure's
// cause and the second mode's flags (two_q, refused_q, live_fail_q: they hold), the time-out
// flags, counters and comparisons restart at each entry, and train_clocks pauses; so the flops
// run on a clock that is gated off in those two states unless start_i
// or a change of state (state_d != state_q) is due in that clock: with the checker watched,
// a trained slice's sequencer costs no clock but the gate's own.
module rafter_seq (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        skip_cal_i,
  input  logic        skip_adapt_i,
  input  logic        trim_ovr_i,
  input  logic        bg_lms_i,
  input  logic        watch_off_i,
  input  logic        flash2_i,
  input  logic        force2_i,
  input  logic [7:0]  settle_i,
  input  logic [15:0] to_adapt_i,
  input  logic [15:0] to_lock_i,
  input  logic [15:0] check_len_i,
  input  logic [15:0] lms_large_i,
  input  logic [15:0] lms_small_i,
  input  logic [15:0] lms_conv_i,
  input  logic [15:0] level_min_i,
  input  logic [15:0] h1_i,
  input  logic [15:0] h2_i,
  input  logic [15:0] lvl_i,
  input  logic        cal_done_i,
  input  logic        cal_fail_i,
  input  logic [3:0]  cal_cause_i,
  input  logic [3:0]  cal_index_i,
  input  logic [13:0] cal_mask_i,
  input  logic        lock_i,
  input  logic [15:0] errors_i,
  input  logic        switched_i,    // rafter_place: the switch is over (the second mode in use)
  output logic [2:0]  state_o,
  output logic [3:0]  cause_o,
  output logic [3:0]  index_o,       // failing comparator, 4'hF when none
  output logic [13:0] mask_o,
  output logic        cal_start_o,   // pulse
  output logic        cal_abort_o,   // pulse
  output logic        cal_o,         // the offset calibration running: ladders off
  output logic        idle_o,        // either calibration pass running: partner idle
  output logic        cal_live_o,    // rafter_cal's next (or running) pass is the live-ladder one
  output logic        mode2_o,       // rafter_place: the switch and the second mode
  output logic        adapt2_o,      // ADAPT2: the LMS at LMS_STEP[15:12]
  output logic        live_o,        // MODE.live: the live-ladder pass running
  output logic        switching_o,   // MODE.switching
  output logic        refused_o,     // MODE.refused
  output logic        live_fail_o,   // MODE.live_fail
  output logic        lms_en_o,
  output logic        lms_small_o,   // the small step is in use
  output logic        lms_bg_o,      // the background step is in use (TRAINED)
  output logic        chk_clear_o,   // pulse
  output logic        trained_o,
  output logic        fail_o,
  output logic [31:0] train_clocks_o
);
  import rafter_pkg::*;

  seq_state_e   state_q, state_d;
  logic [15:0]  timer_q;                // words in the state (saturating; time-outs are 16 bits)
  logic [15:0]  words_q;                // ADAPT: words in the LMS phase; CHECK: words locked
  logic         small_q;
  logic         flush_q;                // ADAPT: the pipeline still holds calibration codes
  logic         locked_q;               // CHECK: the checker has locked since entry
  logic [7:0]   blk_q;                  // word in the 256-word convergence block
  logic [11:0]  snap_h1_q, snap_h2_q, snap_lvl_q;   // the taps' top 12 bits (1/64 code)
  logic [3:0]   cause_q, index_q;
  logic [13:0]  mask_q;
  logic         cal_start_q, cal_abort_q, clear_q;
  logic [31:0]  train_q;                // train_clocks: the limit 150000 needs 18 bits; 32 for the bus
  logic         live_q;                 // CAL: the live-ladder pass (started or running)
  logic         live_fail_q, refused_q; // MODE.live_fail, MODE.refused (cleared by a start)
  logic         two_q;                  // the second mode's sequence: from SWITCH to a start
  logic         sw_q;                   // ADAPT: SWITCH
  logic         ad2_q;                  // ADAPT: ADAPT2

  // Comparisons, registered (each is a carry chain; the flow maps them to ripples, about
  // 66 ps a bit at the slow library corner, so none sits in front of the state logic): each
  // flag is last clock's comparison, cleared with its counter, so a time-out or a phase ends
  // one word clock after its count reaches the register's value.
  //   to_q     timer_q >= the state's time-out (ADAPT: TO_ADAPT, CHECK: TO_LOCK)
  //   fl_q     timer_q >= settle_i + 4 (ADAPT's flush)
  //   wl_q     words_q >= LMS_LARGE, wc_q words_q >= CHECK_LEN
  //   ws_q     words_q + 2 >= LMS_SMALL: read at a block end, whose own word is the
  //            (words_q + 1)-th of the small step and one clock after the comparison, so the
  //            small step ends at the first block end with at least LMS_SMALL words in it
  //            (2048 with the reset value: the 8th block end; words_q >= LMS_SMALL made it
  //            the 9th, 2304 words, a fault found at 7b7fae2)
  //   low_q    the level below LEVEL_MIN
  //   w2_q     ADAPT2: words_q + 2 >= LMS_SMALL (as ws_q: ADAPT2 then lasts LMS_SMALL words)
  //   sw_ok_q  flash2.switch_allowed: |h1| + |h2| < 2 codes and LEVEL > 2 (|h1| + |h2|), in three
  //            registered stages (the magnitudes, their sum, the two comparisons), each one carry
  //            chain; the taps stand still in CHECK (the LMS is off, its last updates land
  //            within six word clocks) for far longer than the nine clocks it takes
  //   conv_q   each tap within LMS_CONV of its snapshot, both in units of 1/64 code (their top
  //            12 bits; LMS_CONV's low 4 bits are not used): the differences in one clock
  //            (dif_q), the bounds in the next
  logic        to_q, fl_q, wl_q, ws_q, wc_q, low_q, conv_q, w2_q, sw_ok_q;
  logic [16:0] mag_h1_q, mag_h2_q;
  logic [17:0] mag_sum_q;
  logic [15:0] lvl1_q, lvl2_q;
  logic [2:0][12:0] dif_q;

  logic unused_low;             // LMS_CONV and the taps h1, h2 below 1/64 code
  assign unused_low = ^{lms_conv_i[3:0], h1_i[3:0], h2_i[3:0]};

  function automatic logic near(input logic [12:0] d, input logic [11:0] bound);
    near = (signed'(d) <= signed'({1'b0, bound})) && (signed'(d) >= -signed'({1'b0, bound}));
  endfunction

  // First state after a start.
  function automatic seq_state_e first_state(input logic skip_cal, input logic trim_ovr,
                                              input logic skip_adapt);
    if (!skip_cal && !trim_ovr) first_state = StCal;
    else if (!skip_adapt)       first_state = StAdapt;
    else                        first_state = StCheck;
  endfunction

  // Next state and the events that go with it.
  logic       fail_now, adapt_snap, adapt_to_small, adapt_flushed;
  logic       live_go, live_bad, go2, sw_done, refuse;
  cause_e     fail_cause;
  always_comb begin
    state_d        = state_q;
    fail_now       = 1'b0;
    fail_cause     = CauseNone;
    adapt_snap     = 1'b0;
    adapt_to_small = 1'b0;
    adapt_flushed  = 1'b0;
    live_go        = 1'b0;    // CAL: the offset pass done, the live pass starts
    live_bad       = 1'b0;    // CAL: the live pass ended at a trim's end (live_fail)
    go2            = 1'b0;    // CHECK: to SWITCH
    sw_done        = 1'b0;    // SWITCH: over
    refuse         = 1'b0;    // CHECK: to TRAINED in the first mode with flash2 set
    if (start_i) begin
      state_d = first_state(skip_cal_i, trim_ovr_i, skip_adapt_i);
    end else begin
      unique case (state_q)
        StIdle, StFail: ;
        StTrained: begin
          if (!watch_off_i) begin
            if (!lock_i) begin
              state_d    = StFail;
              fail_now   = 1'b1;
              fail_cause = CauseLockLost;
            end else if (errors_i != '0) begin
              state_d    = StFail;
              fail_now   = 1'b1;
              fail_cause = CausePrbsErrors;
            end
          end
        end
        StCal: begin
          // cal_start_o is registered, so in the first clock of CAL rafter_cal has not yet
          // taken its start: its done and fail are those of a calibration before (see the header)
          if (cal_start_q) begin
            state_d = StCal;
          end else if (cal_fail_i) begin
            if (live_q && (cal_cause_i == CauseCalEndLow || cal_cause_i == CauseCalEndHigh)) begin
              // the live pass at a trim's end: no failure of training, the second mode refused
              live_bad = 1'b1;
              if (skip_adapt_i) state_d = StCheck;
              else              state_d = StAdapt;
            end else begin
              state_d    = StFail;
              fail_now   = 1'b1;
              fail_cause = cause_e'(cal_cause_i);
            end
          end else if (cal_done_i) begin
            if (flash2_i && !live_q) live_go = 1'b1;     // the live pass next, still in CAL
            else if (skip_adapt_i)   state_d = StCheck;
            else                     state_d = StAdapt;
          end
        end
        StAdapt: begin
          if (to_q) begin
            state_d    = StFail;
            fail_now   = 1'b1;
            fail_cause = CauseAdaptTimeout;
          end else if (two_q) begin
            // SWITCH and ADAPT2: the checker stays watched from the first CHECK on
            if (!lock_i) begin
              state_d    = StFail;
              fail_now   = 1'b1;
              fail_cause = CauseLockLost;
            end else if (errors_i != '0) begin
              state_d    = StFail;
              fail_now   = 1'b1;
              fail_cause = CausePrbsErrors;
            end else if (sw_q) begin
              if (switched_i) begin
                sw_done = 1'b1;
                if (skip_adapt_i) state_d = StCheck;
              end
            end else if (w2_q) begin
              state_d = StCheck;
            end
          end else if (flush_q) begin
            if (fl_q) adapt_flushed = 1'b1;
          end else if (!small_q) begin
            if (wl_q) begin
              adapt_to_small = 1'b1;
              adapt_snap     = 1'b1;
            end
          end else if (blk_q == 8'hFF) begin
            adapt_snap = 1'b1;
            if (conv_q && ws_q) begin
              if (low_q) begin
                state_d    = StFail;
                fail_now   = 1'b1;
                fail_cause = CauseAdaptLevel;
              end else begin
                state_d = StCheck;
              end
            end
          end
        end
        StCheck: begin
          if (two_q) begin
            // the second CHECK: locked since the first, every error and a lost lock fail at once
            if (!lock_i) begin
              state_d    = StFail;
              fail_now   = 1'b1;
              fail_cause = CauseLockLost;
            end else if (errors_i != '0) begin
              state_d    = StFail;
              fail_now   = 1'b1;
              fail_cause = CausePrbsErrors;
            end else if (wc_q) begin
              state_d = StTrained;
            end
          end else if (!lock_i) begin
            if (locked_q) begin
              state_d    = StFail;
              fail_now   = 1'b1;
              fail_cause = CauseLockLost;
            end else if (to_q) begin
              state_d    = StFail;
              fail_now   = 1'b1;
              fail_cause = CauseLockTimeout;
            end
          end else if (wc_q) begin
            if (errors_i == '0) begin
              if (flash2_i && !force2_i && !trim_ovr_i && !live_fail_q && sw_ok_q) begin
                state_d = StAdapt;
                go2     = 1'b1;
              end else begin
                state_d = StTrained;
                refuse  = flash2_i && !force2_i;
              end
            end else begin
              state_d    = StFail;
              fail_now   = 1'b1;
              fail_cause = CausePrbsErrors;
            end
          end
        end
        default: state_d = StIdle;
      endcase
    end
  end

  logic entry;   // a new state, or a restart: its timers start from zero
  assign entry = start_i || (state_d != state_q);

  // The gated clock (see the header).
  // The clock runs while rst_ni is low as well: a simulator that starts with the reset already
  // low sees no falling edge of it (Verilator starts every signal at 0), so the flops of a
  // gated clock are reset only by clock edges under reset, as those of the free clock are
  // (clk_w starts under rst_w_n). In silicon the asynchronous reset does it either way.
  logic clk_g, clk_en;
  assign clk_en = !rst_ni || entry || !(state_q == StTrained || state_q == StFail);
  rafter_icg u_icg (.clk_i, .en_i(clk_en), .clk_o(clk_g));

  always_ff @(posedge clk_g or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= StIdle;
      timer_q     <= '0;
      words_q     <= '0;
      small_q     <= 1'b0;
      flush_q     <= 1'b1;
      locked_q    <= 1'b0;
      blk_q       <= '0;
      snap_h1_q   <= '0;
      snap_h2_q   <= '0;
      snap_lvl_q  <= '0;
      cause_q     <= CauseNone;
      index_q     <= 4'hF;
      mask_q      <= '0;
      cal_start_q <= 1'b0;
      cal_abort_q <= 1'b0;
      clear_q     <= 1'b0;
      train_q     <= '0;
      to_q        <= 1'b0;
      fl_q        <= 1'b0;
      wl_q        <= 1'b0;
      ws_q        <= 1'b0;
      wc_q        <= 1'b0;
      low_q       <= 1'b0;
      conv_q      <= 1'b0;
      dif_q       <= '0;
      live_q      <= 1'b0;
      live_fail_q <= 1'b0;
      refused_q   <= 1'b0;
      two_q       <= 1'b0;
      sw_q        <= 1'b0;
      ad2_q       <= 1'b0;
      w2_q        <= 1'b0;
      sw_ok_q     <= 1'b0;
      mag_h1_q    <= '0;
      mag_h2_q    <= '0;
      mag_sum_q   <= '0;
      lvl1_q      <= '0;
      lvl2_q      <= '0;
    end else begin
      state_q     <= state_d;
      cal_start_q <= (start_i && (state_d == StCal)) || live_go;
      cal_abort_q <= start_i && (state_d != StCal);
      // the second CHECK keeps the first's counts (a start clears two_q)
      clear_q     <= entry && (state_d == StCheck) && (start_i || !two_q);
      if (entry)        live_q <= 1'b0;
      else if (live_go) live_q <= 1'b1;
      if (start_i) begin
        live_fail_q <= 1'b0;
        refused_q   <= 1'b0;
        two_q       <= 1'b0;
      end else begin
        if (live_bad) live_fail_q <= 1'b1;
        if (refuse)   refused_q   <= 1'b1;
        if (go2)      two_q       <= 1'b1;
      end
      if (entry)        sw_q <= go2;
      else if (sw_done) sw_q <= 1'b0;
      if (entry)        ad2_q <= 1'b0;
      else if (sw_done) ad2_q <= 1'b1;
      // train_clocks in two 16-bit halves, each its own carry chain
      if (state_q != StTrained && state_q != StFail && train_q != 32'hFFFF_FFFF) begin
        train_q[15:0] <= train_q[15:0] + 16'd1;
        if (train_q[15:0] == 16'hFFFF) train_q[31:16] <= train_q[31:16] + 16'd1;
      end

      // the registered comparisons (see above)
      to_q   <= !entry && (timer_q >= ((state_q == StAdapt) ? to_adapt_i : to_lock_i));
      fl_q   <= !entry && !adapt_flushed && (timer_q >= 16'(settle_i) + 16'd4);
      wl_q   <= !entry && !adapt_flushed && !adapt_to_small && (words_q >= lms_large_i);
      ws_q   <= !entry && !adapt_flushed && !adapt_to_small
             && ({1'b0, words_q} + 17'd2 >= {1'b0, lms_small_i});
      wc_q   <= !entry && (words_q >= check_len_i);
      low_q  <= signed'(lvl_i) < signed'(level_min_i);
      w2_q   <= !entry && !sw_done && ad2_q && ({1'b0, words_q} + 17'd2 >= {1'b0, lms_small_i});
      // flash2.switch_allowed in three stages (see above)
      mag_h1_q  <= h1_i[15] ? 17'd0 - {1'b1, h1_i} : {1'b0, h1_i};
      mag_h2_q  <= h2_i[15] ? 17'd0 - {1'b1, h2_i} : {1'b0, h2_i};
      lvl1_q    <= lvl_i;
      mag_sum_q <= {1'b0, mag_h1_q} + {1'b0, mag_h2_q};
      lvl2_q    <= lvl1_q;
      sw_ok_q   <= (mag_sum_q < 18'd2048)
                && (signed'({{4{lvl2_q[15]}}, lvl2_q}) > signed'({1'b0, mag_sum_q, 1'b0}));
      dif_q[0] <= 13'(signed'(lvl_i[15:4])) - 13'(signed'(snap_lvl_q));
      dif_q[1] <= 13'(signed'(h1_i[15:4])) - 13'(signed'(snap_h1_q));
      dif_q[2] <= 13'(signed'(h2_i[15:4])) - 13'(signed'(snap_h2_q));
      conv_q <= near(dif_q[0], lms_conv_i[15:4]) && near(dif_q[1], lms_conv_i[15:4])
             && near(dif_q[2], lms_conv_i[15:4]);

      if (start_i) begin
        cause_q <= CauseNone;
        index_q <= 4'hF;
        mask_q  <= '0;
      end else if (fail_now) begin
        cause_q <= fail_cause;
        index_q <= (state_q == StCal) ? cal_index_i : 4'hF;
        mask_q  <= (state_q == StCal) ? cal_mask_i : 14'd0;
      end

      if (adapt_snap) begin
        snap_h1_q  <= h1_i[15:4];
        snap_h2_q  <= h2_i[15:4];
        snap_lvl_q <= lvl_i[15:4];
      end

      if (entry) begin
        timer_q  <= '0;
        words_q  <= '0;
        small_q  <= 1'b0;
        flush_q  <= 1'b1;
        locked_q <= 1'b0;
        blk_q    <= '0;
      end else begin
        timer_q <= (timer_q == 16'hFFFF) ? timer_q : timer_q + 16'd1;
        if (state_q == StCheck && lock_i) locked_q <= 1'b1;
        if (adapt_flushed) begin
          flush_q <= 1'b0;
          words_q <= '0;
        end else if (adapt_to_small) begin
          small_q <= 1'b1;
          words_q <= '0;
          blk_q   <= '0;
        end else if (sw_done) begin
          words_q <= '0;
        end else begin
          if (state_q == StAdapt && small_q) blk_q <= blk_q + 8'd1;
          // ADAPT: words in the LMS phase (the first mode's after its flush, or ADAPT2's);
          // CHECK: words since lock
          if (((state_q == StAdapt && (two_q ? ad2_q : !flush_q))
               || (state_q == StCheck && lock_i)) && words_q != 16'hFFFF) begin
            words_q <= words_q + 16'd1;
          end
        end
      end
    end
  end

  assign state_o        = state_q;
  assign cause_o        = cause_q;
  assign index_o        = index_q;
  assign mask_o         = mask_q;
  assign cal_start_o    = cal_start_q;
  assign cal_abort_o    = cal_abort_q;
  assign cal_o          = (state_q == StCal) && !live_q;
  assign idle_o         = (state_q == StCal);
  assign cal_live_o     = live_q;
  assign mode2_o        = two_q;
  assign adapt2_o       = (state_q == StAdapt) && ad2_q;
  assign live_o         = (state_q == StCal) && live_q;
  assign switching_o    = (state_q == StAdapt) && sw_q;
  assign refused_o      = refused_q;
  assign live_fail_o    = live_fail_q;
  assign lms_en_o       = (state_q == StAdapt && (two_q ? ad2_q : !flush_q))
                       || (state_q == StTrained && bg_lms_i);
  assign lms_small_o    = small_q;
  assign lms_bg_o       = (state_q == StTrained);
  assign chk_clear_o    = clear_q;
  assign trained_o      = (state_q == StTrained);
  assign fail_o         = (state_q == StFail);
  assign train_clocks_o = train_q;
endmodule
