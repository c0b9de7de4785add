* sa_comp: StrongARM comparator of RAFTER's flash banks with a signal pair, a reference pair,
* a 5-bit offset trim and a static SR latch (hand-written, ASAP7 pre-layout). Seven a bank
* (spice/flash_bank.sp), fourteen in the lane.
*
* Ports
*   inp inn   signal: the track-and-hold's held nodes
*   rp rn     reference: two taps of the bank's ref_ladder
*   ck        comparator clock: reset (precharge) while low, evaluate while high
*   t0..t4    trim code, static levels (0 or vdd) from the logic's registers, t4 the MSB;
*             code 16 is no correction
*   q qb      the decision, q = 1 when inp - inn > rp - rn (plus the trimmed offset), kept
*             through the reset phase
*   vdd vss   supplies
*   wscale    scales the wire load cw on every local net; dvt_NAME (0 by default) is the
*             delvtrand of transistor NAME (bench/mismatch.py sets them)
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
*   Nkq*/Nkb* keep q/qb while on/op are precharged. (Not a NAND latch on on/op: its gate
*   loads depend on the stored state, which gives decision-dependent hysteresis.)
*   Trim: a third pair on the tail, two devices a side in parallel: Ntr1 (lvt) and Ntr3
*   (rvt) on side P with their gates on vtp, Ntr2 (lvt) and Ntr4 (rvt) on side N on vtn,
*   driven by two resistor DACs:
*     vtp = vdd * (code + 4.5) / 41   (the pins t0..t4 straight; 4.5 units to vdd, 5.5 to vss)
*     vtn = vdd * (36.5 - code) / 41  (bits tn0..tn4 = not t0..t4; 5.5 units to vdd, 4.5 to vss)
*   with code = 16 t4 + 8 t3 + 4 t2 + 2 t1 + t0 and the five bit resistors 31 units of
*   1 / 3.2 Mohm. At code 16 vtp = vtn = vdd/2 (no correction, set by resistor ratios only);
*   vtp runs from 0.110 vdd (code 0) to 0.866 vdd (code 31), vtn from 0.890 to 0.134 vdd.
*   vtp rises and vtn falls with the code, so the correction is monotonic: a higher code
*   adds current on side P and moves the switching point (inp - inn where q flips) negative.
*   The trim pins are static, so the vtp DAC takes them directly; only the complements for
*   the vtn DAC need inverters (five, not ten: every transistor costs the lane's transient
*   its evaluation at each time point).
*
* Sizes and their reasons
*   Ntail 12 slvt fins: the tail drops below 30 mV within a few ps (fast integration).
*   Nin/Nrf 4 slvt fins each: signal and reference pairs equal, so the threshold is rp - rn
*   with unit weight; 4 fins keep the load on the track-and-hold (7 comparators a side) and
*   the kick-back small (comp_cin_ff below). The kick-back is not neutralised: capacitors
*   from each input to the opposite drain cancel little of the decisions' own kick-back and
*   multiply the held nodes' common-mode drop (doc/design/sa_comp.md).
*   Ntr1..4, 1 fin each, an lvt and an rvt a side: with 5 bits the reach and the step are
*   one trade (at 5 sigma of a 22 mV untrimmed offset a linear trim needs 7 mV a code, and
*   tests/test_sampler.py holds the 8-code span about code 16 under 70 mV). Near code 16 both
*   gates sit near vdd/2, where the lvt device is in moderate and the rvt device in weak
*   inversion; at the ends one device of each side is near vdd. A pair whose current rises
*   faster than linear puts the fine steps in the middle, where most comparators trim, and
*   the large ones at the ends; the signal pair's own compression at large inputs makes the
*   curve in mV steeper still there. The rvt device adds mostly at the ends (in the middle
*   its gm is about half the lvt's); the narrowed DAC (0.110 .. 0.866 vdd, not 0 .. vdd)
*   takes the ends back to about 150 mV.
*   DAC: code 0 lies 16 codes from code 16 and code 31 15, so the down end is the short one;
*   the end resistors put code 31's vtp at 0.866 vdd and code 0's vtn one code further
*   (0.890 vdd), with code 16 exactly at vdd/2. The bit resistors are weighted R..16R (R =
*   200 kohm); the end resistors, 581.8 kohm (5.5 units) and 711.1 kohm (4.5 units) to the
*   rails, bring each output's source resistance to 3.2 Mohm / 41 = 78.0 kohm
*   (bench/fit_decks.py dac_tau()).
*   Nti* (the bit inverters) 1 fin, 2 fins for t3 and 4 for t4: their on-resistance stays
*   below 1 % of their resistor.
*   Cvtp/Cvtn 1 fF: filter the DAC outputs against kick-back (78.0 kohm source: ~0.1 ns).
*   Nln 4 / Nlp 3 / Nrs 2 fins: precharge within the 80 ps reset phase with margin; the
*   third Nlp fin shortens the latch's regeneration time constant for under 1 % more energy
*   a cycle.
*   Nio* inverters 2 fins, q/qb drivers 4 fins (about 1.5 fF load: therm2bin inputs and
*   wire), keepers 1-fin lvt (weaker than the drivers).
*
* Figures, tt / ss / ff: the CI run of 15aedce (`signoff run signoff/rafter.toml`; one bench
* at one corner: `signoff sim signoff/rafter.toml BENCH --corner C`):
*   blocks bench, bench/comp_margin.py (four comparators at code 16, no mismatch, clock chain
*   2 6 2 24 from an ideal phase, 1.5 fF on q/qb, inputs at the held common mode 0.350 /
*   0.331 / 0.368 V):
*     regeneration time constant (regen_tau_ps)     2.46 / 3.46 / 1.98 ps
*     the same from the decision times (_meta_)      2.40 / 3.39 / 1.92 ps
*     decision at 1 mV after the clock's 50 %        20.2 / 27.3 / 16.4 ps (comp_decide_1mv_ps)
*     energy a cycle, clock chain included           5.66 / 5.00 / 7.13 fJ (comp_energy_fj)
*     input capacitance in reset                     0.086 / 0.078 / 0.092 fF (comp_cin_ff)
*   trim bench, bench/trim_bench.py (the lane's fourteen, seed-1 mismatch, ladders in
*   calibration): least reach at the nearer end (trim_reach_mv) 131.8 / 127.8 / 136.8 mV
*   (at least 105), mean up / down 162.8 / 145.2, 155.9 / 139.0, 167.8 / 149.2 mV;
*   mismatch bench, bench/mismatch_bench.py (112 comparators: seeds 1 to 8, 10 mV sigma on
*   every device): untrimmed sigma 16.89 / 17.13 / 16.93 mV, worst 41.5 / 42.5 / 41.5 mV;
*   least reach 123.7 / 117.6 / 125.8 mV = 7.32 / 6.86 / 7.43 of that sigma (5.89 / 5.60 /
*   5.99 of the population's 21.0 mV, doc/design/sa_comp.md); after the logic's trims at
*   most 3.75 / 3.65 / 4.40 mV (at most 10), mean step at the trims 6.44 / 6.43 / 6.85 mV a
*   code, 6 / 8 / 4 comparators beyond half a step, no calibration failure; fractions beyond
*   the trim (Gaussian offsets at the bench's sigma) 1.6e-15 / 4.1e-14 / 5.8e-16 of
*   comparators and 2.2e-14 / 5.7e-13 / 8.1e-15 of lanes.
* Sizes tried, their figures and the block's history: doc/design/sa_comp.md.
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
