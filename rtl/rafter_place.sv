// rafter_place: the flash's second mode: where each comparator's trim puts its threshold
// (placement), what the DFE takes each threshold to be (views), the switch between the modes
// and the pattern phase of the second mode's LMS. model/flash2.py is the design and the
// reference (its header: why the second mode, the roles, the switch, the phase); every code
// this block places is flash2.place(k, z_k, L_k, V_k) of its inputs, bit for bit.
//
// Roles (comparator k of each bank, trim index 7 x bank + k - 1): 1 E_lo at -L_p, 2 S0 at
// -(a + b), 3 S1 at -|a - b|, 4 the spare (left at its offset calibration's trim, view 0),
// 5 S2 at +|a - b|, 6 S3 at +(a + b), 7 E_hi at +L_p; a = |h1|, b = |h2|, L_p = A + h1 d1' +
// h2 d2' with (d1', d2') the bits of the phase p (flash2.targets).
//
// Modes. mode2_i low: the first mode, every output the first mode's (trim_o = zero_i, V_k =
// (k - 4) x 1024 all valid, phase 0, upd_ok_o and switched_o low), decided combinationally
// from mode2_i, so a falling mode2_i takes every comparator back at once; the block's clock
// is off (one edge after the fall, which resets its state). mode2_i rising (st_q: FIRST ->
// PREP): the engine below places all twelve comparators from the taps as they stand (the
// trims of a placement-in-waiting start as zero_i), then the switch (SW) takes its three
// steps, flash2.SWITCH_ORDER: (3, 5), (2, 6), (1, 7), each of Lead + CAL_SETTLE + 4 word
// clocks (Lead = 72): its comparators leave the DFE's choice (view_ok_o low) from its first
// word clock, their trims change to the placed codes Lead word clocks later (rafter_dfe's K
// table is refreshed by a scan, 32 word clocks a refresh: a change of the views is in every
// row of it 40 word clocks later, and its table is in use at most 66 after the views leave
// the first mode), and their views become the targets,
// valid, with the next step's first word clock (CAL_SETTLE + 4 after the trims: the trims'
// way to the codes, the 8:16 and the DFE's stage). Then SECOND: switched_o high, the phase
// runs. PREP takes 4 + 6 x 18 word clocks (a restart's three waits and a load, the engine's
// six jobs), so switched_o rises 4 + 6 x 18 + 3 x (CAL_SETTLE + 4 + Lead) word clocks after
// mode2_i (364 at CAL_SETTLE = 8). The taps must stand still from mode2_i's rise to
// switched_o (rafter_seq's SWITCH keeps the LMS off): the placed codes are of the taps at the
// rise.
// force2_i with mode2_i: SECOND at once from any state (views the targets, five word clocks
// after the entry: the target pipeline's latency; the trims zero_i until placed), no switch
// and no gap guarantee (CTRL.force2, the replay bench with frozen, written taps).
//
// The second mode. The phase p (phase_o) advances every flash2.PHASE_WORDS = 64 word clocks,
// from 0 at the entry into SECOND. The error slicers' trims of phase p + 1 are placed during
// phase p (E_lo and E_hi of both banks, done 3 + 2 x 18 = 39 word clocks into it, from the
// taps then) and take over at p + 1's first word clock (ecur_q <= enext_q); the other
// comparators follow the taps one S job a phase per bank (each S0..S3 placed again every four
// phases). upd_ok_o is high from CAL_SETTLE + 4 word clocks after a phase's start (sc_q)
// to its end when the error slicers' trims in use were placed (eok_q: in PREP for phase 0, in
// the phase before for the others): at CAL_SETTLE = 8 from word 12 of the phase's 64 (0 its
// first; tb/place_bench.py's place_s8). After force2_i from the first mode phase 0 has no
// updates (its error slicers' trims are zero_i).
// Still: when the inputs (taps and live_i) have not changed for 320 word clocks (five phases:
// every S job and each phase's E jobs loaded after the last change) and upd_ok_o is high, the
// block stops its clock (rafter_icg): the phase and every trim hold until an input changes
// (TRAINED without CTRL.bg_lms, or frozen taps). zero_i is taken as constant while mode2_i is
// high (it is the offset calibration's result, which changes only in the first mode's CAL):
// it is not watched.
//
// Placement arithmetic (flash2.place, reworked to integers that fit short adders; tb/
// place_bench.py holds each placed code to flash2.place, and the rework is exact for every
// input: it was checked against place() on every (z, L) pair at 90 targets each). For
// comparator k, m = |4 - k|, target V: X = |V| - m x 1024 in the sign of the side (X is the
// same for k and 8 - k: L_p - 3072, (a + b) - 2048, |a - b| - 1024) and P = X (U[z] - U[L])
// (then P = delta (U[L] - U[z]) for k < 4 and its negative for k > 4, delta = V - (k - 4) x
// 1024). The code placed is #{c in 1..31 : x < 512 (U[c - 1] + U[c])}, x = 1024 U[z] +- w
// (w = floor(P R_m / 2^16), the nearest table value with ties to the lower code), which is
// #{c : E + 2 U[z] < U[c - 1] + U[c]} with E = floor(+-w / 512) = floor((P R_m + beta) / 2^25)
// (beta = 0 below the spare, 65535 above: a floor of a negated floor):
//   m = 1: E = P >>> 9;  m = 2: E = (P + [k > 4]) >>> 10;
//   m = 3: E = floor(n / 3), n = (P + (P >>> 15) + gamma) >>> 9, gamma = 0 below the spare,
//          2 + [P mod 2^15 >= 2] above (R_3 = 21846 = (2^16 + 2) / 3); and since
//          floor(n / 3) < T is n < 3 T, the error slicers compare n + 6 U[z] with
//          3 (U[c - 1] + U[c]) and no division is done.
// n is clamped to -8192 .. 8191 (beyond every table value, so every comparison keeps its
// result); a product beyond 24 bits is clamped the same way.
//
// The engine: two units, one for each bank, in lockstep (jst_q, job_q), each job 18 word
// clocks:
//   0      load: X of the job (one for both units), U[z] - U[L]
//          and 6 U[z] or 2 U[z] of the unit's comparator from z_q and l_q (zero_i and live_i
//          of the job's comparator, taken at the clock before: the previous job's last or a
//          restart's last wait);
//   1..9   P = X (U[z] - U[L]) by radix-4 Booth, two bits of X a clock: a 14-bit addition;
//   10, 11 n: the low 12 bits of P + (P >>> 15) + gamma, then the high 13 with its carry;
//   12     G = clamp(n) + 6 U[z] (or 2 U[z]): 15 bits;
//   13..17 the code by binary search, one bit a clock: G against the table's value at the
//          candidate code (a case of constants, then a 15-bit comparison); the last clock
//          writes the trim.
// Jobs, each unit's (both in lockstep): 0 E_lo (comparator 1: m = 3), 1 E_hi (7), 2 S_a lo
// (2: m = 2), 3 S_a hi (6), 4 S_b lo (3: m = 1), 5 S_b hi (5). Before the second mode (PREP,
// SW) the six in turn, E of phase 0 written to the trims in use (ecur_q). In the second mode
// each phase restarts the engine with E_lo and E_hi of the next phase (L_(p+1), written to
// enext_q), then the S jobs in turn (sp_q: one S job completes a phase, the next is dropped
// by the restart). A restart (the mode's entry, SECOND's entry, each phase's start) waits
// three word clocks (jst_q 18 .. 20) so that its first load takes targets of the taps as they
// stand (the target pipeline's stages from the clocked taps), and drops the job under way
// unwritten.
// The target pipeline (tp*_q, one addition a stage), from the taps as last clocked (slvl_q,
// sh1_q, sh2_q, the still check's copies: one load on the taps' nets, whose path into
// rafter_dfe's thr_q is the first mode's critical one): TP1 t0 = h1 + h2, t1 = h1 - h2, A;
// TP2 |t0|, |t1|, L_p = A +- t (the phase's signs); TP3 a + b = max(|t0|, |t1|), |a - b| =
// min, L_p; TP4 the views, saturated to +-32767 (32 codes less an LSB; flash2's targets are
// not bounded, the views' port is 16 bits) and negated for the lower comparators, in flops:
// the upper ones straight from TP3 put the saturation in front of rafter_dfe's scan, which
// the flow's synthesis then missed by 82 ps (`flow/flow.py syn --cores 2` with this block at
// 9ed7bb4 and rafter_dfe at e9e34d5). A view then lags the taps by five word clocks. An E job's X =
// L_q - 3 codes is made at its load from TP1 (A + t0 or t1 with the phase's sign, one 18-bit sum:
// three word clocks after the taps), an S job's from TP3 (four).
// The views ascend with k (what rafter_dfe's rule needs) in the first mode, in every switch
// step (the switch is taken only when a + b < 2 codes and A > 2 (a + b): flash2's
// switch_allowed) and in the second mode while L_p >= a + b and L_p <= 4 codes.
//
// Timing: the longest carry chain of a clock is 18 bits (TP2's L_p = A +- t, one addition of
// a 16-bit and a 17-bit operand, and an E job's X at its load, a sum of three with the sign's
// carry: like rafter_dfe's threshold path that the flow met); the engine's are 14 (Booth), 13,
// 15 (G) and 15 (search); the views' negation is an increment. Clock gating: every flop here
// is on one gated clock (rafter_icg), which runs while mode2_i is high and the block is not
// still, and for one edge after mode2_i falls.
// U_TABLE and the four tables from it are constants below, generated by
// `tb/place_bench.py tables` from model/flash2.py's U_TABLE (tests/test_flash2.py holds this
// file's tables to a fresh output, and U_TABLE to the fitted models it comes from).
module rafter_place (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             mode2_i,        // rising: the switch starts; high: the second mode;
                                           // falling: every comparator back to the first mode
  input  logic             force2_i,       // with mode2_i: the second mode at once
  input  logic [7:0]       settle_i,       // CAL_SETTLE
  input  logic [15:0]      lvl_i,
  input  logic [15:0]      h1_i,
  input  logic [15:0]      h2_i,
  input  logic [13:0][4:0] zero_i,         // offset calibration's trims (TRIM_i results)
  input  logic [13:0][4:0] live_i,         // live-ladder trims (LIVE_i)
  output logic [13:0][4:0] trim_o,         // trim_o outside calibration and override
  output logic [6:0][15:0] view_o,         // V_k, k = 1..7 at index k - 1 (taps' format)
  output logic [6:0]       view_ok_o,      // V_k is in the DFE's choice
  output logic [1:0]       phase_o,        // the LMS's pattern phase
  output logic             upd_ok_o,       // error slicers settled at phase_o: updates allowed
  output logic             switched_o      // the second mode in use (switch over, or forced)
);

  // ---- constants (generated: see the header)
  // U_TABLE[c]
  function automatic logic [10:0] u_of(input logic [4:0] c);
    unique case (c)
      5'd0: u_of = 11'sd541;
      5'd1: u_of = 11'sd493;
      5'd2: u_of = 11'sd444;
      5'd3: u_of = 11'sd396;
      5'd4: u_of = 11'sd347;
      5'd5: u_of = 11'sd310;
      5'd6: u_of = 11'sd273;
      5'd7: u_of = 11'sd235;
      5'd8: u_of = 11'sd198;
      5'd9: u_of = 11'sd170;
      5'd10: u_of = 11'sd142;
      5'd11: u_of = 11'sd114;
      5'd12: u_of = 11'sd86;
      5'd13: u_of = 11'sd64;
      5'd14: u_of = 11'sd43;
      5'd15: u_of = 11'sd21;
      5'd16: u_of = 11'sd0;
      5'd17: u_of = -11'sd21;
      5'd18: u_of = -11'sd42;
      5'd19: u_of = -11'sd64;
      5'd20: u_of = -11'sd85;
      5'd21: u_of = -11'sd113;
      5'd22: u_of = -11'sd140;
      5'd23: u_of = -11'sd168;
      5'd24: u_of = -11'sd196;
      5'd25: u_of = -11'sd233;
      5'd26: u_of = -11'sd270;
      5'd27: u_of = -11'sd307;
      5'd28: u_of = -11'sd344;
      5'd29: u_of = -11'sd390;
      5'd30: u_of = -11'sd437;
      5'd31: u_of = -11'sd483;
      default: u_of = '0;
    endcase
  endfunction
  // 2 U[c] (the first and second placement rules' offset)
  function automatic logic [11:0] w1_of(input logic [4:0] c);
    unique case (c)
      5'd0: w1_of = 12'sd1082;
      5'd1: w1_of = 12'sd986;
      5'd2: w1_of = 12'sd888;
      5'd3: w1_of = 12'sd792;
      5'd4: w1_of = 12'sd694;
      5'd5: w1_of = 12'sd620;
      5'd6: w1_of = 12'sd546;
      5'd7: w1_of = 12'sd470;
      5'd8: w1_of = 12'sd396;
      5'd9: w1_of = 12'sd340;
      5'd10: w1_of = 12'sd284;
      5'd11: w1_of = 12'sd228;
      5'd12: w1_of = 12'sd172;
      5'd13: w1_of = 12'sd128;
      5'd14: w1_of = 12'sd86;
      5'd15: w1_of = 12'sd42;
      5'd16: w1_of = 12'sd0;
      5'd17: w1_of = -12'sd42;
      5'd18: w1_of = -12'sd84;
      5'd19: w1_of = -12'sd128;
      5'd20: w1_of = -12'sd170;
      5'd21: w1_of = -12'sd226;
      5'd22: w1_of = -12'sd280;
      5'd23: w1_of = -12'sd336;
      5'd24: w1_of = -12'sd392;
      5'd25: w1_of = -12'sd466;
      5'd26: w1_of = -12'sd540;
      5'd27: w1_of = -12'sd614;
      5'd28: w1_of = -12'sd688;
      5'd29: w1_of = -12'sd780;
      5'd30: w1_of = -12'sd874;
      5'd31: w1_of = -12'sd966;
      default: w1_of = '0;
    endcase
  endfunction
  // 6 U[c] (the error slicers')
  function automatic logic [12:0] w3_of(input logic [4:0] c);
    unique case (c)
      5'd0: w3_of = 13'sd3246;
      5'd1: w3_of = 13'sd2958;
      5'd2: w3_of = 13'sd2664;
      5'd3: w3_of = 13'sd2376;
      5'd4: w3_of = 13'sd2082;
      5'd5: w3_of = 13'sd1860;
      5'd6: w3_of = 13'sd1638;
      5'd7: w3_of = 13'sd1410;
      5'd8: w3_of = 13'sd1188;
      5'd9: w3_of = 13'sd1020;
      5'd10: w3_of = 13'sd852;
      5'd11: w3_of = 13'sd684;
      5'd12: w3_of = 13'sd516;
      5'd13: w3_of = 13'sd384;
      5'd14: w3_of = 13'sd258;
      5'd15: w3_of = 13'sd126;
      5'd16: w3_of = 13'sd0;
      5'd17: w3_of = -13'sd126;
      5'd18: w3_of = -13'sd252;
      5'd19: w3_of = -13'sd384;
      5'd20: w3_of = -13'sd510;
      5'd21: w3_of = -13'sd678;
      5'd22: w3_of = -13'sd840;
      5'd23: w3_of = -13'sd1008;
      5'd24: w3_of = -13'sd1176;
      5'd25: w3_of = -13'sd1398;
      5'd26: w3_of = -13'sd1620;
      5'd27: w3_of = -13'sd1842;
      5'd28: w3_of = -13'sd2064;
      5'd29: w3_of = -13'sd2340;
      5'd30: w3_of = -13'sd2622;
      5'd31: w3_of = -13'sd2898;
      default: w3_of = '0;
    endcase
  endfunction
  // U[c - 1] + U[c] (twice the midpoint of codes c - 1 and c; 0 at c = 0, unused)
  function automatic logic [11:0] t1_of(input logic [4:0] c);
    unique case (c)
      5'd0: t1_of = 12'sd0;
      5'd1: t1_of = 12'sd1034;
      5'd2: t1_of = 12'sd937;
      5'd3: t1_of = 12'sd840;
      5'd4: t1_of = 12'sd743;
      5'd5: t1_of = 12'sd657;
      5'd6: t1_of = 12'sd583;
      5'd7: t1_of = 12'sd508;
      5'd8: t1_of = 12'sd433;
      5'd9: t1_of = 12'sd368;
      5'd10: t1_of = 12'sd312;
      5'd11: t1_of = 12'sd256;
      5'd12: t1_of = 12'sd200;
      5'd13: t1_of = 12'sd150;
      5'd14: t1_of = 12'sd107;
      5'd15: t1_of = 12'sd64;
      5'd16: t1_of = 12'sd21;
      5'd17: t1_of = -12'sd21;
      5'd18: t1_of = -12'sd63;
      5'd19: t1_of = -12'sd106;
      5'd20: t1_of = -12'sd149;
      5'd21: t1_of = -12'sd198;
      5'd22: t1_of = -12'sd253;
      5'd23: t1_of = -12'sd308;
      5'd24: t1_of = -12'sd364;
      5'd25: t1_of = -12'sd429;
      5'd26: t1_of = -12'sd503;
      5'd27: t1_of = -12'sd577;
      5'd28: t1_of = -12'sd651;
      5'd29: t1_of = -12'sd734;
      5'd30: t1_of = -12'sd827;
      5'd31: t1_of = -12'sd920;
      default: t1_of = '0;
    endcase
  endfunction
  // 3 (U[c - 1] + U[c])
  function automatic logic [12:0] t3_of(input logic [4:0] c);
    unique case (c)
      5'd0: t3_of = 13'sd0;
      5'd1: t3_of = 13'sd3102;
      5'd2: t3_of = 13'sd2811;
      5'd3: t3_of = 13'sd2520;
      5'd4: t3_of = 13'sd2229;
      5'd5: t3_of = 13'sd1971;
      5'd6: t3_of = 13'sd1749;
      5'd7: t3_of = 13'sd1524;
      5'd8: t3_of = 13'sd1299;
      5'd9: t3_of = 13'sd1104;
      5'd10: t3_of = 13'sd936;
      5'd11: t3_of = 13'sd768;
      5'd12: t3_of = 13'sd600;
      5'd13: t3_of = 13'sd450;
      5'd14: t3_of = 13'sd321;
      5'd15: t3_of = 13'sd192;
      5'd16: t3_of = 13'sd63;
      5'd17: t3_of = -13'sd63;
      5'd18: t3_of = -13'sd189;
      5'd19: t3_of = -13'sd318;
      5'd20: t3_of = -13'sd447;
      5'd21: t3_of = -13'sd594;
      5'd22: t3_of = -13'sd759;
      5'd23: t3_of = -13'sd924;
      5'd24: t3_of = -13'sd1092;
      5'd25: t3_of = -13'sd1287;
      5'd26: t3_of = -13'sd1509;
      5'd27: t3_of = -13'sd1731;
      5'd28: t3_of = -13'sd1953;
      5'd29: t3_of = -13'sd2202;
      5'd30: t3_of = -13'sd2481;
      5'd31: t3_of = -13'sd2760;
      default: t3_of = '0;
    endcase
  endfunction

  typedef enum logic [1:0] {StFirst = 2'd0, StPrep = 2'd1, StSw = 2'd2, StSec = 2'd3} st_e;
  localparam logic [5:0] PhaseLast = 6'd63;           // flash2.PHASE_WORDS - 1
  localparam logic [8:0] StillWords = 9'd320;         // five phases
  localparam logic [8:0] Lead = 9'd72;                // a switch step's trims after its views
  localparam logic [4:0] JobLast = 5'd17;             // an 18-clock job
  localparam logic [4:0] JobWait = 5'd18;             // a restart's three waits, 18 .. 20

  // ---- state
  st_e         st_q;
  logic [1:0]  stp_q;                // the switch's step
  logic [8:0]  cnt_q;                // word clocks in the step
  logic [5:0]  pw_q;                 // word clocks in the phase
  logic [1:0]  ph_q;                 // the phase
  logic [8:0]  sc_q;                 // error slicers' settle count-down
  logic        eok_q;                // the error slicers' codes in use are placed
  logic        nok_q;                // the next phase's are placed
  logic [1:0]  sp_q;                 // the second mode's S job in turn (job 2 + sp_q)
  logic [8:0]  unch_q;               // word clocks with the inputs unchanged (to 256)
  logic        still_q;
  logic        mode2_q;
  logic [4:0]  jst_q;                // the job's clock, 18 .. 20 a restart's waits
  logic [2:0]  job_q;                // 0 E_lo, 1 E_hi, 2 S_a lo, 3 S_a hi, 4 S_b lo, 5 S_b hi
  logic [13:0][4:0] pl_q;            // placed trims of S0 .. S3 (the other indices unused)
  logic [1:0][1:0][4:0] ecur_q;      // [bank][hi]: the error slicers' trims in use
  logic [1:0][1:0][4:0] enext_q;     // [bank][hi]: the next phase's
  // inputs as last clocked, for the still check
  logic [15:0] slvl_q, sh1_q, sh2_q;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [13:0][4:0] slive_q;         // (comparator 4's, indices 3 and 10, unused: not watched)
  /* verilator lint_on UNUSEDSIGNAL */

  // ---- the gated clock
  logic changed, clk_g, clk_en;
  assign changed = (lvl_i != slvl_q) || (h1_i != sh1_q) || (h2_i != sh2_q)
                || (live_i[2:0] != slive_q[2:0]) || (live_i[9:4] != slive_q[9:4])
                || (live_i[13:11] != slive_q[13:11]);
  // running under reset as well (see rafter_lms: a simulator that starts with the reset low
  // sees no falling edge of it)
  assign clk_en = !rst_ni || (mode2_i ? (!still_q || changed) : mode2_q);
  rafter_icg u_icg (.clk_i, .en_i(clk_en), .clk_o(clk_g));

  // ---- target pipeline
  logic signed [16:0] tp1_t0_q, tp1_t1_q;
  logic signed [15:0] tp1_l_q;
  logic        [16:0] tp2_u0_q, tp2_u1_q;
  logic signed [17:0] tp2_lp_q, tp3_lp_q;
  logic        [16:0] tp3_s_q, tp3_d_q;
  logic [6:0][15:0]   tp4_v_q;       // the second mode's views, [k - 1]; [3] unused (0)

  function automatic logic [15:0] sat16(input logic signed [17:0] x);
    if (x > 18'sd32767)       sat16 = 16'sd32767;
    else if (x < -18'sd32767) sat16 = -16'sd32767;
    else                      sat16 = x[15:0];
  endfunction

  logic signed [16:0] t_ph;          // the phase's t0 or t1, added or subtracted
  logic [15:0]        s_sat, d_sat, lp_sat;
  always_comb begin
    // (d1', d2') = (+1, +1): A + (h1 + h2); (+1, -1): A + (h1 - h2); (-1, +1): A - (h1 - h2);
    // (-1, -1): A - (h1 + h2)
    t_ph = (ph_q[1] == ph_q[0]) ? tp1_t0_q : tp1_t1_q;
    s_sat  = sat16(18'(tp3_s_q));
    d_sat  = sat16(18'(tp3_d_q));
    lp_sat = sat16(tp3_lp_q);
  end

  always_ff @(posedge clk_g) begin
    // from the inputs as last clocked (slvl_q, sh1_q, sh2_q: one load on the taps' nets)
    tp1_t0_q <= 17'(signed'(sh1_q)) + 17'(signed'(sh2_q));
    tp1_t1_q <= 17'(signed'(sh1_q)) - 17'(signed'(sh2_q));
    tp1_l_q  <= signed'(slvl_q);
    tp2_u0_q <= tp1_t0_q[16] ? 17'(-tp1_t0_q) : 17'(tp1_t0_q);
    tp2_u1_q <= tp1_t1_q[16] ? 17'(-tp1_t1_q) : 17'(tp1_t1_q);
    tp2_lp_q <= ph_q[1] ? 18'(tp1_l_q) + 18'(t_ph) : 18'(tp1_l_q) - 18'(t_ph);
    tp3_s_q  <= (tp2_u0_q >= tp2_u1_q) ? tp2_u0_q : tp2_u1_q;
    tp3_d_q  <= (tp2_u0_q >= tp2_u1_q) ? tp2_u1_q : tp2_u0_q;
    tp3_lp_q <= tp2_lp_q;
    tp4_v_q[6] <= lp_sat;
    tp4_v_q[5] <= s_sat;
    tp4_v_q[4] <= d_sat;
    tp4_v_q[3] <= '0;
    tp4_v_q[2] <= -d_sat;
    tp4_v_q[1] <= -s_sat;
    tp4_v_q[0] <= -lp_sat;
  end

  // ---- control
  // comparator k - 1 of job j
  function automatic logic [2:0] kof(input logic [2:0] j);
    unique case (j)
      3'd0:    kof = 3'd0;
      3'd1:    kof = 3'd6;
      3'd2:    kof = 3'd1;
      3'd3:    kof = 3'd5;
      3'd4:    kof = 3'd2;
      default: kof = 3'd4;
    endcase
  endfunction

  logic restart, boundary, entry_first, to_sec, done_write, sec;
  logic job_done;
  logic [1:0][4:0] code;             // each unit's code at its job's last clock
  logic [2:0] jobn;                  // the next job
  logic [1:0] qjob;                  // an error slicer job's phase
  logic [8:0] settle4;
  assign settle4 = {1'b0, settle_i} + 9'd4;

  assign sec = (st_q == StSec);
  assign entry_first = mode2_i && (st_q == StFirst);
  assign to_sec   = mode2_i && (
                      (force2_i && !sec)
                   || (st_q == StSw && stp_q == 2'd2 && cnt_q == settle4 + Lead - 9'd1));
  assign boundary = mode2_i && sec && (pw_q == PhaseLast);
  assign restart  = entry_first || to_sec || boundary;
  assign job_done = (jst_q == JobLast);
  assign done_write = job_done && !restart && mode2_i && (st_q != StFirst);
  assign qjob = sec ? ph_q + 2'd1 : 2'd0;
  always_comb begin
    if (!sec)                 jobn = (job_q == 3'd5) ? 3'd0 : job_q + 3'd1;
    else if (job_q == 3'd0)   jobn = 3'd1;
    else if (job_q == 3'd1)   jobn = 3'd2 + {1'b0, sp_q};
    else                      jobn = 3'd2 + {1'b0, sp_q + 2'd1};
  end

  logic upd_ok;
  assign upd_ok = sec && eok_q && (sc_q == '0);

  always_ff @(posedge clk_g or negedge rst_ni) begin
    if (!rst_ni) begin
      st_q    <= StFirst;
      stp_q   <= '0;
      cnt_q   <= '0;
      pw_q    <= '0;
      ph_q    <= '0;
      sc_q    <= '0;
      eok_q   <= 1'b0;
      nok_q   <= 1'b0;
      sp_q    <= '0;
      unch_q  <= '0;
      still_q <= 1'b0;
      mode2_q <= 1'b0;
      jst_q   <= JobWait;
      job_q   <= '0;
      pl_q    <= {14{5'd16}};
      ecur_q  <= {4{5'd16}};
      enext_q <= {4{5'd16}};
      slvl_q  <= '0;
      sh1_q   <= '0;
      sh2_q   <= '0;
      slive_q <= '0;
    end else begin
      mode2_q <= mode2_i;
      slvl_q  <= lvl_i;
      sh1_q   <= h1_i;
      sh2_q   <= h2_i;
      slive_q <= live_i;
      // the jobs
      if (restart) begin
        jst_q <= JobWait;
        job_q <= '0;
      end else if (jst_q >= JobWait + 5'd2) begin
        jst_q <= '0;
      end else if (jst_q == JobLast) begin
        jst_q <= '0;
        job_q <= jobn;
      end else begin
        jst_q <= jst_q + 5'd1;
      end
      if (entry_first) begin
        pl_q   <= zero_i;
        ecur_q <= {zero_i[13], zero_i[7], zero_i[6], zero_i[0]};
        eok_q  <= 1'b0;
        nok_q  <= 1'b0;
      end
      if (done_write) begin
        // the two banks written out (Icarus takes no loop variable as the first of two
        // variable indices of a packed array in a process)
        if (job_q >= 3'd2) begin
          pl_q[int'(kof(job_q))]     <= code[0];
          pl_q[7 + int'(kof(job_q))] <= code[1];
        end else if (sec) begin
          enext_q[0][job_q[0]] <= code[0];
          enext_q[1][job_q[0]] <= code[1];
        end else begin
          ecur_q[0][job_q[0]] <= code[0];
          ecur_q[1][job_q[0]] <= code[1];
        end
        if (job_q == 3'd1) begin
          if (sec) nok_q <= 1'b1;
          else     eok_q <= 1'b1;
        end
        if (sec && job_q >= 3'd2) sp_q <= sp_q + 2'd1;
      end
      // the mode
      if (!mode2_i) begin
        st_q    <= StFirst;
        ph_q    <= '0;
        still_q <= 1'b0;
      end else if (to_sec) begin
        st_q  <= StSec;
        pw_q  <= '0;
        ph_q  <= '0;
        sc_q  <= settle4;
        nok_q <= 1'b0;
        unch_q  <= '0;
        still_q <= 1'b0;
      end else begin
        unique case (st_q)
          StFirst: begin
            st_q <= StPrep;
            ph_q <= '0;
          end
          StPrep: begin
            if (done_write && job_q == 3'd5) begin
              st_q  <= StSw;
              stp_q <= '0;
              cnt_q <= '0;
            end
          end
          StSw: begin
            if (cnt_q == settle4 + Lead - 9'd1) begin
              stp_q <= stp_q + 2'd1;
              cnt_q <= '0;
            end else begin
              cnt_q <= cnt_q + 9'd1;
            end
          end
          StSec: begin
            if (boundary) begin
              pw_q   <= '0;
              ph_q   <= ph_q + 2'd1;
              sc_q   <= settle4;
              ecur_q <= enext_q;
              eok_q  <= nok_q;
              nok_q  <= 1'b0;
            end else begin
              pw_q <= pw_q + 6'd1;
              if (sc_q != '0) sc_q <= sc_q - 9'd1;
            end
            if (changed)                 unch_q <= '0;
            else if (unch_q != StillWords) unch_q <= unch_q + 9'd1;
            still_q <= !changed && (unch_q == StillWords) && upd_ok;
          end
          default: st_q <= StFirst;
        endcase
      end
    end
  end

  // ---- the engine: the job's X (one for the four units)
  // E of phase q: L_q - 3 codes = A + (h1 d1' + h2 d2') - 3 codes from TP1 (the sign of the
  // phase's t folded in as a carry), S_a (a + b) - 2 codes, S_b |a - b| - 1 code from TP3
  // X of each of the four phases from TP1's registers, and the job's phase selecting among
  // them after the additions: the phase (from the state, st_q, and ph_q + 1) then stands behind
  // no carry chain (in front of the additions it took u_place's path to ms_q 96 ps past the
  // word clock at the slow library corner, flow_syn on eaf5485).
  logic signed [3:0][17:0] xq;       // L_q - 3 codes, q = 0..3
  for (genvar q = 0; q < 4; q++) begin : g_xq
    // q[1] = 1: + t(q), else - t(q); t(q) = h1 + h2 where q[1] = q[0], else h1 - h2
    localparam bit Pos  = (q / 2) == 1;
    localparam bit Same = (q / 2) == (q % 2);
    if (Pos) begin : g_pos
      assign xq[q] = 18'(tp1_l_q) + 18'(Same ? tp1_t0_q : tp1_t1_q) - 18'sd3072;
    end else begin : g_neg
      assign xq[q] = 18'(tp1_l_q) - 18'(Same ? tp1_t0_q : tp1_t1_q) - 18'sd3072;
    end
  end
  logic signed [17:0] xjob;
  always_comb begin
    if (job_q < 3'd2)   xjob = xq[qjob];
    else if (job_q < 3'd4) xjob = 18'(tp3_s_q) - 18'sd2048;
    else                xjob = 18'(tp3_d_q) - 18'sd1024;
  end

  logic [17:0] ms_q;                 // X, consumed two bits a clock
  logic        yp_q;                 // Booth's bit below them
  always_ff @(posedge clk_g) begin
    if (jst_q == 5'd0) begin
      ms_q <= xjob;
      yp_q <= 1'b0;
    end else begin
      ms_q <= {ms_q[17], ms_q[17], ms_q[17:2]};
      yp_q <= ms_q[1];
    end
  end
  // Booth's digit: {ms[1], ms[0], yp}: 0, +1, +1, +2, -2, -1, -1, 0
  logic bneg, btwo, bzero;
  assign bneg  = ms_q[1] && !(ms_q[0] && yp_q);
  assign btwo  = (ms_q[1] != ms_q[0]) && (ms_q[0] == yp_q);
  assign bzero = (ms_q[1] == ms_q[0]) && (ms_q[0] == yp_q);

  logic [4:0] sbit;                  // the search's bit: 16 at clock 13 .. 1 at clock 17
  assign sbit = 5'd1 << (5'd17 - jst_q);

  for (genvar u = 0; u < 2; u++) begin : g_unit
    // the next job's index, whose trims z_q, l_q take at the job's last clock (or a
    // restart's last wait) so that the load's table lookups start from flops
    logic [2:0] jn;
    logic [3:0] nidx;
    assign jn   = (jst_q == JobLast) ? jobn : job_q;
    assign nidx = 4'(7 * u) + {1'b0, kof(jn)};

    logic signed [11:0] md_q;        // U[z] - U[L]
    logic signed [12:0] w_q;         // 6 U[z] (E) or 2 U[z]
    logic signed [13:0] acc_q;       // the product's high part
    logic        [17:0] lo_q;        // its low bits; then n, then G
    logic               cz_q, an_q;  // n's low carry; the addend's sign
    logic               shi_q, slo_q;// the product beyond +-2^23
    logic        [4:0]  c_q;         // the search's code
    logic        [4:0]  z_q, l_q;    // the job's zero_i and live_i
    logic               je_q, ja_q;  // the job is E, S_a (the unit's own copies of job_q's
                                     // decode: job_q's loads are many)
    logic               hi_q;        // the job's comparator is above the spare

    // Booth step
    logic signed [12:0] mag;
    logic signed [13:0] bsum;
    assign mag  = btwo ? {md_q, 1'b0} : {md_q[11], md_q};
    assign bsum = bzero ? acc_q : acc_q + (bneg ? ~14'(mag) : 14'(mag)) + 14'(bneg);

    // n's addend: the error slicers' (P >>> 15) + gamma, S_a's [k > 4], S_b's 0
    logic signed [9:0]  add;
    logic signed [8:0]  q15;
    assign q15 = {acc_q[5:0], lo_q[17:15]};
    always_comb begin
      if (je_q)      add = 10'(q15) + (hi_q ? (10'd2 + 10'(lo_q[14:1] != '0)) : 10'd0);
      else if (ja_q) add = 10'(hi_q);
      else           add = '0;
    end
    logic [12:0] zlo;
    assign zlo = {1'b0, lo_q[11:0]} + {1'b0, 12'(add)};
    logic [12:0] zhi;
    assign zhi = {acc_q[6:0], lo_q[17:12]} + (an_q ? 13'h1FFF : 13'h0000) + 13'(cz_q);

    // G: n clamped, plus the offset
    logic signed [15:0] n;
    logic signed [13:0] nsat;
    assign n = signed'(lo_q[15:0]);
    always_comb begin
      if (shi_q)                              nsat = 14'sd8191;
      else if (slo_q)                         nsat = -14'sd8192;
      else if (n[15:13] == 3'b000 || n[15:13] == 3'b111) nsat = n[13:0];
      else if (n[15])                         nsat = -14'sd8192;
      else                                    nsat = 14'sd8191;
    end
    logic signed [14:0] g;
    assign g = 15'(nsat) + 15'(w_q);

    // the search: G against the table's value at the candidate c_q | sbit (a case of
    // constants, then one 15-bit comparison)
    function automatic logic signed [12:0] tab(input logic e, input logic [4:0] c);
      tab = e ? signed'(t3_of(c)) : 13'(signed'(t1_of(c)));
    endfunction
    logic [4:0]         cand;
    logic               lt;
    logic signed [12:0] thr;
    assign cand   = c_q | sbit;
    assign thr    = tab(je_q, cand);
    assign lt     = signed'(lo_q[14:0]) < 15'(thr);
    assign code[u] = lt ? cand : c_q;

    always_ff @(posedge clk_g) begin
      if (jst_q == JobLast || jst_q == JobWait + 5'd2) begin
        z_q  <= zero_i[nidx];
        l_q  <= live_i[nidx];
        je_q <= (jn < 3'd2);
        ja_q <= (jn == 3'd2) || (jn == 3'd3);
        hi_q <= jn[0];
      end
      unique case (jst_q)
        5'd0: begin
          md_q  <= 12'(signed'(u_of(z_q))) - 12'(signed'(u_of(l_q)));
          w_q   <= je_q ? signed'(w3_of(z_q)) : 13'(signed'(w1_of(z_q)));
          acc_q <= '0;
        end
        5'd1, 5'd2, 5'd3, 5'd4, 5'd5, 5'd6, 5'd7, 5'd8, 5'd9: begin
          acc_q <= bsum >>> 2;
          lo_q  <= {bsum[1:0], lo_q[17:2]};
        end
        5'd10: begin
          shi_q <= !acc_q[13] && (acc_q[12:5] != 8'h00);
          slo_q <= acc_q[13] && (acc_q[12:5] != 8'hFF);
          lo_q[11:0] <= zlo[11:0];
          cz_q  <= zlo[12];
          an_q  <= add[9];
        end
        5'd11: begin
          // n = Z >>> 10 for S_a, Z >>> 9 otherwise (Z = P + the addend, 25 bits)
          lo_q[15:0] <= ja_q ? {zhi[12], zhi, lo_q[11:10]} : {zhi, lo_q[11:9]};
        end
        5'd12: begin
          lo_q[14:0] <= g;
          c_q   <= '0;
        end
        5'd13, 5'd14, 5'd15, 5'd16, 5'd17: begin
          c_q   <= code[u];
        end
        default: ;
      endcase
    end
  end : g_unit

  // ---- outputs
  // the switch step of comparator k: (3, 5) 0, (2, 6) 1, (1, 7) 2
  function automatic logic [1:0] step_of(input int k);
    if (k == 3 || k == 5)      step_of = 2'd0;
    else if (k == 2 || k == 6) step_of = 2'd1;
    else                       step_of = 2'd2;
  endfunction

  logic first;
  assign first = !mode2_i || st_q == StFirst || st_q == StPrep;
  logic [3:0][4:0] ecur_f;           // ecur_q flat, index 2 x bank + hi (Icarus: one variable
  assign ecur_f = ecur_q;            // index of a packed array in a loop)
  always_comb begin
    for (int b = 0; b < 2; b++) begin
      for (int k = 1; k <= 7; k++) begin
        logic moved;
        moved = (k != 4) && !first
             && (st_q == StSec || step_of(k) < stp_q || (step_of(k) == stp_q && cnt_q >= Lead));
        if (!moved)                trim_o[7 * b + k - 1] = zero_i[7 * b + k - 1];
        else if (k == 1 || k == 7) trim_o[7 * b + k - 1] = ecur_f[2 * b + k / 7];
        else                       trim_o[7 * b + k - 1] = pl_q[7 * b + k - 1];
      end
    end
    for (int k = 1; k <= 7; k++) begin
      if (k == 4 || first || (st_q == StSw && step_of(k) > stp_q)) begin
        view_o[k - 1]    = 16'((k - 4) * 1024);
        view_ok_o[k - 1] = 1'b1;
      end else if (st_q == StSw && step_of(k) == stp_q) begin
        view_o[k - 1]    = 16'((k - 4) * 1024);
        view_ok_o[k - 1] = 1'b0;
      end else begin
        view_o[k - 1]    = tp4_v_q[k - 1];
        view_ok_o[k - 1] = 1'b1;
      end
    end
  end
  // ph_q is 0 outside SECOND (cleared with the mode's fall, at the entry and at SECOND's
  // entry), so that the phase into rafter_lms's match comes from a flop and mode2_i alone
  assign phase_o    = mode2_i ? ph_q : 2'd0;
  assign upd_ok_o   = mode2_i && upd_ok;
  assign switched_o = mode2_i && st_q == StSec;
endmodule
