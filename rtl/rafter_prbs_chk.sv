// rafter_prbs_chk: PRBS7 checker (x^7 + x^6 + 1: bit n = bit(n-6) XOR bit(n-7)) over the 16
// decisions of a word, index 0 the oldest.
//
// Search: each received bit is predicted from the received bits 6 and 7 before it
// (self-synchronising: no seed, any phase of the pattern). A word with no mispredicted bit
// and at least one 1 is clean (the all-zero stream also satisfies the recursion, and a PRBS7
// word of 16 bits always holds a 1: its longest run of zeros is 6). LockWords clean words in
// a row (2: 32 bits, which a random stream passes with probability 2^-32) give lock.
// Lock: the reference runs on its own from the last 7 received bits of the locking word,
// so each wrong received bit counts once (a self-synchronising compare would count an
// isolated error three times). A locked word with more than LossErrors wrong bits (4 of 16:
// far above any error rate the link could run at, and a random stream averages 8) drops
// lock, sets lost_o, and the search starts again.
// Counters count locked words only: errors_o saturates at 16 bits, bits_o (16 a word) at
// 32 bits. clear_i zeroes both counters and lost_o; hold_i freezes the counters (the replay
// bench stops the count at the end of its codes) and nothing else: a lock lost while held
// still sets lost_o. Neither touches the lock.
// Clock gating (rafter_icg): every flop but on_q runs on a clock that is on while en_i is high
// (rafter_core: always but in TRAINED with CTRL.watch_off and CTRL.chk_off both set, where
// nothing watches the checker), in a clock of clear_i, and in reset (as rafter_seq's, for a
// simulator that starts in reset). Off, the lock, lost_o and the counters hold. on_q (a flop
// on the word clock) remembers whether the clock ran at the last edge: the first word after a
// clock that was off (and the first after reset) is a resume word, in which the history is
// taken from the received bits (hist_q <= dec_i, as the search does), the search counts no
// clean word, and nothing is counted or lost, so that a reference that missed the words while
// off starts again in step with the received pattern and counts no error that the link did
// not make. A partner that sends something else then loses the lock as in any other word.
// The decisions into the checker's gates are held at 0 while on_q is low (dec_g), so that
// they do not switch while the clock is off either; the resume word takes its history from
// dec_i itself. (A hold on the enable itself puts the sequencer's state decode in front of the
// lock's path, which then misses setup at SS after synthesis.)
module rafter_prbs_chk #(
  parameter int unsigned LockWords  = 2,
  parameter int unsigned LossErrors = 4
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        en_i,      // the checker's clock on (see the header)
  input  logic        valid_i,   // dec_i holds a decided word
  input  logic [15:0] dec_i,
  input  logic        clear_i,
  input  logic        hold_i,
  output logic        lock_o,
  output logic        lost_o,
  output logic [15:0] errors_o,
  output logic [31:0] bits_o
);
  logic        lock_q, lost_q;
  logic [6:0]  hist_q;          // the 7 bits before this word: hist_q[6] the newest
  logic [3:0]  clean_q;         // clean words in a row while searching (LockWords <= 15)
  logic [15:0] errors_q;        // a trained link counts none; 16 bits saturate for a broken one
  logic [31:0] bits_q;          // 16 a word; saturates after 2^32 bits (0.36 s at 12 Gb/s)

  logic [15:0] ref_bits, err;
  logic [4:0]  nerr;

  // The gated clock (see the header).
  logic clk_g, clk_en, on_q;
  logic [15:0] dec_g;       // the decisions, held at 0 while on_q is low
  assign clk_en = !rst_ni || en_i || clear_i;
  assign dec_g  = on_q ? dec_i : 16'd0;
  rafter_icg u_icg (.clk_i, .en_i(clk_en), .clk_o(clk_g));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      on_q <= 1'b0;
    end else begin
      on_q <= clk_en;
    end
  end

  // Reference bits: from received bits while searching, from the reference itself in lock.
  always_comb begin
    logic [22:0] x;   // x[0..6] = the 7 bits before the word (oldest first), x[7+n] = bit n
    x = {16'd0, hist_q};
    for (int n = 0; n < 16; n++) begin
      ref_bits[n] = x[n + 1] ^ x[n];      // bit n-6 XOR bit n-7
      x[n + 7]    = lock_q ? ref_bits[n] : dec_g[n];
    end
    err  = ref_bits ^ dec_g;
    nerr = '0;
    for (int n = 0; n < 16; n++) nerr = nerr + {4'd0, err[n]};
  end

  // Tracking (history, lock) runs on every decided word; clear_i and hold_i act on the
  // counters only, so that neither can put the free-running reference out of step. A resume
  // word (!on_q) takes the received bits as the history (see the header).
  always_ff @(posedge clk_g or negedge rst_ni) begin
    if (!rst_ni) begin
      lock_q  <= 1'b0;
      hist_q  <= '0;
      clean_q <= '0;
    end else if (valid_i) begin
      if (!on_q) begin
        hist_q  <= dec_i[15:9];
        clean_q <= '0;
      end else if (lock_q) begin
        hist_q <= ref_bits[15:9];
        if (nerr > 5'(LossErrors)) begin
          lock_q  <= 1'b0;
          clean_q <= '0;
        end
      end else begin
        hist_q <= dec_g[15:9];
        if (nerr == '0 && dec_g != '0) begin
          if (32'(clean_q) + 1 >= LockWords) begin
            lock_q  <= 1'b1;
            clean_q <= '0;
          end else begin
            clean_q <= clean_q + 4'd1;
          end
        end else begin
          clean_q <= '0;
        end
      end
    end
  end

  // The counters one clock behind the word (cnt_q, nerr_q): the sum of the word's errors and
  // the additions each get a clock of their own (the flow maps adders to ripples, about 66 ps
  // a bit at the slow library corner). errors_o and bits_o lag the word by that clock.
  logic       cnt_q;
  logic [4:0] nerr_q;
  logic [16:0] err_sum;
  assign err_sum = {1'b0, errors_q} + {12'd0, nerr_q};

  always_ff @(posedge clk_g or negedge rst_ni) begin
    if (!rst_ni) begin
      lost_q   <= 1'b0;
      cnt_q    <= 1'b0;
      nerr_q   <= '0;
      errors_q <= '0;
      bits_q   <= '0;
    end else if (clear_i) begin
      lost_q   <= 1'b0;
      cnt_q    <= 1'b0;
      errors_q <= '0;
      bits_q   <= '0;
    end else begin
      // the lock is the checker's state, not a count: its loss is kept whatever hold_i says
      if (valid_i && lock_q && on_q && nerr > 5'(LossErrors)) lost_q <= 1'b1;
      cnt_q  <= valid_i && lock_q && on_q && !hold_i;
      nerr_q <= nerr;
      if (cnt_q) begin
        errors_q <= err_sum[16] ? 16'hFFFF : err_sum[15:0];
        // 16 a word, in two halves: the low half steps by 16, its carry into the high one
        if (bits_q != 32'hFFFF_FFFF) begin
          bits_q[15:0] <= bits_q[15:0] + 16'd16;
          if (bits_q[15:4] == 12'hFFF) bits_q[31:16] <= bits_q[31:16] + 16'd1;
        end
        if (bits_q >= 32'hFFFF_FFF0) bits_q <= 32'hFFFF_FFFF;
      end
    end
  end

  assign lock_o   = lock_q;
  assign lost_o   = lost_q;
  assign errors_o = errors_q;
  assign bits_o   = bits_q;
endmodule
