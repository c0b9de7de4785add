# RAFTER logic: register map

The register block of `rtl/rafter_core` (`rtl/rafter_regs.sv`; addresses in `rtl/rafter_pkg.sv`).
Sixteen-bit registers at six-bit word addresses, synchronous to the 750 MHz word clock that
`rafter_core` divides from `clk_i` and puts out on `clk_w_o` (the receiver's parallel clock;
a host on another clock puts its own synchroniser in front):

- Write: `reg_we_i` high at a rising edge of the word clock writes `reg_wdata_i` to
  `reg_addr_i`.
- Read: `reg_rdata_o` is registered. It shows the register that `reg_addr_i` named at the
  previous edge, one word clock of read latency. Unmapped addresses read 0, and writing a
  read-only register changes nothing.
- Reset (`rst_ni` low) puts every register at the value in the tables below. After `rst_ni`
  rises the bus may be used from the fourth rising edge of `clk_w_o`: the divider starts two
  `clk_i` edges after the release, and the word-clock reset is released by two `clk_w_o`
  flops behind one falling-edge `clk_i` flop.
- The 32-bit counters TRAIN and BITS are read LO first, then HI. The first clock at a LO
  address takes a snapshot of the whole counter; LO and then HI read that snapshot, however
  long the host holds either address, so the two halves are one value. HI read without a LO
  read before it returns the last snapshot.

Number formats:

- **tap**: 16-bit two's complement with 10 fractional bits, in code units. One code is 1024,
  so 0x0800 is 2.0 codes. The decision variable is code − 3.5 with codes 0..7.
- **words**: counts of 750 MHz word clocks. One word is 16 bits.
- **trim**: 5-bit comparator trim 0..31. Code 16 is nominally no correction, and a higher
  code moves the switching point negative (`spice/sa_comp.sp`).

## Map

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x0000 | [0] start (write 1: pulse, reads 0) · [1] skip_cal · [2] skip_adapt · [3] freeze · [4] trim_ovr · [5] clear (write 1: pulse, reads 0) · [6] chk_hold · [7] bg_lms · [8] watch_off · [9] chk_off · [10] flash2 · [11] force2 |
| 0x01 | STATUS | ro | 0xF000 | [2:0] state · [3] trained · [4] fail · [5] prbs_lock · [6] lock_lost · [7] lms_small · [11:8] cause · [15:12] fail_index |
| 0x02 | FAIL_MASK | ro | 0x0000 | [13:0] every trim index that failed in the failing calibration step |
| 0x03 | ID | ro | 0x7AF1 | fixed pattern for a bus check |
| 0x04 | TO_CAL | rw | 512 | calibration time-out of each comparator, words |
| 0x05 | TO_ADAPT | rw | 40000 | adaptation time-out, words from ADAPT entry |
| 0x06 | TO_LOCK | rw | 256 | PRBS lock time-out, words from CHECK entry |
| 0x07 | CHECK_LEN | rw | 2048 | error-free words after lock before TRAINED |
| 0x08 | CAL_SETTLE | rw | 8 | [7:0] words after a trim change before a vote |
| 0x09 | CAL_VOTE | rw | 16 | [7:0] words of a vote (8 decisions of the comparator a word); 0 acts as 1 |
| 0x0A | LMS_STEP | rw | 0xACA5 | [3:0] large shift · [7:4] small shift · [11:8] background shift (TRAINED, CTRL.bg_lms) · [15:12] second shift (the second mode's ADAPT2); step mu = 2^−shift codes a sample (the second mode: a word's sum S); in the first mode's rule a shift below 5 acts as 5, the second mode's has no least shift |
| 0x0B | LMS_LARGE | rw | 1024 | words at the large step |
| 0x0C | LMS_SMALL | rw | 2048 | least words at the small step |
| 0x0D | LMS_CONV | rw | 64 | convergence bound, tap units (1/1024 code) per 256-word block, compared in units of 1/64 code (its low 4 bits are not used) |
| 0x0E | LEVEL_MIN | rw | 512 | least level after adaptation, tap format (0.5 code) |
| 0x0F | MODE | ro | 0x0000 | [0] second · [1] live · [2] switching · [3] refused · [4] live_fail · [6:5] phase |
| 0x10 | H1 | rw | 0x0000 | DFE tap h1, tap format |
| 0x11 | H2 | rw | 0x0000 | DFE tap h2, tap format |
| 0x12 | LEVEL | rw | 0x0800 | data level A, tap format (2.0 codes) |
| 0x13..0x16 | LIVE_0..3 | rw | 0x4210 | [4:0] live_a · [9:5] live_b · [14:10] live_c: the live-ladder trims of comparator index 3j, 3j + 1, 3j + 2 (LIVE_j), each reset 16 |
| 0x17 | LIVE_4 | rw | 0x0210 | [4:0] live_a · [9:5] live_b: the live-ladder trims of comparator index 12 and 13, each reset 16 |
| 0x18 | TRAIN_LO | ro | 0 | train_clocks [15:0] (takes the snapshot that TRAIN_HI reads) |
| 0x19 | TRAIN_HI | ro | 0 | train_clocks [31:16] of the snapshot |
| 0x1A | ERRORS | ro | 0 | PRBS errors after lock, saturating at 0xFFFF |
| 0x1B | BITS_LO | ro | 0 | bits checked after lock [15:0] (takes the snapshot that BITS_HI reads) |
| 0x1C | BITS_HI | ro | 0 | bits checked after lock [31:16] of the snapshot; the count saturates at 2^32 − 1 |
| 0x20..0x2D | TRIM_OVR_0..13 | rw | 16 | [4:0] trim override of comparator index 0..13 |
| 0x30..0x3D | TRIM_0..13 | ro | 16 | [4:0] calibration result of comparator index 0..13 |

