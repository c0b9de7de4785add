// rafter_pkg: constants shared by the RAFTER logic (rtl/rafter_core and its blocks).
//
// Number formats used across the blocks
//   code     3-bit flash code 0..7 of one bit; the decision variable is code - 3.5.
//   tap      16-bit two's complement, 10 fractional bits, in code units (one code = 1024):
//            h1, h2 and the data level A. Ten fractional bits put the LSB (1/1024 code,
//            about 0.035 mV at the 36 mV ladder step) well below the smallest LMS step a
//            designer would use on a 3-bit code, and six integer bits (+-32 codes) cover
//            every meaningful tap on codes that span only +-3.5.
//   trim     5-bit comparator trim 0..31; 16 nominally no correction, a higher code moves the
//            switching point negative (spice/sa_comp.sp).
// The register map is doc/registers.md; the addresses below are its single source in RTL.
package rafter_pkg;

  // Sequencer states, as STATUS[2:0] shows them.
  typedef enum logic [2:0] {
    StIdle    = 3'd0,  // after reset: waits for CTRL.start
    StCal     = 3'd1,  // comparator offset calibration (cal_o high), then with CTRL.flash2
                       // the live-ladder calibration (cal_o low, idle_o high)
    StAdapt   = 3'd2,  // sign-data LMS of h1, h2 and the level; with CTRL.flash2 also the
                       // switch to the second mode and its sign-sign LMS (MODE.switching,
                       // MODE.second)
    StCheck   = 3'd3,  // PRBS7 lock, then CHECK_LEN error-free words (twice with the switch)
    StTrained = 3'd4,  // trained_o high
    StFail    = 3'd5   // fail_o high; STATUS names the cause
  } seq_state_e;

  // Fail causes, as STATUS[11:8] shows them.
  typedef enum logic [3:0] {
    CauseNone         = 4'd0,
    CauseCalEndLow    = 4'd1,  // at the trim's end: more than half ones at trim 0 (the
                               // comparator's toggling point lies beyond the low end)
    CauseCalEndHigh   = 4'd2,  // at the trim's end: at most half ones at trim 31 (beyond
                               // the high end)
    CauseCalTimeout   = 4'd3,  // a comparator's scan step or search took more than TO_CAL words
    CauseAdaptTimeout = 4'd4,  // LMS not converged within TO_ADAPT words
    CauseAdaptLevel   = 4'd5,  // LMS converged with the level below LEVEL_MIN (no eye)
    CauseLockTimeout  = 4'd6,  // the PRBS checker did not lock within TO_LOCK words
    CausePrbsErrors   = 4'd7,  // errors while counting CHECK_LEN words after lock, or in
                               // TRAINED while the checker is watched
    CauseLockLost     = 4'd8   // the checker lost its lock in CHECK, or in TRAINED while
                               // it is watched
  } cause_e;

  // Register addresses (6-bit word addresses of the 16-bit register block).
  localparam logic [5:0] AddrCtrl      = 6'h00;
  localparam logic [5:0] AddrStatus    = 6'h01;
  localparam logic [5:0] AddrFailMask  = 6'h02;
  localparam logic [5:0] AddrId        = 6'h03;
  localparam logic [5:0] AddrToCal     = 6'h04;
  localparam logic [5:0] AddrToAdapt   = 6'h05;
  localparam logic [5:0] AddrToLock    = 6'h06;
  localparam logic [5:0] AddrCheckLen  = 6'h07;
  localparam logic [5:0] AddrCalSettle = 6'h08;
  localparam logic [5:0] AddrCalVote   = 6'h09;
  localparam logic [5:0] AddrLmsStep   = 6'h0A;
  localparam logic [5:0] AddrLmsLarge  = 6'h0B;
  localparam logic [5:0] AddrLmsSmall  = 6'h0C;
  localparam logic [5:0] AddrLmsConv   = 6'h0D;
  localparam logic [5:0] AddrLevelMin  = 6'h0E;
  localparam logic [5:0] AddrMode      = 6'h0F;
  localparam logic [5:0] AddrH1        = 6'h10;
  localparam logic [5:0] AddrH2        = 6'h11;
  localparam logic [5:0] AddrLevel     = 6'h12;
  // 0x13..0x17 LIVE_0..4 (read/write): the live-ladder trims, three 5-bit fields a register
  localparam logic [5:0] AddrLive      = 6'h13;
  localparam logic [5:0] AddrTrainLo   = 6'h18;
  localparam logic [5:0] AddrTrainHi   = 6'h19;
  localparam logic [5:0] AddrErrors    = 6'h1A;
  localparam logic [5:0] AddrBitsLo    = 6'h1B;
  localparam logic [5:0] AddrBitsHi    = 6'h1C;
  // 0x20..0x2D TRIM_OVR_0..13 (read/write), 0x30..0x3D TRIM_0..13 (calibration results).
  localparam logic [5:0] AddrTrimOvr   = 6'h20;
  localparam logic [5:0] AddrTrim      = 6'h30;

  // ID register: a fixed pattern for a bus check ("7AF" for RAFTER, version 1).
  localparam logic [15:0] IdValue = 16'h7AF1;

  // Reset values of the parameter registers; doc/registers.md gives the reasons in full.
  localparam logic [15:0] ToCalReset     = 16'd512;    // 2.5x the 200 words of a search
  localparam logic [15:0] ToAdaptReset   = 16'd40000;  // the 3072-word schedule + ~140 blocks
  localparam logic [15:0] ToLockReset    = 16'd256;    // lock needs 2 clean words
  localparam logic [15:0] CheckLenReset  = 16'd2048;   // 32768 error-free bits
  localparam logic [7:0]  CalSettleReset = 8'd8;       // 2x the ~4 words from trim_o to codes
  localparam logic [7:0]  CalVoteReset   = 8'd16;      // 128 decisions a bank per trial
  localparam logic [3:0]  LmsShiftLargeReset = 4'd5;   // mu = 1/32 code a sample, 2 a word: 16 words
  localparam logic [3:0]  LmsShiftSmallReset = 4'd10;  // mu = 1/1024: 512 words
  localparam logic [3:0]  LmsShiftBgReset    = 4'd12;  // mu = 1/4096 in TRAINED (CTRL.bg_lms): 2048 words
  localparam logic [3:0]  LmsShift2Reset     = 4'd10;  // the second mode's sign-sign LMS in ADAPT:
                                                       // mu = 2^-10 code a word's sum
  localparam logic [15:0] LmsLargeReset  = 16'd1024;   // words at the large step
  localparam logic [15:0] LmsSmallReset  = 16'd2048;   // least words at the small step
  localparam logic [15:0] LmsConvReset   = 16'd64;     // 1/16 code per 256-word block
  localparam logic [15:0] LevelMinReset  = 16'd512;    // 0.5 code
  localparam logic [15:0] LevelReset     = 16'd2048;   // 2.0 codes: mid-range start
  localparam logic [4:0]  TrimMid        = 5'd16;      // nominally no correction

endpackage
