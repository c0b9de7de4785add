// rafter_cal: comparator offset calibration of both flash banks (blocks.md's scheme).
//
// With cal_o high the ladders carry no current (every threshold 0) and the bench makes the
// link partner idle (zero input). Comparator k (1..7) of a bank is trimmed while those below
// it sit at trim 31 (switching point far negative: they decide 1) and those above at trim 0
// (far positive: they decide 0), so the bank's code is k - 1 + q_k: q_k is read as
// code >= k. The two banks run in parallel on the same k (bank a: even code indices,
// trims 0..6; bank b: odd indices, trims 7..13).
//
// Why a scan first. The encoder's bubble cleanup (spice/therm2bin.sp: t_k = MAJ(c_k-1, c_k,
// c_k+1)) corrects an isolated wrong comparator, but not one next to comparator k: a
// comparator j that decides 1 even at trim 0 makes comparator j - 1 look stuck at 1 while
// j - 1 is searched (j sits above it at trim 0), and one that decides 0 even at trim 31
// makes j + 1 look stuck at 0. Searching bottom-up meets a stuck-at-0 comparator at its own
// step before it can disturb another; a top-down scan, k = 7 down to 1, each comparator at
// trim 0 in the search's configuration, meets a stuck-at-1 comparator before any comparator
// below it is judged. So a single comparator beyond the trim range is named as itself.
//
// Scan, per comparator k = 7..1: vote at trim 0; every sample 1 fails it (cause: ones at 0).
// Search for one comparator, per bank, k = 1..7: a higher trim moves the switching point
// negative, so the share of ones rises with the trim code.
//   SAR over the five bits, MSB first: trial = code | bit; after settle_i words (the trims'
//   way through trim_o, the lane and the 8:16; 8 by default against about 4 of latency)
//   vote over vote_i words (8 decisions of the comparator a word); more than half ones
//   means the trial is past the toggling point and the bit is dropped. This gives c, the
//   highest code with at most half ones.
//   Final choice between neighbours: vote at c and at c + 1 and keep the one whose count
//   is nearer half (c on a tie; c = 31 has no upper neighbour).
//   Fail: the chosen code is 0 with every vote sample 1 (offset beyond the trim range on
//   one side), or 31 with every sample 0 (the other side), or the comparator's search took
//   more than timeout_i words (the scan step and the search of a comparator each have
//   their own count). The calibration stops at the first failing step in either bank;
//   index_o names the failing trim index (bank a first if both failed) and mask_o every
//   failing index of that step.
// Trials of (settle + vote) = 24 words with the reset values: one a comparator in the scan
// and seven in its search, 8 x 7 x 24 = 1344 words for the calibration.
module rafter_cal (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             start_i,     // pulse: start the scan at comparator 7 (also restarts)
  input  logic             abort_i,     // pulse: stop, back to idle
  input  logic [15:0][2:0] word_i,      // codes, index 0 the oldest
  input  logic [7:0]       settle_i,    // words after a trim change before the vote
  input  logic [7:0]       vote_i,      // words of a vote (8 samples each a bank), >= 1
  input  logic [15:0]      timeout_i,   // words a comparator may take
  output logic             busy_o,
  output logic             done_o,      // pulse: every comparator trimmed
  output logic             fail_o,      // pulse: a comparator failed
  output logic [3:0]       cause_o,     // rafter_pkg::cause_e of the failure
  output logic [3:0]       index_o,     // failing trim index 0..13
  output logic [13:0]      mask_o,      // failing trim indices of the failing step
  output logic [13:0][4:0] drive_o,     // trims to drive while busy_o
  output logic [13:0][4:0] result_o     // calibrated trims (TrimMid after reset)
);
  import rafter_pkg::*;

  typedef enum logic [1:0] {CalIdle, CalSettle, CalVote} cal_phase_e;

  cal_phase_e        phase_q;
  logic              scan_q;           // the top-down scan (trial 0) before the search
  logic [2:0]        k_q;              // comparator 1..7
  logic [2:0]        step_q;           // 0..4 SAR bit 4..0, 5 vote at c, 6 vote at c + 1
  logic [7:0]        cnt_q;            // words in the phase (CAL_SETTLE, CAL_VOTE: 8 bits)
  logic [15:0]       tmo_q;            // words on this comparator (TO_CAL: 16 bits)
  // votes: up to 255 words x 8 decisions = 2040 ones, 11 bits
  logic [10:0]       ones_a_q, ones_b_q;      // ones of the running vote
  logic [10:0]       onesc_a_q, onesc_b_q;    // ones of the vote at c
  logic [4:0]        sar_a_q, sar_b_q;
  logic [13:0][4:0]  result_q;
  logic [3:0]        cause_q, index_q;
  logic [13:0]       mask_q;
  logic              done_q, fail_q;

  logic [4:0]        trial_a, trial_b;
  logic [3:0]        add_a, add_b;     // ones of one word, 0..8
  logic [10:0]       ones_a_n, ones_b_n, half, full;

  // Trial codes of the current step.
  function automatic logic [4:0] trial(input logic [4:0] sar, input logic [2:0] step);
    if (step < 3'd5)       trial = sar | (5'd16 >> step);
    else if (step == 3'd5) trial = sar;
    else                   trial = (sar == 5'd31) ? sar : sar + 5'd1;
  endfunction

  assign trial_a = scan_q ? 5'd0 : trial(sar_a_q, step_q);
  assign trial_b = scan_q ? 5'd0 : trial(sar_b_q, step_q);

  // q_k of each bank over the word's eight codes of that bank.
  always_comb begin
    add_a = '0;
    add_b = '0;
    for (int j = 0; j < 8; j++) begin
      add_a = add_a + {3'd0, (word_i[2*j]   >= k_q)};
      add_b = add_b + {3'd0, (word_i[2*j+1] >= k_q)};
    end
  end

  assign ones_a_n = ones_a_q + {7'd0, add_a};
  assign ones_b_n = ones_b_q + {7'd0, add_b};
  assign half     = {1'b0, vote_i, 2'b00};     // vote x 4 = half of vote x 8 samples
  assign full     = {vote_i, 3'b000};

  // Trims while busy: below k at 31, k at its trial, above k at 0.
  always_comb begin
    for (int i = 0; i < 7; i++) begin
      if (3'(i + 1) < k_q) begin
        drive_o[i]     = 5'd31;
        drive_o[i + 7] = 5'd31;
      end else if (3'(i + 1) == k_q) begin
        drive_o[i]     = trial_a;
        drive_o[i + 7] = trial_b;
      end else begin
        drive_o[i]     = 5'd0;
        drive_o[i + 7] = 5'd0;
      end
    end
  end

  // Distance of a vote count from half.
  function automatic logic [10:0] vote_dist(input logic [10:0] ones, input logic [10:0] h);
    vote_dist = (ones > h) ? ones - h : h - ones;
  endfunction

  // Final choice of one bank and its failure, from the votes at c and c + 1.
  function automatic logic [4:0] choose(input logic [4:0] sar, input logic [10:0] onesc,
                                        input logic [10:0] onesc1, input logic [10:0] h);
    if (sar == 5'd31)                           choose = sar;
    else if (vote_dist(onesc1, h) < vote_dist(onesc, h))  choose = sar + 5'd1;
    else                                        choose = sar;
  endfunction

  function automatic logic [3:0] verdict(input logic [4:0] code, input logic [10:0] ones_at,
                                         input logic [10:0] f);
    if (code == 5'd0 && ones_at == f)         verdict = CauseCalOnesAt0;
    else if (code == 5'd31 && ones_at == '0)  verdict = CauseCalZerosAt31;
    else                                      verdict = CauseNone;
  endfunction

  // The final choice of each bank at the end of a comparator's search (used at the last
  // vote word only): at step 5 with both codes at 31 the vote in progress is the one at c.
  logic [10:0] oc_a, oc_b;
  logic [4:0]  ch_a, ch_b;
  logic [3:0]  v_a, v_b;
  always_comb begin
    oc_a = (step_q == 3'd5) ? ones_a_n : onesc_a_q;
    oc_b = (step_q == 3'd5) ? ones_b_n : onesc_b_q;
    ch_a = choose(sar_a_q, oc_a, ones_a_n, half);
    ch_b = choose(sar_b_q, oc_b, ones_b_n, half);
    v_a  = verdict(ch_a, (ch_a == sar_a_q) ? oc_a : ones_a_n, full);
    v_b  = verdict(ch_b, (ch_b == sar_b_q) ? oc_b : ones_b_n, full);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q   <= CalIdle;
      scan_q    <= 1'b0;
      k_q       <= 3'd1;
      step_q    <= '0;
      cnt_q     <= '0;
      tmo_q     <= '0;
      ones_a_q  <= '0;
      ones_b_q  <= '0;
      onesc_a_q <= '0;
      onesc_b_q <= '0;
      sar_a_q   <= '0;
      sar_b_q   <= '0;
      result_q  <= {14{TrimMid}};
      cause_q   <= CauseNone;
      index_q   <= '0;
      mask_q    <= '0;
      done_q    <= 1'b0;
      fail_q    <= 1'b0;
    end else begin
      done_q <= 1'b0;
      fail_q <= 1'b0;
      if (abort_i) begin
        phase_q <= CalIdle;
      end else if (start_i) begin
        phase_q  <= CalSettle;
        scan_q   <= 1'b1;
        k_q      <= 3'd7;
        step_q   <= '0;
        cnt_q    <= '0;
        tmo_q    <= '0;
        ones_a_q <= '0;
        ones_b_q <= '0;
        sar_a_q  <= '0;
        sar_b_q  <= '0;
        cause_q  <= CauseNone;
        index_q  <= '0;
        mask_q   <= '0;
      end else if (phase_q != CalIdle) begin
        tmo_q <= tmo_q + 16'd1;
        if (tmo_q >= timeout_i) begin
          // This comparator's search has run out of time (both banks search it).
          phase_q <= CalIdle;
          fail_q  <= 1'b1;
          cause_q <= CauseCalTimeout;
          index_q <= 4'(k_q - 3'd1);
          mask_q  <= 14'((14'd1 << (k_q - 3'd1)) | (14'd1 << (4'd7 + 4'(k_q) - 4'd1)));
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
              ones_a_q <= ones_a_n;
              ones_b_q <= ones_b_n;
              cnt_q    <= cnt_q + 8'd1;
              if (cnt_q + 8'd1 >= vote_i) begin
                cnt_q <= '0;
                if (scan_q) begin
                  // Scan: at trim 0 a healthy comparator decides 0 at least sometimes.
                  if (ones_a_n == full || ones_b_n == full) begin
                    phase_q <= CalIdle;
                    fail_q  <= 1'b1;
                    cause_q <= CauseCalOnesAt0;
                    index_q <= (ones_a_n == full) ? 4'(k_q - 3'd1) : 4'd7 + 4'(k_q) - 4'd1;
                    mask_q  <= ((ones_a_n == full) ? 14'd1 << (k_q - 3'd1) : 14'd0)
                             | ((ones_b_n == full) ? 14'd1 << (4'd7 + 4'(k_q) - 4'd1) : 14'd0);
                  end else begin
                    // next comparator down; after comparator 1 the search starts at 1
                    scan_q  <= (k_q != 3'd1);
                    k_q     <= (k_q == 3'd1) ? 3'd1 : k_q - 3'd1;
                    tmo_q   <= '0;
                    phase_q <= CalSettle;
                  end
                end else if (step_q < 3'd5) begin
                  // SAR: keep the bit unless more than half the samples were ones.
                  if (ones_a_n <= half) sar_a_q <= trial_a;
                  if (ones_b_n <= half) sar_b_q <= trial_b;
                  step_q  <= step_q + 3'd1;
                  phase_q <= CalSettle;
                end else if (step_q == 3'd5 && !(sar_a_q == 5'd31 && sar_b_q == 5'd31)) begin
                  onesc_a_q <= ones_a_n;
                  onesc_b_q <= ones_b_n;
                  step_q    <= 3'd6;
                  phase_q   <= CalSettle;
                end else begin
                  // End of this comparator: the final choice in both banks.
                  result_q[k_q - 3'd1]         <= ch_a;
                  result_q[4'd7 + 4'(k_q) - 4'd1] <= ch_b;
                  if (v_a != CauseNone || v_b != CauseNone) begin
                    phase_q <= CalIdle;
                    fail_q  <= 1'b1;
                    cause_q <= (v_a != CauseNone) ? v_a : v_b;
                    index_q <= (v_a != CauseNone) ? 4'(k_q - 3'd1) : 4'd7 + 4'(k_q) - 4'd1;
                    mask_q  <= ((v_a != CauseNone) ? 14'd1 << (k_q - 3'd1) : 14'd0)
                             | ((v_b != CauseNone) ? 14'd1 << (4'd7 + 4'(k_q) - 4'd1) : 14'd0);
                  end else if (k_q == 3'd7) begin
                    phase_q <= CalIdle;
                    done_q  <= 1'b1;
                  end else begin
                    k_q     <= k_q + 3'd1;
                    step_q  <= '0;
                    tmo_q   <= '0;
                    sar_a_q <= '0;
                    sar_b_q <= '0;
                    phase_q <= CalSettle;
                  end
                end
              end
            end
            default: phase_q <= CalIdle;
          endcase
        end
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
endmodule