Trim index 0..6 is bank a, comparators 1..7. Index 7..13 is bank b, comparators 1..7
(blocks.md, `trim_o`).

## Fields

### CTRL

- **start**: begins the training sequence from its first state. It works from any state and
  restarts a sequence that is running. Training starts from the current H1, H2 and LEVEL
  values; nothing is reset to a default.
- **skip_cal**: calibration is skipped. With **trim_ovr** it is skipped too, because
  overridden trims make a search pointless.
- **skip_adapt**: adaptation is skipped.
- **freeze**: the LMS never updates. Taps that software writes stay exactly as written.
- **trim_ovr**: `trim_o` comes from TRIM_OVR_i in every state, from the word clock edge of
  the write on, also when it is written while CAL runs (the search goes on, on codes that
  the override trims make). Without it, `trim_o` is the search pattern during calibration
  (either pass) and otherwise TRIM_i in the first mode, the placed trims in the second.
- **clear**: zeroes ERRORS, BITS and lock_lost. It does not touch the checker's lock.
- **chk_hold**: ERRORS and BITS stop counting. The lock keeps tracking, and a lock lost
  while held still sets lock_lost. The replay bench uses it to end the count at the last
  word of its codes.
- **bg_lms**: in TRAINED the LMS runs on at the background shift (LMS_STEP[11:8]), so that
  the taps follow a slow drift of the channel or the supply. Off, the taps stay as trained.
  A write of H1, H2 or LEVEL cancels every LMS update in flight (the LMS's pipeline holds
  up to five word clocks of them, computed from the taps before the write): the written
  value stands, and the LMS, where it runs, restarts from the written taps six word clocks
  later (rtl/rafter_lms.sv). Updates already in flight when bg_lms is cleared without a
  tap write still land within five word clocks: their samples were taken while it was on.
  When the LMS starts (bg_lms set in TRAINED, or the end of ADAPT's flush), its first update
  is from the third word on: its clock is gated off while it is still, and its code delay
  line refills first.
- **watch_off**: in TRAINED the checker is not watched (the link partner sends traffic, not
  PRBS7). Off (the reset value), TRAINED fails as lock_lost when the checker loses its lock
  and as prbs_errors when it counts an error. The checker still runs: STATUS.prbs_lock,
  lock_lost, ERRORS and BITS go on showing what it finds.
- **chk_off**: with watch_off, in TRAINED the PRBS checker's clock is off (a receiver in
  traffic, which checks no PRBS, saves the checker's power: the flow bench's
  logic_power_trained_checker_mw). It acts only in TRAINED and only with watch_off set: in
  every other state, and whenever the checker is watched, the checker runs whatever chk_off
  says, so that it can never stand still while training or a watched link relies on it. While
  it is off, prbs_lock, lock_lost, ERRORS and BITS hold their values; a write of clear still
  zeroes them (it runs the clock for that word clock). When it runs again (chk_off or
  watch_off cleared, or a new start), its first word takes its history from the received bits
  and counts nothing, so a checker that was locked is in step again with a partner that
  sends PRBS7 and counts no error that the link did not make; a partner that sends something
  else makes it lose the lock, as at any other time. The reset value (0) keeps the checker
  running, as before the field existed.
