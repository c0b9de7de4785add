* sa_comp: StrongARM comparator with a signal pair and a reference pair, 5-bit offset trim
* and a static SR latch (hand-written, ASAP7 pre-layout, part h3).
*
* Function: q = 1 when inp - inn > rp - rn. Reset (precharge) while ck is low, evaluate while
* ck is high; q/qb keep the last decision through the reset phase.
*
* Topology
*   Core: tail Ntail (gate ck) to node tail. Side P (node xp) pulls down with Nin1 (inp),
*   Nrf1 (rn) and Ntr1 (vtp); side N (xn) with Nin2 (inn), Nrf2 (rp) and Ntr2 (vtn), so side
*   P wins when inp + rn > inn + rp. Cross-coupled latch Nln1/Nlp1 (output on, source xp)
*   and Nln2/Nlp2 (op, source xn); side P winning pulls on low. Nrs1..4 precharge xp, xn,
*   on, op to vdd while ck is low.
*   Latch: on/op drive only one inverter each (onb, opb), whose load does not depend on the
*   previous decision; a second inverter gives onbb/opbb. q is pulled up by Nqu (gate onbb)
*   and down by Nqd (gate opb); qb by Nbu (opbb) and Nbd (onb); weak cross-coupled inverters
*   Nkq*/Nkb* keep q/qb while on/op are precharged. (A NAND latch on on/op gave a few mV of
*   decision-dependent hysteresis: its gate loads depend on the stored state.)
*   Trim: Ntr1/Ntr2 form a small third pair driven by two resistor DACs,
*     vtp = vdd * code / 32          (straight from the pins t0..t4, 16R to vss)
*     vtn = vdd * (32 - code) / 32   (bits tn0..tn4 = not t0..t4, 16R to vdd)
*   with code = 16 t4 + 8 t3 + 4 t2 + 2 t1 + t0. At code 16 vtp = vtn = vdd/2 (no correction,
*   set by resistor ratios only); vtp rises and vtn falls with code, so the correction is
*   monotonic. A higher code adds current on side P: the comparator's switching point
*   (inp - inn where q flips) moves negative as the code rises.
*   The trim pins are static levels (0 or vdd) from the register block, so the vtp DAC takes
*   them directly; only the complements for the vtn DAC need inverters (five, not ten: every
*   transistor costs the lane's transient its evaluation at each time point).
*   Ntr1/2 are 1-fin lvt against 4-fin slvt inputs: the pair's current rises faster than
*   linear in its gate voltage, so the step is finest near code 16 and coarsest at the ends.
*   In circuit (clocked and loaded as in the lane, references in calibration) the trim
*   moves the switching point from code 16's by, on average up / down and at the least of
*   the mismatch bench's 112 comparators at the nearer end (trim_reach_*; the mismatch bench
*   in the CI run of 2d4ed72, on issue 20's circuits: the ladder's anchor at 0.48 vdd, the
*   held signal at vdd/2, which weakens the signal and reference pairs against the trim pair):
*     tt  +124.6 / -114.1 mV, least 96.9 mV = 4.46 sigma of the untrimmed 21.7 mV
*     ss  +125.2 / -113.9 mV, least 97.0 mV = 4.39 sigma of the untrimmed 22.1 mV
*     ff  +126.6 / -115.3 mV, least 98.6 mV = 4.50 sigma of the untrimmed 21.9 mV
*   (3.76 / 4.01 / 3.46 sigma in the CI run of 15e1467 on issue 14's circuits, whose held
*   common mode was 0.41 / 0.36 / 0.47 V; not the +-120 mV that these comments gave before
*   issue 14: those were the nominal comparator's points in the ramp deck sampler_trim,
*   without mismatch).
*   This is short of the 5 sigma that issue 14 asks (open; see doc/failures.md). Sizes tried
*   in scratch runs of seed 1's fourteen comparators at static codes 0/12/16/20/31
*   (fit_decks.static_searches as the mismatch bench but at a 0.39 V input common mode, not
*   ss's held 0.355 V; not kept), least reach at the nearer end / mean step from code 12 to
*   20 at ss: these sizes (Nlp 2 fins) 75.5 mV / 4.0 mV (3.5
*   sigma of the bench's 21.7 mV untrimmed sigma there); 3-fin inputs 101.5 / 6.0 mV (4.6 sigma); 2-fin lvt with
*   5-fin inputs 124.5 / 5.7 mV (5.7 sigma), but at tt its code 0 went beyond the +-255 mV
*   of the searches for one comparator of seed 2 (the mismatch bench failed there), its
*   nominal 8-code span near code 16 was 88 mV (tests/test_sampler.py asks under 70: 9 mV a
*   code) and its kick-back larger (held fraction 20 ps after the comparator clock 0.79
*   against 0.807); 1-fin slvt (4-fin inputs) 107 mV / 8.3 mV at tt (a flatter curve, a
*   coarser middle). None taken.
*   The DAC resistors are weighted R..16R (R = 200k); the bit inverters of the two MSBs have
*   2 and 4 fins so that their on-resistance stays below 1 % of their resistor.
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
*   Cvtp/Cvtn 1 fF: filter the DAC outputs against kick-back (100 kohm source: ~0.1 ns).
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
Rpu vtp vdd {581.8k*rscale}
Rn0 tn0 vtn {3.2meg*rscale}
Rn1 tn1 vtn {1.6meg*rscale}
Rn2 tn2 vtn {800k*rscale}
Rn3 tn3 vtn {400k*rscale}
Rn4 tn4 vtn {200k*rscale}
Rnt vtn vdd {581.8k*rscale}
Rnd vtn vss {581.8k*rscale}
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
