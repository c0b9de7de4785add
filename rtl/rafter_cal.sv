// rafter_cal: comparator offset calibration of both flash banks (blocks.md's scheme).
//
// With cal_o high the ladders carry no current (every threshold 0) and the bench makes the
// link partner idle (zero input). Comparator k (1..7) of a bank is trimmed while those below
// it sit at trim 31 (switching point far negative: they decide 1) and those above at trim 0
// (far positive: they decide 0), so that the bank's code is k - 1 + q_k: q_k is read as
// code >= k. The two banks run in parallel on the same k (bank a: even code indices, trims
// 0..6; bank b: odd indices, trims 7..13), each with its own configuration below.
//
// Reading one comparator through the encoder. The encoder's bubble cleanup
// (spice/therm2bin.sp: t_k = MAJ(c_k-1, c_k, c_k+1), with c_0 = 1 and c_8 = 0) makes the
// code's step at k depend on c_k and its two neighbours only: t_k = MAJ(c_k-1, x, c_k+1).
// A neighbour whose own toggling point lies near an end of its trim does not force its
// level: at trim 31 a comparator with a large positive offset still decides 0 on some
// samples (a weak 1), at trim 0 one with a large negative offset decides 1 on some (a weak
// 0). Read through such a neighbour, q_k is wrong (with a weak 1 below, code >= k is
// c_k-1 AND x), and the search trims the healthy comparator k far off: the fault that a
// comparator 0.96 mV inside its reach at trim 31 gave its neighbour trim 31 for 19.
// A comparator is weak on one side only (its trim spans about 200 mV against about 5 mV of
// noise), so the neighbour is then put on its strong side and the code is read one step
// away, both exactly once the cleanup is worked through:
//   lower neighbour flipped to trim 0 (1..1 0 x 0..0): code = k - 2 + x, read as code >= k - 1;
//   upper neighbour flipped to trim 31 (1..1 x 1 0..0): code = k + x, read as code >= k + 1;
//   both flipped (1..1 0 x 1 0..0): code = k - 2 + 3 x, read as code >= k.
// A neighbour is weak when its own vote at its forcing trim was not unanimous: weak0 from the
// scan at trim 0, weak1 from the vote at trim 31 that starts its search. Both are known when
// they are needed: the scan runs top-down (the neighbour above is scanned first) and the
// search bottom-up (the neighbour below has been searched). A healthy comparator is tens of
// noise sigmas from zero at either end and is never flagged; one that is flagged only has
// its strong side used. Two weak comparators side by side are not handled.
//
// Scan, per comparator k = 7..1, at trim 0: more than half ones means the toggling point lies
// beyond the trim's low end (cause cal_end_low, index of that comparator); any one sets weak0.
// Top-down, so a comparator that decides 1 even at trim 0 is named as itself before it can
// disturb the one below it.
// Search, per comparator k = 1..7 (both banks):
//   step 0, vote at trim 31: at most half ones means the toggling point lies beyond the trim's
//     high end (cause cal_end_high, its index); any zero sets weak1.
//   steps 1..5, SAR over the five bits, MSB first: trial = c | bit; more than half ones means
//     the trial is past the toggling point and the bit is dropped (trial 31 takes step 0's
//     vote). The SAR ends at c < 31 with the vote at c at most half (c = 0: the scan's vote)
//     and the vote at c + 1 more than half (the trial of c's lowest zero bit, or step 0's at
//     31): a bracket of the toggling point.
//   steps 6, 7, votes at c and c + 1 again: the one nearer half is the trim (c on a tie), so
//     the trim is the code nearest the toggling point within the trial's noise.
//   A trial is settle_i words (the trims' way through trim_o, the lane and the 8:16; 8 by
//   default against about 4 of latency), then vote_i words (8 decisions of the comparator a
//   word; a vote of 0 words acts as 1), then one word to decide.
// Pipeline (for the 750 MHz word clock): the code at which q_k is read is registered (thr_*_q),
// and so is each word's count of ones (add_*_q), so a vote counts the words one clock late,
// inside the settle time; the decision takes the complete count from its register in a
// clock of its own (CalDecide), and the vote at c is kept as its distance from half.
//   Time-out: a comparator's scan step, and its search, each may take timeout_i words
//   (cal_timeout). The calibration stops at the first failing step in either bank; index_o
//   names the failing trim index (bank a first if both failed) and mask_o every failing
//   index of that step. No result of a failing or later comparator is written.
// Trials of (settle + vote + decide) = 25 words with the reset values: one a comparator in the
// scan and eight in its search, 9 x 7 x 25 = 1575 words for the calibration.
// The live-ladder pass (live_i high at start_i; the flash's second mode, model/flash2.py): the
// same scan and search with the ladders live (cal_o low) and the partner still idle, so that
// comparator k toggles where its trim shifts its threshold by 4 - k codes, to 0. Its results go
// to live_o (LIVE_i), not to result_o (TRIM_i, which it leaves as the offset pass found them).
// The forcing pattern still holds with the ladder live: a comparator below k at trim 31 sits
// at its tap less the trim's reach (about 125 mV against taps of 36 to 108 mV), one above at
// trim 0 at its tap plus that reach, each tens of noise sigmas from the idle input. An end of
// range is reported as in the offset pass (fail_o, cause cal_end_low or cal_end_high, index and
// mask), and rafter_seq takes it as MODE.live_fail, not as a failure of training. Comparator 4
// (the spare, its tap 0: its live point is its offset point) is not placed in the second mode:
// an end of range of it is not reported in the live pass, its search goes on to a code at the
// end and the others' after it.
// live_o's registers are also written by the host (live_wr_i: one strobe a LIVE register, three
// 5-bit fields of live_wdata_i, LIVE_4 two); a host write wins over the pass's result in the
// same clock.
// Clock gating (rafter_icg): the flops run on a clock that is on only while the calibration
// runs (busy_o), at start_i and abort_i, and in the clock after a done or fail pulse (which
// clears it: done_o and fail_o are one-clock pulses; rtl/rafter_seq.sv reads them only from
// the clock after this block took its start, so it does not rest on that). Outside of these every flop would keep its value but the pipeline registers
// thr_*_q and add_*_q: thr_*_q would be loaded with the same value (k_q and the weak flags
// hold), and add_*_q is read only in a vote, after the start and settle clocks have loaded it
// again. So the calibration counts as before, and the results (TRIM_i) and the status are held
// with no clock after it. thr_*_q and add_*_q have no reset (fewer cells and tie cells): the
// first vote after reset follows a start, whose clock and the settle clock load both.
module rafter_cal (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             start_i,     // pulse: start the scan at comparator 7 (also restarts)
  input  logic             abort_i,     // pulse: stop, back to idle
  input  logic [15:0][2:0] word_i,      // codes, index 0 the oldest
  input  logic [7:0]       settle_i,    // words after a trim change before the vote
  input  logic [7:0]       vote_i,      // words of a vote (8 samples each a bank); 0 acts as 1
  input  logic [15:0]      timeout_i,   // words a comparator may take
  input  logic             live_i,      // with start_i: the live-ladder pass (results to live_o)
  input  logic [4:0]       live_wr_i,   // host write of LIVE_0..LIVE_4 (rafter_regs)
  input  logic [14:0]      live_wdata_i,
  output logic             busy_o,
  output logic             done_o,      // pulse: every comparator trimmed
  output logic             fail_o,      // pulse: a comparator failed
  output logic [3:0]       cause_o,     // rafter_pkg::cause_e of the failure
  output logic [3:0]       index_o,     // failing trim index 0..13
  output logic [13:0]      mask_o,      // failing trim indices of the failing step
  output logic [13:0][4:0] drive_o,     // trims to drive while busy_o
  output logic [13:0][4:0] result_o,    // calibrated trims (TrimMid after reset)
  output logic [13:0][4:0] live_o       // live-ladder trims (TrimMid after reset)
);
  import rafter_pkg::*;

  typedef enum logic [1:0] {CalIdle, CalSettle, CalVote, CalDecide} cal_phase_e;

  localparam logic [2:0] StepEnd = 3'd0;   // vote at trim 31
  localparam logic [2:0] StepLsb = 3'd5;   // the SAR's last bit (steps 1..5: bits 4..0)
  localparam logic [2:0] StepC   = 3'd6;   // vote at c again
  localparam logic [2:0] StepC1  = 3'd7;   // vote at c + 1 again

  cal_phase_e        phase_q;
  logic              scan_q;           // the top-down scan (trial 0) before the search
  logic [2:0]        k_q;              // comparator 1..7
  logic [2:0]        step_q;           // search step 0..7 (see above)
  logic [7:0]        cnt_q;            // words in the phase (CAL_SETTLE, CAL_VOTE: 8 bits)
  logic [15:0]       tmo_q;            // words on this comparator (TO_CAL: 16 bits)
  // votes: up to 255 words x 8 decisions = 2040 ones, 11 bits
  logic [10:0]       ones_a_q, ones_b_q;      // ones of the running vote
  logic [10:0]       distc_a_q, distc_b_q;    // the vote at c: its distance from half
  logic [4:0]        sar_a_q, sar_b_q;
  logic [6:0]        weak0_a_q, weak0_b_q;    // bit k - 1: comparator k not unanimous 0 at trim 0
  logic [6:0]        weak1_a_q, weak1_b_q;    // bit k - 1: comparator k not unanimous 1 at trim 31
  logic [13:0][4:0]  result_q;
  logic [13:0][4:0]  live_res_q;       // LIVE_i
  logic              live_q;           // this run is the live-ladder pass
  logic              spare;            // live pass on comparator 4: no end of range reported
  logic [3:0]        cause_q, index_q;
  logic [13:0]       mask_q;
  logic              done_q, fail_q;

  logic [7:0]        vote;
  logic [4:0]        trial_a, trial_b;
  logic [3:0]        add_a, add_b, add_a_q, add_b_q;   // ones of one word, 0..8
  logic [10:0]       half, full;
  logic              lo_a, lo_b, up_a, up_b;  // neighbour below / above flipped
  logic [3:0]        thr_a, thr_b, thr_a_q, thr_b_q;   // the code at which q_k is read
  logic [3:0]        idx_a, idx_b;     // trim index of comparator k in each bank

  assign vote  = (vote_i == 8'd0) ? 8'd1 : vote_i;
  assign half  = {1'b0, vote, 2'b00};     // vote x 4 = half of vote x 8 samples
  assign full  = {vote, 3'b000};
  assign idx_a = 4'(k_q) - 4'd1;
  assign idx_b = 4'd6 + 4'(k_q);

  // Trial codes of the current step.
  function automatic logic [4:0] trial(input logic [4:0] sar, input logic [2:0] step);
    unique case (step)
      StepEnd: trial = 5'd31;
      StepC:   trial = sar;
      StepC1:  trial = sar + 5'd1;        // sar < 31: the SAR never keeps trial 31
      default: trial = sar | (5'd16 >> (step - 3'd1));
    endcase
  endfunction

  assign trial_a = scan_q ? 5'd0 : trial(sar_a_q, step_q);
  assign trial_b = scan_q ? 5'd0 : trial(sar_b_q, step_q);

  // Neighbours put on their strong side, and the code that then reads q_k.
  always_comb begin
    lo_a  = (k_q != 3'd1) && weak1_a_q[k_q - 3'd2];
    lo_b  = (k_q != 3'd1) && weak1_b_q[k_q - 3'd2];
    up_a  = (k_q != 3'd7) && weak0_a_q[k_q];
    up_b  = (k_q != 3'd7) && weak0_b_q[k_q];
    thr_a = 4'(k_q) + {3'd0, up_a} - {3'd0, lo_a};
    thr_b = 4'(k_q) + {3'd0, up_b} - {3'd0, lo_b};
  end

  // q_k of each bank over the word's eight codes of that bank. The codes are held at 0 while
  // the calibration is idle (operand isolation): the word changes every clock in TRAINED, and
  // the sixteen comparisons and two counts behind it would switch for nothing (add_*_q is read
  // only in a vote, see the header).
  logic [15:0][2:0] word_c;
  assign word_c = (phase_q != CalIdle) ? word_i : '0;
  always_comb begin
    add_a = '0;
    add_b = '0;
    for (int j = 0; j < 8; j++) begin
      add_a = add_a + {3'd0, ({1'b0, word_c[2*j]}   >= thr_a_q)};
      add_b = add_b + {3'd0, ({1'b0, word_c[2*j+1]} >= thr_b_q)};
    end
  end

  // Trims while busy: below k at 31, k at its trial, above k at 0; a flagged neighbour on its
  // strong side.
  function automatic logic [4:0] drive(input logic [2:0] j, input logic [2:0] k,
                                       input logic [4:0] tr, input logic lo, input logic up);
    if (j < k)       drive = (j + 3'd1 == k && lo) ? 5'd0 : 5'd31;
    else if (j == k) drive = tr;
    else             drive = (j == k + 3'd1 && up) ? 5'd31 : 5'd0;
  endfunction

  always_comb begin
    for (int j = 1; j <= 7; j++) begin
      drive_o[j - 1] = drive(3'(j), k_q, trial_a, lo_a, up_a);
      drive_o[j + 6] = drive(3'(j), k_q, trial_b, lo_b, up_b);
    end
  end

  // Distance of a vote count from half.
  function automatic logic [10:0] vote_dist(input logic [10:0] ones, input logic [10:0] h);
    vote_dist = (ones > h) ? ones - h : h - ones;
  endfunction

  // The SAR's next code of each bank, and the end of the search's choice between c and c + 1.
  logic [4:0] sar_a_n, sar_b_n, ch_a, ch_b;
  // (trial 31 is the vote of step 0, more than half ones: the SAR takes that vote and drops the
  // bit, so that one comparator near the high end meets one vote at 31, not two)
  assign sar_a_n = (ones_a_q <= half && trial_a != 5'd31) ? trial_a : sar_a_q;
  assign sar_b_n = (ones_b_q <= half && trial_b != 5'd31) ? trial_b : sar_b_q;
  assign ch_a    = (vote_dist(ones_a_q, half) < distc_a_q) ? sar_a_q + 5'd1 : sar_a_q;
  assign ch_b    = (vote_dist(ones_b_q, half) < distc_b_q) ? sar_b_q + 5'd1 : sar_b_q;

  // A failing step: cause, index (bank a first) and mask.
  logic [13:0] bit_a, bit_b;
  assign bit_a = 14'd1 << idx_a;
  assign bit_b = 14'd1 << idx_b;

  // The gated clock (see the header).
  // The clock runs while rst_ni is low as well: a simulator that starts with the reset already
  // low sees no falling edge of it (Verilator starts every signal at 0), so the flops of a
  // gated clock are reset only by clock edges under reset, as those of the free clock are
  // (clk_w starts under rst_w_n). In silicon the asynchronous reset does it either way.
  logic clk_g, clk_en;
  assign clk_en = !rst_ni || start_i || abort_i || (phase_q != CalIdle) || done_q || fail_q
               || (live_wr_i != '0);
  assign spare = live_q && (k_q == 3'd4);
  rafter_icg u_icg (.clk_i, .en_i(clk_en), .clk_o(clk_g));

  // The read pipeline, data only (see the header).
  always_ff @(posedge clk_g) begin
    thr_a_q <= thr_a;
    thr_b_q <= thr_b;
    add_a_q <= add_a;
    add_b_q <= add_b;
  end

  always_ff @(posedge clk_g or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q   <= CalIdle;
      scan_q    <= 1'b0;
      k_q       <= 3'd1;
      step_q    <= '0;
      cnt_q     <= '0;
      tmo_q     <= '0;
      ones_a_q  <= '0;
      ones_b_q  <= '0;
      distc_a_q <= '0;
      distc_b_q <= '0;
      sar_a_q   <= '0;
      sar_b_q   <= '0;
      weak0_a_q <= '0;
      weak0_b_q <= '0;
      weak1_a_q <= '0;
      weak1_b_q <= '0;
      result_q  <= {14{TrimMid}};
      live_res_q <= {14{TrimMid}};
      live_q    <= 1'b0;
      cause_q   <= CauseNone;
      index_q   <= '0;
      mask_q    <= '0;
      done_q    <= 1'b0;
      fail_q    <= 1'b0;
    end else begin
      done_q  <= 1'b0;
      fail_q  <= 1'b0;
      if (abort_i) begin
        phase_q <= CalIdle;
      end else if (start_i) begin
        phase_q   <= CalSettle;
        live_q    <= live_i;
        scan_q    <= 1'b1;
        k_q       <= 3'd7;
        step_q    <= StepEnd;
        cnt_q     <= '0;
        tmo_q     <= '0;
        ones_a_q  <= '0;
        ones_b_q  <= '0;
        sar_a_q   <= '0;
        sar_b_q   <= '0;
        weak0_a_q <= '0;
        weak0_b_q <= '0;
        weak1_a_q <= '0;
        weak1_b_q <= '0;
        cause_q   <= CauseNone;
        index_q   <= '0;
        mask_q    <= '0;
      end else if (phase_q != CalIdle) begin
        tmo_q <= tmo_q + 16'd1;
        if (tmo_q >= timeout_i) begin
          // This comparator's step has run out of time (both banks search it).
          phase_q <= CalIdle;
          fail_q  <= 1'b1;
          cause_q <= CauseCalTimeout;
          index_q <= idx_a;
          mask_q  <= bit_a | bit_b;
        end else begin
          unique case (phase_q)
            CalSettle: begin
              if (cnt_q + 8'd1 >= settle_i) begin
                phase_q  <= CalVote;
                cnt_q    <= '0;
                ones_a_q <= '0;
                ones_b_q <= '0;
              end else begin
                cnt_q <= cnt_q + 8'd1;
              end
            end
            CalVote: begin
              ones_a_q <= ones_a_q + {7'd0, add_a_q};
              ones_b_q <= ones_b_q + {7'd0, add_b_q};
              cnt_q    <= cnt_q + 8'd1;
              if (cnt_q + 8'd1 >= vote) begin
                cnt_q   <= '0;
                phase_q <= CalDecide;
              end
            end
            CalDecide: begin
              phase_q <= CalSettle;
              if (scan_q) begin
                // Scan at trim 0: more than half ones is beyond the trim's low end.
                if ((ones_a_q > half || ones_b_q > half) && !spare) begin
                  phase_q <= CalIdle;
                  fail_q  <= 1'b1;
                  cause_q <= CauseCalEndLow;
                  index_q <= (ones_a_q > half) ? idx_a : idx_b;
                  mask_q  <= ((ones_a_q > half) ? bit_a : '0) | ((ones_b_q > half) ? bit_b : '0);
                end else begin
                  weak0_a_q[k_q - 3'd1] <= (ones_a_q != '0);
                  weak0_b_q[k_q - 3'd1] <= (ones_b_q != '0);
                  // next comparator down; after comparator 1 its search starts
                  scan_q <= (k_q != 3'd1);
                  k_q    <= (k_q == 3'd1) ? 3'd1 : k_q - 3'd1;
                  tmo_q  <= '0;
                end
              end else if (step_q == StepEnd) begin
                // Vote at trim 31: at most half ones is beyond the trim's high end.
                if ((ones_a_q <= half || ones_b_q <= half) && !spare) begin
                  phase_q <= CalIdle;
                  fail_q  <= 1'b1;
                  cause_q <= CauseCalEndHigh;
                  index_q <= (ones_a_q <= half) ? idx_a : idx_b;
                  mask_q  <= ((ones_a_q <= half) ? bit_a : '0) | ((ones_b_q <= half) ? bit_b : '0);
                end else begin
                  weak1_a_q[k_q - 3'd1] <= (ones_a_q != full);
                  weak1_b_q[k_q - 3'd1] <= (ones_b_q != full);
                  step_q <= step_q + 3'd1;
                end
              end else if (step_q <= StepLsb) begin
                // SAR: keep the bit unless more than half the samples were ones.
                sar_a_q <= sar_a_n;
                sar_b_q <= sar_b_n;
                step_q  <= step_q + 3'd1;
              end else if (step_q == StepC) begin
                distc_a_q <= vote_dist(ones_a_q, half);
                distc_b_q <= vote_dist(ones_b_q, half);
                step_q    <= StepC1;
              end else begin
                // End of this comparator: the choice between c and c + 1 in both banks.
                if (live_q) begin
                  live_res_q[idx_a] <= ch_a;
                  live_res_q[idx_b] <= ch_b;
                end else begin
                  result_q[idx_a] <= ch_a;
                  result_q[idx_b] <= ch_b;
                end
                if (k_q == 3'd7) begin
                  phase_q <= CalIdle;
                  done_q  <= 1'b1;
                end else begin
                  k_q     <= k_q + 3'd1;
                  step_q  <= StepEnd;
                  tmo_q   <= '0;
                  sar_a_q <= '0;
                  sar_b_q <= '0;
                end
              end
            end
            default: phase_q <= CalIdle;
          endcase
        end
      end
      // host writes of LIVE_j (trim indices 3j .. 3j + 2; LIVE_4: 12 and 13), after the pass's
      // results so that they win in the same clock
      for (int i = 0; i < 14; i++) begin
        if (live_wr_i[i / 3]) live_res_q[i] <= live_wdata_i[5 * (i % 3) +: 5];
      end
    end
  end

  assign busy_o   = (phase_q != CalIdle);
  assign done_o   = done_q;
  assign fail_o   = fail_q;
  assign cause_o  = cause_q;
  assign index_o  = index_q;
  assign mask_o   = mask_q;
  assign result_o = result_q;
  assign live_o   = live_res_q;
endmodule