- **flash2**: the training goes on into the flash's second mode (`model/flash2.py`; the
  sequence below): the live-ladder calibration after the offset calibration, then, after the
  first mode's CHECK, the switch, the second mode's adaptation and a second CHECK. Without it
  (the reset value) the training is the first mode's alone, as before the field existed. Read
  at the offset calibration's end and at the first CHECK's end: write it before the start.
- **force2**: the second mode at once, in every state, from the word clock of the write on:
  the comparators' trims placed for the current taps (from TRIM_i and LIVE_i) and the DFE
  deciding on their thresholds (the views), with no switch sequence and no guarantee of a
  decision without a gap while the trims move. A bring-up and replay control (the replay
  bench writes the taps, then sets it with freeze). With it the sequence takes no switch and
  sets no refused. Cleared, every comparator goes back to the first mode at once.

A write sets every field at once. Keep the others with a read-modify-write.

### STATUS

- **state**: 0 IDLE, 1 CAL, 2 ADAPT, 3 CHECK, 4 TRAINED, 5 FAIL.
- **trained**, **fail**: the same as the `trained_o` and `fail_o` ports.
- **prbs_lock**: the PRBS7 checker is locked.
- **lock_lost**: the lock has dropped since the last clear.
- **lms_small**: the adaptation is at the small step.
- **cause**: why the sequence failed.

  | cause | meaning |
  |---|---|
  | 0 | none |
  | 1 | cal_end_low: at the trim's end; a comparator decided 1 on more than half the samples of its vote at trim 0 (its toggling point lies beyond the low end of the trim) |
  | 2 | cal_end_high: at the trim's end; a comparator decided 1 on at most half the samples at trim 31 (beyond the high end) |
  | 3 | cal_timeout: a comparator's scan step or search took more than TO_CAL words |
  | 4 | adapt_timeout: no convergence within TO_ADAPT words |
  | 5 | adapt_level: converged with LEVEL below LEVEL_MIN |
  | 6 | lock_timeout: the checker did not lock within TO_LOCK words |
  | 7 | prbs_errors: errors in the CHECK_LEN words after lock, or an error in TRAINED (unless watch_off) |
  | 8 | lock_lost: the checker lost its lock in CHECK after locking, or in TRAINED (unless watch_off) |

- **fail_index**: the failing comparator's trim index. It is 15 when no comparator failed or
  the cause is not a calibration one. When both banks fail in the same step, bank a's index
  is shown, and FAIL_MASK has both.

### MODE

The flash's second mode (`model/flash2.py`, `rtl/rafter_place.sv`). Read only; a start clears
refused and live_fail, and takes the comparators back to the first mode unless force2 is set.

