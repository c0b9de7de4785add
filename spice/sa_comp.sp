* sa_comp: StrongARM comparator with a signal pair and a reference pair, 5-bit offset trim
* and a static SR latch (hand-written, ASAP7 pre-layout, part h3).
*
* Function: q = 1 when inp - inn > rp - rn. Reset (precharge) while ck is low, evaluate while
* ck is high; q/qb keep the last decision through the reset phase.
*
* Topology
*   Core: tail Ntail (gate ck) to node tail. Side P (node xp) pulls down with Nin1 (inp),
*   Nrf1 (rn) and Ntr1, Ntr3 (vtp); side N (xn) with Nin2 (inn), Nrf2 (rp) and Ntr2, Ntr4
*   (vtn), so side P wins when inp + rn > inn + rp. Cross-coupled latch Nln1/Nlp1 (output
*   on, source xp) and Nln2/Nlp2 (op, source xn); side P winning pulls on low. Nrs1..4
*   precharge xp, xn, on, op to vdd while ck is low.
*   Latch: on/op drive only one inverter each (onb, opb), whose load does not depend on the
*   previous decision; a second inverter gives onbb/opbb. q is pulled up by Nqu (gate onbb)
*   and down by Nqd (gate opb); qb by Nbu (opbb) and Nbd (onb); weak cross-coupled inverters
*   Nkq*/Nkb* keep q/qb while on/op are precharged. (A NAND latch on on/op gave a few mV of
*   decision-dependent hysteresis: its gate loads depend on the stored state.)
*   Trim: a third pair on the tail, two devices a side in parallel (issue 21): Ntr1 (lvt) and
*   Ntr3 (rvt) on side P with their gates on vtp, Ntr2 (lvt) and Ntr4 (rvt) on side N on vtn,
*   1 fin each, driven by two resistor DACs:
*     vtp = vdd * (code + 4.5) / 41   (the pins t0..t4 straight; 4.5 units to vdd, 5.5 to vss)
*     vtn = vdd * (36.5 - code) / 41  (bits tn0..tn4 = not t0..t4; 5.5 units to vdd, 4.5 to vss)
*   with code = 16 t4 + 8 t3 + 4 t2 + 2 t1 + t0, the five bit resistors 31 units of
*   1 / 3.2 Mohm. At code 16 vtp = vtn = vdd/2 (no correction, set by resistor ratios only);
*   vtp runs from 0.110 vdd (code 0) to 0.866 vdd (code 31), vtn from 0.890 to 0.134 vdd.
*   vtp rises and vtn falls with code, so the correction is monotonic. A higher code adds
*   current on side P: the comparator's switching point (inp - inn where q flips) moves
*   negative as the code rises.
*   The trim pins are static levels (0 or vdd) from the register block, so the vtp DAC takes
*   them directly; only the complements for the vtn DAC need inverters (five, not ten: every
*   transistor costs the lane's transient its evaluation at each time point).
*   Why these sizes: with 5 bits the reach and the step are one trade: at 5 sigma (110 mV of
*   the untrimmed 22 mV) a linear trim needs 7 mV a code, and the 8-code span near code 16
*   must stay under 70 mV (tests/test_sampler.py: 9 mV a code). Near code 16 both trim gates
*   sit near vdd/2, where an lvt device is in moderate and an rvt device in weak inversion;
*   at the ends one device of each side is near vdd. A pair whose current rises faster than
*   linear puts the fine steps in the middle, where most comparators trim, and the large
*   ones at the ends; the signal pair's own compression at large inputs (about 150 mV at the
*   ends) makes the curve in mV steeper still at the ends. The rvt device adds mostly at the
*   ends (in the middle its gm is about half the lvt's), the narrowed DAC (the ends at 0.131
*   and 0.866 vdd, not 0 and vdd) takes the ends back to about 150 mV. Code 0 lies 16 codes
*   from code 16 and code 31 15, so the down end is the short one: the end resistors put
*   code 31's vtp (0.866 vdd) where the split DAC of the measured runs below had both ends
*   (vtp = vdd (code + 5.5) / 42, 0.131 .. 0.869 vdd, vtp = vtn at code 15.5), and code 0's
*   vtn one code further (0.890 vdd). The split DAC was not kept: its half code put 3 to 4 mV
*   of correction at code 16 (the nominal comparator -3.9 mV there against tests/
*   test_sampler.py's 4 mV), and bench/comp_margin.py's comp_regen deck, four comparators at
*   code 16 with +-1 and +-0.25 mV inputs, saw every input on one side of the switching
*   point (regen_tau_meta_ps -0.40 ps against regen_tau_ps 2.38, tests/test_comp_margin.py
*   failed); it evened the reach by only about 2 mV a side at ss (scratch v1 below).
*   The two added devices change bench/mismatch.py's draws of every comparator (43 devices
*   a comparator now, drawn in instance order), so seeds 1 to 8 are a new sample of
*   offsets: its untrimmed sigma is 17.2 mV at ss against 22.1 mV before. That is the
*   sample's, not the circuit's: a least-squares fit of the 112 offsets at ss on their draws
*   (run mismatch-ss-1; residual 0.65 mV) weighs Nin2/Nin1 +1.03/-0.98, Nrf2/Nrf1
*   +0.93/-0.95, Nln +-0.47, Nlp -+0.24, Nrs1/2 +-0.16, Ntr1/2 -+0.14; the same weights give
*   17.5 mV on the new draws and 22.4 mV on the old ones, and 21.0 mV as the population's
*   sigma. The reach is given below in sigma of both the bench's sample and the earlier
*   22.1 / 21.7 / 21.9 mV (ss / tt / ff, CI run of 2d4ed72).
*   In circuit (clocked and loaded as in the lane, references in calibration) the trim
*   moves the switching point from code 16's by, on average up / down and at the least of
*   the mismatch bench's 112 comparators at the nearer end (trim_reach_*; the mismatch bench
*   with the split DAC above (commit e58fb50, helper i21-trim runs mismatch-ss-1,
*   mismatch-tt-1, mismatch-ff-1; on the taken DAC, whose code-31 end is the same to 0.003
*   vdd, the mismatch bench ran at ss only, run mismatch-ss-2: +154.1 / -140.9 mV, least
*   117.6 mV = 6.86 sigma of 17.13 mV, 5.32 of 22.1, the trimmed offsets at most 3.87 mV, the
*   mean at code 16 -0.48 mV against -3.42 on the split DAC, no calibration failure):
*     tt  +150.0 / -146.1 mV, least 122.8 mV = 7.20 sigma of the bench's 17.04 mV
*         (5.66 of the earlier 21.7 mV, 5.85 of 21.0)
*     ss  +143.8 / -139.8 mV, least 116.6 mV = 6.77 sigma of 17.22 mV (5.28 of 22.1, 5.55 of 21.0)
*     ff  +154.2 / -149.7 mV, least 123.5 mV = 7.24 sigma of 17.07 mV (5.64 of 21.9, 5.88 of 21.0)
*   the least every time seed 4's cb6 at its down end (the trim bench, seed 1's fourteen:
*   130.48 / 126.49 / 135.51 mV, runs trim-tt-1, trim-ss-1, trim-ff-1; 99.1 before at tt
*   and ss; on the taken DAC 127.55 mV at ss, up / down mean 155.8 / 139.1, run trim-ss-2,
*   against 145.0 / 138.0 on the split one); the logic's trims then leave at most
*   4.15 / 4.25 / 4.20 mV (tt / ss / ff; the limit is 10 mV), the mean step at the trims
*   6.35 / 6.30 / 6.69 mV a code, 6 / 7 / 8 comparators beyond half a step, no calibration
*   failure, no point searched again over +-255.5 mV. The fractions beyond the trim
*   (trim_beyond_*: each comparator's own reach, Gaussian offsets): 4.6e-15 / 8.5e-14 /
*   2.4e-15 of comparators and 6.5e-14 / 1.2e-12 / 3.3e-14 of lanes at the bench's sigma;
*   with the earlier 21.7 / 22.1 / 21.9 mV (beyond_trim() on the same runs' reaches at those
*   sigmas, by hand, not printed by the bench) 2.5e-10 / 2.1e-9 / 1.6e-10 of comparators,
*   3.5e-9 / 2.9e-8 / 2.2e-9 of lanes.
*   The nominal comparator (no mismatch) in the ramp deck of tests/test_sampler.py
*   (sampler_trim, a 4 mV ramp step: +-2 mV) at tt: +160.1 / +56.1 / +0.1 / -59.9 / -143.9 mV
*   at codes 0 / 8 / 16 / 24 / 31 (helper i21-trim's run of the test on the taken DAC), an
*   8-code span of 60.0 mV against the test's 70. On the split DAC (runs of the test at tt,
*   ss, ff): code 16 at -3.9 mV at every corner, spans 56.0 / 48.0 / 68.0 mV at tt / ss / ff
*   (the deck's 0.35 V common mode is under ff's held 0.368 V); on the taken DAC at ff
*   +184.1 / +68.1 / +0.1 / -67.9 / -167.9 mV, a span of 68.0 mV, the nearest to the test's
*   70 (ss not run on it).
*   Before issue 21 (one 1-fin lvt a side, vtp = vdd code / 32 from rail to rail, the CI run
*   of 2d4ed72): +124.6 / -114.1 mV, least 96.9 mV = 4.46 sigma at tt; 4.39 / 4.50 sigma at
*   ss / ff, the trimmed offsets at most 4.58 mV, the trim step 6.4 to 6.9 mV a code.
*   Sizes tried for issue 21 (helper i21-trim scratch runs v0 to v15: seed 1's fourteen at
*   static codes by fit_decks.static_searches, +-255.5 mV, as the mismatch bench, at fit_th's
*   held common mode 0.3312 V at ss; not kept), at ss: mean reach up / down, least at the
*   nearer end, mean 8-code span from code 16 (8 and 24); the rows with two devices a side on
*   the 43-device draws, the others on the 41-device ones:
*     one 1-fin lvt a side, rail to rail (these sizes before)   125.1 / 109.3, 98.5, 52.6 / 51.1
*     the same, end resistor split (vtp = vdd (code + 1/2) / 32) 123.0 / 111.0, 100.0, 51.5 / 51.8
*     2-fin rvt, split                                          186.9 / 170.8, 146.0, 53.1 / 58.5
*     2-fin sram, split                                         106.2 / 99.2, 83.0, 17.1 / 21.6
*     1-fin rvt, split                                          86.8 / 80.5, 70.5, 27.0 / 29.6
*     1-fin rvt + 1-fin sram a side, split                      142.1 / 138.1, 126.0, 34.5 / 41.3
*     1-fin lvt + 1-fin sram a side, split                      182.1 / 173.0, 156.0, 59.5 / 63.5
*     2-fin lvt, narrowed to 0.2 .. 0.8 vdd                     131.0 / 119.0, 104.0, 57.0 / 56.8
*     2-fin lvt, narrowed to 0.17 .. 0.83 vdd                   149.6 / 135.5, 118.5, 63.5 / 63.2
*     2-fin lvt, narrowed to 0.15 .. 0.85 vdd                   162.8 / 147.1, 128.5, 67.9 / 67.8
*     1-fin lvt + 1-fin rvt a side, narrowed to 0.15 .. 0.85    127.0 / 120.7, 111.5, 48.6 / 50.8
*     1-fin lvt + 1-fin rvt a side, narrowed to 0.1 .. 0.9      156.9 / 149.0, 136.5, 57.7 / 60.7
*     1-fin lvt + 1-fin rvt a side, split, 0.131 .. 0.869       145.2 / 138.0, 126.5, 54.1 / 56.7
*       (the mismatch bench's runs above)
*     1-fin lvt + 1-fin rvt a side, 0.110 .. 0.866 (taken)      155.8 / 139.1, 127.6 (trim bench)
*   The rvt and sram pairs alone and the pairs with sram bend the curve most: their steps at
*   the outer codes reach 15 to 21 mV a code (half a step of residual for a comparator that
*   trims there); the 2-fin lvt pair is nearly linear, so its middle is nearly as coarse as
*   its ends (at 0.15 .. 0.85 vdd, for a reach like the taken pair's, 8.5 mV a code near
*   code 16 against the taken pair's 6.3 at tt).
*   At tt the taken DAC gave 162.6 / 145.3 mV, least 132.0, span 59.0 / 58.7 mV and 6.3 mV a
*   code from code 12 to 20 (scratch v15-tt: the nine codes of the fit, whose search starts
*   fit_decks.SP_START_MV are that run's mean curve), the split one 151.9 / 144.0, 130.5,
*   55.5 / 58.5 and 6.2 (v14-tt). Earlier (issue 14, at a 0.39 V input
*   common mode): 3-fin inputs 4.6 sigma at ss; 2-fin lvt against 5-fin inputs 5.7 sigma at ss
*   but a seed-2 comparator beyond the searches' +-255 mV at tt, an 88 mV nominal 8-code span
*   and more kick-back; 1-fin slvt a flatter curve with a coarser middle (8.3 mV a code).
*   The DAC's bit resistors are weighted R..16R (R = 200k); the bit inverters of the two MSBs
*   have 2 and 4 fins so that their on-resistance stays below 1 % of their resistor. The end
*   resistors, 581.8 kohm (5.5 units) and 711.1 kohm (4.5 units) to the rails, bring each
*   output's source resistance to 3.2 Mohm / 41 = 78.0 kohm (100 kohm before;
*   bench/fit_decks.py dac_tau()).
*
* Sizes
*   Ntail 12 slvt fins: the tail drops below 30 mV within a few ps (fast integration).
*   Nin/Nrf 4 slvt fins each: signal and reference pairs equal, so the threshold is rp - rn
*   with unit weight; 4 fins keep the load on the track-and-hold (7 comparators per side)
*   and the kick-back small (bench/comp_margin.py comp_cin_ff: 0.086 fF an input in reset at
*   tt).
*   No neutralisation of the kick-back (issue 14, measured, not taken): capacitors from each
*   input to the opposite drain (inp to xn, inn to xp) in a scratch deck of th + one bank in
*   the lane's clocking at tt (inputs of 10 to 60 mV; Nlp 2 fins) took the held fraction at
*   the comparator clock from 0.847 to 0.891 / 0.92 (0.1 / 0.2 fF a side) but 20 ps after it
*   only from 0.807 to 0.823 / 0.84 (the decisions' kick-back, which they do not cancel),
*   and tripled to quintupled the common-mode drop of the held nodes (24 to 75 / 118 mV:
*   each capacitor sees the opposite drain's full fall), for 0.7 / 1.4 fF more on each side
*   of the hold node (seven comparators), 8 / 16 % of it.
*   Nln 4 / Nlp 3 / Nrs 2 fins: precharge within the 80 ps reset phase with margin. Nlp 3
*   fins (2 before issue 14) cut the latch's regeneration time constant (bench/comp_margin.py
*   regen_tau_ps, scratch runs of its deck: 2.60 / 3.64 / 2.08 ps at tt / ss / ff with 2 fins,
*   2.40 / 3.37 / 1.92 with 3) for 0.7 % more energy a cycle (comp_energy_fj 5.51 to 5.55 fJ
*   at tt) and 1.0 ps more clock-to-q at 5 mV (33.5 against 32.5 ps at ss, deck
*   sampler_comp). Not taken: Nln 6 fins (no gain at ss with 5-fin inputs: its own load),
*   1-fin isolating inverters Nio1..4 (3.0 against 3.5 ps at ss with 5-fin inputs, but q
*   2.8 ps later: they drive the SR latch).
*   Inverters 2 fins, q/qb drivers 4 fins (about 1.5 fF load: therm2bin inputs and wire),
*   keepers 1-fin lvt (weaker than the drivers).
*   Cvtp/Cvtn 1 fF: filter the DAC outputs against kick-back (78.0 kohm source: ~0.1 ns).
*
* Mismatch: every transistor NAME has delvtrand={dvt_NAME}, dvt_NAME=0 by default.
* Measured (tests/test_sampler.py and the decks of part h3's report; ideal 10 ps clock edges,
* 1.5 fF on q and qb): a 2 mV input alternating in sign is decided every cycle at tt/ss/ff;
* clock-to-q (ck 50 % to q 50 %) for 2 mV about 26/35/22 ps (tt/ss/ff; part h3, Nlp 2 fins: with 3
* fins about 1 ps more at ss, see Sizes).
.subckt sa_comp inp inn rp rn ck t0 t1 t2 t3 t4 q qb vdd vss wscale=1
+ dvt_Ntail=0 dvt_Nin1=0 dvt_Nin2=0 dvt_Nrf1=0 dvt_Nrf2=0 dvt_Ntr1=0 dvt_Ntr2=0
+ dvt_Ntr3=0 dvt_Ntr4=0
+ dvt_Nln1=0 dvt_Nln2=0 dvt_Nlp1=0 dvt_Nlp2=0 dvt_Nrs1=0 dvt_Nrs2=0 dvt_Nrs3=0 dvt_Nrs4=0
+ dvt_Nio1=0 dvt_Nio2=0 dvt_Nio3=0 dvt_Nio4=0 dvt_Nio5=0 dvt_Nio6=0 dvt_Nio7=0 dvt_Nio8=0
+ dvt_Nqu=0 dvt_Nqd=0 dvt_Nbu=0 dvt_Nbd=0 dvt_Nkq1=0 dvt_Nkq2=0 dvt_Nkb1=0 dvt_Nkb2=0
+ dvt_Nti0n=0 dvt_Nti0p=0 dvt_Nti1n=0 dvt_Nti1p=0
+ dvt_Nti2n=0 dvt_Nti2p=0 dvt_Nti3n=0 dvt_Nti3p=0
+ dvt_Nti4n=0 dvt_Nti4p=0
* ---- StrongARM core
Ntail tail ck vss vss nmos_slvt l=20n nfin=12 delvtrand={dvt_Ntail}
Nin1 xp inp tail vss nmos_slvt l=20n nfin=4 delvtrand={dvt_Nin1}
Nin2 xn inn tail vss nmos_slvt l=20n nfin=4 delvtrand={dvt_Nin2}
Nrf1 xp rn tail vss nmos_slvt l=20n nfin=4 delvtrand={dvt_Nrf1}
Nrf2 xn rp tail vss nmos_slvt l=20n nfin=4 delvtrand={dvt_Nrf2}
Ntr1 xp vtp tail vss nmos_lvt l=20n nfin=1 delvtrand={dvt_Ntr1}
Ntr2 xn vtn tail vss nmos_lvt l=20n nfin=1 delvtrand={dvt_Ntr2}
Ntr3 xp vtp tail vss nmos_rvt l=20n nfin=1 delvtrand={dvt_Ntr3}
Ntr4 xn vtn tail vss nmos_rvt l=20n nfin=1 delvtrand={dvt_Ntr4}
Nln1 on op xp vss nmos_slvt l=20n nfin=4 delvtrand={dvt_Nln1}
Nln2 op on xn vss nmos_slvt l=20n nfin=4 delvtrand={dvt_Nln2}
Nlp1 on op vdd vdd pmos_slvt l=20n nfin=3 delvtrand={dvt_Nlp1}
Nlp2 op on vdd vdd pmos_slvt l=20n nfin=3 delvtrand={dvt_Nlp2}
Nrs1 xp ck vdd vdd pmos_slvt l=20n nfin=2 delvtrand={dvt_Nrs1}
Nrs2 xn ck vdd vdd pmos_slvt l=20n nfin=2 delvtrand={dvt_Nrs2}
Nrs3 on ck vdd vdd pmos_slvt l=20n nfin=2 delvtrand={dvt_Nrs3}
Nrs4 op ck vdd vdd pmos_slvt l=20n nfin=2 delvtrand={dvt_Nrs4}
* ---- isolating inverters: onb = not on, onbb = not onb (and the same for op)
Nio1 onb on vss vss nmos_slvt l=20n nfin=2 delvtrand={dvt_Nio1}
Nio2 onb on vdd vdd pmos_slvt l=20n nfin=2 delvtrand={dvt_Nio2}
Nio3 opb op vss vss nmos_slvt l=20n nfin=2 delvtrand={dvt_Nio3}
Nio4 opb op vdd vdd pmos_slvt l=20n nfin=2 delvtrand={dvt_Nio4}
Nio5 onbb onb vss vss nmos_slvt l=20n nfin=2 delvtrand={dvt_Nio5}
Nio6 onbb onb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={dvt_Nio6}
Nio7 opbb opb vss vss nmos_slvt l=20n nfin=2 delvtrand={dvt_Nio7}
Nio8 opbb opb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={dvt_Nio8}
* ---- SR latch: push-pull drivers on q/qb, weak keepers
Nqu q onbb vdd vdd pmos_slvt l=20n nfin=4 delvtrand={dvt_Nqu}
Nqd q opb vss vss nmos_slvt l=20n nfin=4 delvtrand={dvt_Nqd}
Nbu qb opbb vdd vdd pmos_slvt l=20n nfin=4 delvtrand={dvt_Nbu}
Nbd qb onb vss vss nmos_slvt l=20n nfin=4 delvtrand={dvt_Nbd}
Nkq1 q qb vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_Nkq1}
Nkq2 q qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_Nkq2}
Nkb1 qb q vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_Nkb1}
Nkb2 qb q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_Nkb2}
* ---- trim bits: tn_i = not t_i (the vtn DAC's inputs)
Nti0n tn0 t0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_Nti0n}
Nti0p tn0 t0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_Nti0p}
Nti1n tn1 t1 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_Nti1n}
Nti1p tn1 t1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_Nti1p}
Nti2n tn2 t2 vss vss nmos_lvt l=20n nfin=1 delvtrand={dvt_Nti2n}
Nti2p tn2 t2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_Nti2p}
Nti3n tn3 t3 vss vss nmos_lvt l=20n nfin=2 delvtrand={dvt_Nti3n}
Nti3p tn3 t3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt_Nti3p}
Nti4n tn4 t4 vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt_Nti4n}
Nti4p tn4 t4 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dvt_Nti4p}
* ---- trim DACs (binary-weighted conductances, R = 200 kohm)
Rp0 t0 vtp {3.2meg*rscale}
Rp1 t1 vtp {1.6meg*rscale}
Rp2 t2 vtp {800k*rscale}
Rp3 t3 vtp {400k*rscale}
Rp4 t4 vtp {200k*rscale}
Rpt vtp vss {581.8k*rscale}
Rpu vtp vdd {711.1k*rscale}
Rn0 tn0 vtn {3.2meg*rscale}
Rn1 tn1 vtn {1.6meg*rscale}
Rn2 tn2 vtn {800k*rscale}
Rn3 tn3 vtn {400k*rscale}
Rn4 tn4 vtn {200k*rscale}
Rnt vtn vdd {581.8k*rscale}
Rnd vtn vss {711.1k*rscale}
Cvtp vtp vss {1f*cscale}
Cvtn vtn vss {1f*cscale}
* ---- wire load on every local net
Cw01 tail vss {cw*wscale}
Cw02 xp vss {cw*wscale}
Cw03 xn vss {cw*wscale}
Cw04 on vss {cw*wscale}
Cw05 op vss {cw*wscale}
Cw06 onb vss {cw*wscale}
Cw07 opb vss {cw*wscale}
Cw08 onbb vss {cw*wscale}
Cw09 opbb vss {cw*wscale}
Cw10 q vss {cw*wscale}
Cw11 qb vss {cw*wscale}
Cw12 vtp vss {cw*wscale}
Cw13 vtn vss {cw*wscale}
Cw14 tn0 vss {cw*wscale}
Cw15 tn1 vss {cw*wscale}
Cw16 tn2 vss {cw*wscale}
Cw17 tn3 vss {cw*wscale}
Cw18 tn4 vss {cw*wscale}
.ends sa_comp
