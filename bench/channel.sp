* RAFTER bench channel (bench IP, not product IP)
*
* .subckt channel tp tn rp rn vss
*   tp tn : transmit side (transmitter pads), single-ended 50 ohm lines to vss
*   rp rn : receive side, pad side of the 100 nF board (AC-coupling) capacitors
*   vss   : reference (ground) of both lines
*
* Topology, per side (the two sides are identical and uncoupled, so SDD21 equals
* the single-ended S21 of one line in a 50 ohm system):
*
*   tp -- T line (lossless, z0=50, td=500p) -- 20 x channel_sec -- 100 nF -- rp
*
* The T line carries the bulk delay; the ladder carries the loss. The bulk
* delay is shortened from a real cable of this loss (several ns) to keep the
* ~40 ns transistor lane cheap; delay does not change the eye.
*
* Target: 16.0 dB insertion loss at 6 GHz, split about half conductor (skin)
* loss and half dielectric loss, i.e. alpha(f) ~ 8 dB*sqrt(f/6G) + 8 dB*(f/6G).
*
* channel_sec is an L-section of an RLGC line, tau = sqrt(L/C) = 7 ps per
* section (140 ps in all, section cut-off 1/(pi*tau) = 45 GHz, so the
* ladder is smooth to 20 GHz and usable to 30 GHz):
*   series arm: Lx + Rdc + five parallel R-L cells in series (skin effect)
*   shunt arm : Cx + five series R-C branches (dielectric loss)
* Values are per section (20 sections). Their generator is bench/channel_fit.py
* (numpy/scipy: `python bench/channel_fit.py` prints channel_sec, `--check`
* compares this file's values with it and tests the bounds below): least
* squares on 301 log-spaced points from 100 MHz to 30 GHz; for the skin cells
* then a minimax refinement with Re Zs(6G) = Rs6 held, because their least-
* squares fit misses +-2 % at the band edges (2.55 % for R and X). Every
* value of channel_sec below is what the script prints (3 significant digits).
*  - skin cells: cell k is Rk || Lk with corner fk = Rk/(2 pi Lk); the sum
*    approximates Zs(f) = Rs6*sqrt(f/6G)*(1+j) (R and internal reactance both
*    ~sqrt(f), as in a real conductor) within +-2 % from 100 MHz to 30 GHz
*    (1.4 % worst, R and X each, as printed by channel_fit.py --check),
*    Rs6 = 4.49 ohm per section (89.8 ohm for the line, alpha_c = R/(2*Z0)
*    = 0.90 Np = 7.8 dB at 6 GHz). Corners are spread 26 MHz .. 93 GHz.
*    At DC every L shorts its cell, so the DC resistance is Rdc alone.
*  - dielectric branches: branch k is Rk + Ck in series with corner
*    fk = 1/(2 pi Rk Ck); the sum gives G(f) proportional to f within +-1 %
*    from 100 MHz to 30 GHz (0.76 % worst; 0.41 % from 300 MHz to 20 GHz;
*    channel_fit.py --check) (constant loss tangent, causal: the branch
*    capacitance makes the permittivity fall slowly with frequency, as the
*    Kramers-Kronig relations require); G(6 GHz) = 1.80 mS per section
*    (36.1 mS for the line, alpha_d = G*Z0/2 = 0.90 Np = 7.8 dB at 6 GHz).
*    Corners are spread 80 MHz .. 37 GHz.
*  - Lx and Cx are the remaining (frequency-independent) inductance and
*    capacitance, chosen so that sqrt(Zseries/Yshunt) = 50 ohm at 6 GHz
*    with the skin cells' internal inductance and the dielectric branches'
*    capacitance included: Lx = 50*7p - Lint(6G), Cx = 7p/50 - Cdiel(6G).
*    Below 1 GHz the internal inductance of the skin cells raises the
*    line impedance (|Zc| about 55 ohm at 1 GHz, 76 ohm at 100 MHz, where the
*    140 ps ladder is electrically short): the return loss stays >= 16 dB.
*  - Rs6 and G(6 GHz) are the script's inputs, set so that the two losses are
*    about equal and ngspice AC gives 16.0 dB at 6 GHz; the ~0.4 dB beyond
*    7.8 + 7.8 dB is the DC resistance, the residual mismatch and the lumped
*    approximation.
* Measured (bench/channel_check.py, ngspice 45; the blocks bench's channel_*
* lines in the CI run of 15aedce): SDD21 -4.48 dB at 1 GHz, -9.66 at 3, -15.98
* at 6, -27.85 at 12, -44.08 at 20 GHz, monotonic; SDD11/SDD22 <= -16.37 dB to
* 12 GHz; DC resistance 2.0 ohm per line.
* The bench channel is the same at every corner: it does not use rscale,
* cscale or lscale (those spread the receiver's passives only), and it takes
* no cw (it is not on chip).
* Checked by bench/channel_check.py (ngspice AC and transient).

.subckt channel_sec a b vss
* series arm: external inductance and DC resistance (2 ohm per line / 20)
Lx  a  s1 231p
Rdc s1 s2 0.1
* skin-effect cells, R || L, corners 26 MHz, 294 MHz, 1.82 GHz, 9.97 GHz, 93 GHz
Rk1 s2 s3 0.528
Lk1 s2 s3 3.19n
Rk2 s3 s4 0.845
Lk2 s3 s4 457p
Rk3 s4 s5 1.97
Lk3 s4 s5 172p
Rk4 s5 s6 4.48
Lk4 s5 s6 71.5p
Rk5 s6 b  29.9
Lk5 s6 b  51.0p
* shunt arm: lossless capacitance and dielectric R-C branches,
* corners 80.6 MHz, 426 MHz, 1.73 GHz, 7.03 GHz, 37.2 GHz
Cx  b  vss 42.6f
Rd1 b  d1  28.0k
Cd1 d1 vss 70.5f
Rd2 b  d2  8.57k
Cd2 d2 vss 43.6f
Rd3 b  d3  2.17k
Cd3 d3 vss 42.3f
Rd4 b  d4  519
Cd4 d4 vss 43.6f
Rd5 b  d5  60.7
Cd5 d5 vss 70.5f
.ends channel_sec

.subckt channel_line a b vss
* bulk delay: ideal lossless line; rel=10 relaxes its breakpoint control
T1 a vss x0 vss z0=50 td=500p rel=10
X1  x0  x1  vss channel_sec
X2  x1  x2  vss channel_sec
X3  x2  x3  vss channel_sec
X4  x3  x4  vss channel_sec
X5  x4  x5  vss channel_sec
X6  x5  x6  vss channel_sec
X7  x6  x7  vss channel_sec
X8  x7  x8  vss channel_sec
X9  x8  x9  vss channel_sec
X10 x9  x10 vss channel_sec
X11 x10 x11 vss channel_sec
X12 x11 x12 vss channel_sec
X13 x12 x13 vss channel_sec
X14 x13 x14 vss channel_sec
X15 x14 x15 vss channel_sec
X16 x15 x16 vss channel_sec
X17 x16 x17 vss channel_sec
X18 x17 x18 vss channel_sec
X19 x18 x19 vss channel_sec
X20 x19 x20 vss channel_sec
* board AC-coupling capacitor at the receive end (16 kHz corner with 2 x 50 ohm)
Cac x20 b 100n
.ends channel_line

.subckt channel tp tn rp rn vss
Xp tp rp vss channel_line
Xn tn rn vss channel_line
.ends channel