- **second**: the second mode is in use: the switch is over (from ADAPT2 on) or force2 is set.
  The trims are then the placed ones and the DFE decides on the placed thresholds.
- **live**: the live-ladder calibration is running (state CAL, cal_o low, idle_o high).
- **switching**: the switch is running (state ADAPT, the LMS off).
- **refused**: the training ended in TRAINED in the first mode although flash2 was set: the
  live-ladder calibration reached a trim's end (live_fail), trim_ovr is set (the override's
  trims are not placed), or the first mode's taps do not allow the switch
  (`flash2.switch_allowed`: |h1| + |h2| < 2 codes and LEVEL > 2 (|h1| + |h2|)).
- **live_fail**: the live-ladder calibration stopped at a comparator whose live point lies
  beyond its trim's reach (a cal_end_low or cal_end_high of that pass, comparator 4 excepted:
  its live point is its offset point, and it is not placed). No failure of the training: it
  goes on in the first mode, and the second mode is refused.
- **phase**: the error slicers' pattern phase p (`flash2.targets`: comparators 1 and 7 at
  ∓L_p, L_p = A + h1 d1' + h2 d2' with (d1', d2') = (p[1], p[0]) as ±1), each phase
  `flash2.PHASE_WORDS` words.

### LIVE_0..4

The live-ladder calibration's trims L_k, one 5-bit field a comparator: LIVE_j [4:0] is trim
index 3j, [9:5] index 3j + 1, [14:10] index 3j + 2 (LIVE_4: indices 12 and 13 only, its bits
[15:10] read 0). Each is the trim at which the comparator toggles with the partner idle and its
ladder live, found by the offset calibration's scan and search (as TRIM_i, with the ladder
on). The live pass writes each comparator's two fields (both banks) at the end of its search;
a host write sets a whole register, and wins over the pass in the same word clock (tests and
replays). rafter_place reads them with TRIM_i to place the second mode's thresholds
(`flash2.place`). The spare comparator 4 (indices 3 and 10) has a live trim too, kept and
unused.

### The sequence (`rtl/rafter_seq.sv`)

```
IDLE --start--> CAL --> ADAPT --> CHECK --> TRAINED
                 \________\_________\_____> FAIL (cause, fail_index)
```

- **CAL** (cal_o high, idle_o high: the ladders off and the link partner idle): the scan and
  search of `rtl/rafter_cal.sv`.
  - Scan, comparators 7 down to 1 at trim 0: more than half ones fails as cal_end_low with
    that comparator's index.
  - Search, 1 up to 7: a vote at trim 31 (at most half ones fails as cal_end_high), a SAR over
    the five bits that ends with a bracket of the toggling point (the vote at code c at most
    half, at c + 1 more than half), then votes at c and c + 1 again; the one nearer half is
    the trim.
  - A neighbour whose vote at its forcing trim was not unanimous (a comparator near an end of
    its own trim) is put on its other, strong side while the comparator beside it is read,
    and the code is read one step away, so that it never leaves that comparator mis-trimmed.
  - Each step votes over CAL_VOTE words after CAL_SETTLE words.
  - Each trial is CAL_SETTLE words, then CAL_VOTE words, then one word to decide. With the
    reset values, nine trials of 25 words per comparator make 1575 words.
- **ADAPT**: sign-data LMS of h1, h2 and the level on the multi-bit error
  e = code − 3.5 − A d[n] − h1 d[n−1] − h2 d[n−2] of two codes of each word (positions 14 and
  15, one of each bank); its fixed point is the least-squares fit.
  - First CAL_SETTLE + 5 words with the LMS off: the calibration's codes leave the pipeline.
  - LMS_LARGE words at the large step, then the small step in blocks of 256 words.
  - It ends at the first block end, at least LMS_SMALL words into the small step, at which
    each of H1, H2 and LEVEL moved by at most LMS_CONV over the block.
  - Then LEVEL ≥ LEVEL_MIN, or FAIL.
