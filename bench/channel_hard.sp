* RAFTER channels harder than the bench's (bench IP, not product IP): short lines with a
* reflection, for the model's eye width against the transistors'.
*
* .subckt channel_stub tp tn rp rn vss     the blocks bench's harder channel (see below why)
* .subckt channel_step tp tn rp rn vss     an impedance step, kept for bench/reach_frontend.py
*   tp tn : transmit side (transmitter pads), single-ended lines to vss
*   rp rn : receive side, pad side of the 100 nF board (AC-coupling) capacitors
*   vss   : reference (ground) of both lines
* Include bench/channel.sp first: both use its channel_sec (one RLGC section of the bench line,
* about 0.8 dB at 6 GHz). Each side is one line, the two sides identical and uncoupled (as in
* bench/channel.sp), so SDD21 is the single-ended S21 of one line in a 50 ohm system.
*
* Why: the bench channel (20 sections, 16 dB at 6 GHz) takes most of the high-frequency
* content away, and there the model's eye agrees with the transistors'. A receiver also meets
* short traces with a via stub or a connector: little loss, sharp edges, and echoes a fraction
* of a UI after each edge. These two are such channels of the project's own making, each of
* the same parts as the bench line (its lossless T line for the bulk delay, 2 of its sections,
* its 100 nF board capacitor), with one discontinuity added:
*
*   channel_stub: T line (50 ohm, 500 ps) -- 2 x channel_sec -- tee with an open 50 ohm stub
*                 of 25 ps -- 100 nF -- rp
*     At the tee the line sees 25 ohm (the stub in parallel with the load): a third of each
*     edge is reflected back, and the stub's open end returns it 50 ps (0.6 UI) later, so each
*     edge is followed by a train of echoes; the stub's quarter-wave notch is at 10 GHz, so
*     6 GHz is already well down its slope. A via stub or an unterminated test point.
*   channel_step: T line (50 ohm, 500 ps) -- 40 ohm line of 100 ps -- 2 x channel_sec --
*                 100 nF -- rp
*     A 50 ohm to 40 ohm section and back (reflection -0.11 at each end; the echo 200 ps,
*     2.4 UI, after each edge, and those of the receiver's own mismatch bounced off the step).
*
* SDD21 (ngspice AC, 50 ohm source and load per side; bench/reach_frontend.py sdd21_db, which
* the blocks bench runs and prints as channel_hard_sdd21_6g_db: -3.62 dB in the CI run of
* 15aedce). Measured at ca69b80 with bench/reach_frontend.py sdd21_db: stub -0.49 dB at 1 GHz,
* -1.57 at 3.5, -3.62 at 6; step -0.54, -1.24, -1.64; 2 sections of the bench line alone -0.46,
* -1.09, -1.63 (stubs of 10, 15, 20 and 30 ps gave -1.90, -2.21, -2.73 and -5.28 dB at 6 GHz).
*
* The blocks bench's harder channel is channel_stub: of the two it has the larger loss at 6 GHz
* (-3.62 against -1.64 dB) and the strongest echo (a third of each edge, against a ninth), and
* the transistor front end's eye through it stays wide open (224.6 / 171.7 / 180.6 mV and
* 59.5 / 46.0 / 74.5 ps at the tracking hold node at tt / ss / ff: eye_hard_mv and
* eye_hard_width_ps in the CI run of 15aedce, bench/reach_frontend.py static_run), so its
* loss is low enough to leave the eye open at every corner (the blocks bench prints
* eye_hard_mv at each). The choice was made on the loss and the echo; both channels' eyes
* were seen before it was written down (doc/reach.md has both: the model's width error at the
* step is the larger, -4 to -8 ps against 0 to -3). A 30 ps stub would take 6 GHz to -5.3 dB;
* 25 ps keeps 6 GHz above the notch's steep part.
*
* Every T line has rel=10 (bench/channel.sp's rule for its bulk delay): with the default, a
* 25 ps stub stopped the transient with "Timestep too small" at 242 ps (a design-time run at
* tt, recorded with ca69b80). The channels are the same at every corner (no rscale, cscale, lscale or cw:
* they are not on chip).

.subckt channel_stub_line a b vss
T1 a vss x0 vss z0=50 td=500p rel=10
X1 x0 x1 vss channel_sec
X2 x1 x2 vss channel_sec
* the open stub at the tee (its far end st is left open: an open line)
Tst x2 vss st vss z0=50 td=25p rel=10
Cac x2 b 100n
.ends channel_stub_line

.subckt channel_stub tp tn rp rn vss
Xp tp rp vss channel_stub_line
Xn tn rn vss channel_stub_line
.ends channel_stub

.subckt channel_step_line a b vss
T1 a vss x0 vss z0=50 td=500p rel=10
* the 40 ohm section
Tz x0 vss x1 vss z0=40 td=100p rel=10
X1 x1 x2 vss channel_sec
X2 x2 x3 vss channel_sec
Cac x3 b 100n
.ends channel_step_line

.subckt channel_step tp tn rp rn vss
Xp tp rp vss channel_step_line
Xn tn rn vss channel_step_line
.ends channel_step