- **CHECK**: the checker counters are cleared on entry. After lock, CHECK_LEN words with no
  error lead to TRAINED. A lock lost after locking fails as lock_lost.
- **TRAINED**: unless CTRL.watch_off, the checker is watched (lock_lost, prbs_errors). With
  CTRL.bg_lms the LMS runs on at the background step.

With CTRL.flash2 the sequence goes on into the flash's second mode (`model/flash2.py`), in the
same states:

```
IDLE -> CAL (offset pass, then the live-ladder pass) -> ADAPT -> CHECK
     -> ADAPT (SWITCH, then ADAPT2) -> CHECK (the second) -> TRAINED (MODE.second)
CHECK -> TRAINED (first mode, MODE.refused) when the switch is refused
```

- **CAL, the live-ladder pass** (MODE.live; cal_o low, idle_o high: the ladders live, the link
  partner idle): after the offset pass, the same scan and search on every comparator with its
  ladder live, so that comparator k toggles where its trim shifts its threshold by 4 − k codes
  to 0; the results go to LIVE_i (TRIM_i keep the offset pass's). As long as the offset pass
  (1575 words at the reset values). An end of range on a comparator other than 4 is no
  failure of the training: MODE.live_fail, and the sequence goes on to ADAPT; the second mode
  is then refused. A time-out of a comparator (TO_CAL) fails as cal_timeout, as in the offset
  pass. With skip_cal (or trim_ovr) neither pass runs, and the second mode places from TRIM_i
  and LIVE_i as they stand.
- **ADAPT** and **CHECK** of the first mode, as above.
- Then the switch, when flash2 is set, force2, trim_ovr and live_fail are not, and
  `flash2.switch_allowed(LEVEL, H1, H2)`; else TRAINED in the first mode with MODE.refused.
- **SWITCH** (state ADAPT, MODE.switching; the LMS off, the taps still): the comparators move
  in the three steps of `flash2.SWITCH_ORDER` (3 and 5, then 2 and 6, then 1 and 7, both banks
  together). Each step: the moving comparators leave the DFE's choice, their trims change two
  word clocks later, and their thresholds join the choice again CAL_SETTLE + 4 word clocks
  after that. Every word is decided all the while.
- **ADAPT2** (state ADAPT, MODE.second): the sign-sign LMS on the error slicers (comparators
  1 and 7) at LMS_STEP[15:12] for LMS_SMALL words, in pattern phases of
  `flash2.PHASE_WORDS` words whose first CAL_SETTLE + 4 take no update (the error slicers'
  trims on their way); the placement follows the taps. Skipped with skip_adapt.
- **CHECK**, the second: CHECK_LEN words with no error, then TRAINED.
- The checker is not cleared from the first CHECK on: a counted error in SWITCH, ADAPT2 or the
  second CHECK fails at once as prbs_errors, a lost lock as lock_lost. So every training
  into the second mode checks that the switch leaves no gap in the decisions.
- Time-outs: TO_ADAPT counts again from SWITCH's entry and covers SWITCH and ADAPT2 together
  (adapt_timeout); the second CHECK, locked since the first, has none (CHECK_LEN words
  exactly; a lost lock fails at once); the live pass has TO_CAL's.
- **TRAINED** in the second mode: with CTRL.bg_lms the sign-sign LMS runs on at the background
  shift (LMS_STEP[11:8]) and the placement follows the taps.
- A start takes every comparator back to the first mode (unless force2) and begins again.

train_clocks (TRAIN_HI:TRAIN_LO) counts words from reset release until TRAINED (with flash2:
the second mode's TRAINED, so the live pass, the switch, ADAPT2 and the second CHECK are in
it). It pauses in FAIL and goes on after a new start, and saturates at 32 bits. Read TRAIN_LO
first (the snapshot above).

### PRBS7 checker (`rtl/rafter_prbs_chk.sv`)

The checker uses x^7 + x^6 + 1 over the 16 decisions of each word.

- **Search**: each bit is predicted from the received bits 6 and 7 before it
  (self-synchronising). Two clean words in a row lock the checker. A clean word has no
  mispredicted bit and at least one 1.
- **Lock**: the reference runs on its own, so a wrong bit counts once. A word with more than
  4 wrong bits drops the lock and sets lock_lost.
- ERRORS and BITS count locked words only.
- Its clock is off in TRAINED with CTRL.watch_off and CTRL.chk_off both set (see chk_off).

## Reasons for the reset values

- **TO_CAL 512**: a comparator takes 25 words in the scan and 8 × 25 = 200 in its search at
  the reset CAL_SETTLE and CAL_VOTE. That leaves room for 2.5 times the vote.
- **TO_ADAPT 40000**: the schedule takes 13 + 1024 + 2048 words plus at most a block when
  the taps are converged. This allows about 140 more blocks before giving up.
- **TO_LOCK 256**: a lock needs two clean words once the decisions are right.
- **CHECK_LEN 2048**: 32768 error-free bits before TRAINED.
- **CAL_SETTLE 8**: from a trim change to the codes that show it takes about 3 words:
  - trim_o changes at the word clock edge at which the search's flops change (it is a mux of
    flops, `rtl/rafter_core.sv`; it had a flop of its own, one word more, before 9893505);
  - the lane or model, one ckw period;
  - the 8:16's in_q and pair_q registers (falling edges of ckw) and its word register.
  Eight is more than twice that.
- **CAL_VOTE 16**: 128 decisions a bank per trial. One binomial sigma at one half is 4.4 %.
- **LMS_STEP**: the sign-data LMS takes two samples a word, so it moves a tap by 2 mu times
  their mean gradient a word and its time constant is 1 / (2 mu) words: 16 words at the large
  shift 5 (1/32 code a sample), 512 at the small shift 10 (1/1024), 2048 at the background
  shift 12. Below 5 the loop gain would pass 1/16 a word against the loop's six words of
  latency, and the range of one update grows: a smaller shift acts as 5. Figures from the
  taps' traces (every 64 words) of `tb/logic_bench.py checks --ami-dir tests/cases/model` at
  5814f00, on the committed fitted models of tt, ss and ff:
  - Large shift 5: from 128 words into the LMS to the end of the large step, every tap stayed
    within 0.15 (ss) to 0.20 (tt, ff) code of its trained value.
  - Small shift 10: over any 256 words from 512 words into the small step, the taps moved by
    at most 0.017 to 0.021 code.
- **LMS_STEP[15:12] 10**: the second mode's sign-sign rule moves a tap by mu for each
  matched sample's sign (`flash2.lms2_update`: mu = 2^−shift code times the word's sum S); at
  shift 10 a sample moves it by 1/1024 code, about 0.035 mV at the 36 mV ladder step, far
  below the trim DAC's resolution of 5 to 7 mV that the placement can carry out.
- **LMS_LARGE 1024, LMS_SMALL 2048**: 64 time constants of the large step, then 4 of the
  small one. LMS_SMALL is also ADAPT2's length in the second mode.
- **LMS_CONV 64** (1/16 code a block): above the 0.021 code a block at most of a converged
  small-step LMS in those runs. An LMS that is still converging at the small step moves by
  up to 1 − e^−0.5 of its distance from the fixed point a block.
- **LEVEL_MIN 512** (0.5 code): below half a code the data levels sit within one code step of
  the threshold, and the 3-bit code has no room for a DFE.
- **LEVEL 0x0800** (2.0 codes): a middle guess for the data level on codes that span ±3.5.
- **TRIM 16**: nominally no correction.
- **LIVE 16**: nominally no correction, as TRIM's (a live pass or a host write sets them
  before they are used).
- **MODE 0**: the first mode, nothing refused or failed.
