* ctle: transformer-feedback equaliser of RAFTER (hand-written, ASAP7 pre-layout), after
* Lu and Liu, "A 50-Gb/s 10-mW Analog Equalizer Using Transformer Feedback Technique in
* 65-nm CMOS Technology", TCAS-II 2009, Fig. 2, one half per side.
*
* Topology of one half (side p; side n is the same with inn/outn):
*
*   vdd --Rd-- outp ---Lf---Rsf--- inp ---Rsg---Lg--- gp   (Lf, Lg coupled: M = k*sqrt(Lf*Lg))
*               |  \______Rf______/                    |
*               |                                       N1 gate, source vss
*               +-- N1 drain;  Cdx: outp to vss;  Cgx: gp to vss
*
* - DC: Lf shorts output to input and Lg input to gate, so gate = drain = input and the stage is
*   a self-biased diode-connected NMOS with Rd to vdd: it sets the input common mode
*   (about 0.45 V) and its DC gain is unity but for the drop across Rsf (-1.7 dB at tt).
* - Coupling: K = +kc with Lf written (outp -> xfp) and Lg written (xgp -> gp), i.e. the dotted
*   ends are outp and the input side of Lg. A current flowing outp -> inp -> gp then sees
*   Lf + Lg + 2M, and the Pi network of the pair is the paper's (2)-(4): Lf,pi and Lg,pi have
*   Lg + M and Lf + M in their denominators and M,pi = -(Lf*Lg - M^2)/M. The gate draws no
*   current, so the feedback current through Lf induces Vg = Vin - (M/Lf)*(Vout - Vin): with
*   the inverting stage this is positive feedback at high frequency, which peaks the response
*   and which the bounds (26), (27) limit (gm*Rd*M < Lf*(1 - Rd/Rf)).
* - Inductors: {L*lscale} with a series resistor Rs = (0.90/0.85)*2*pi*6GHz*L/10 ({R*rscale}),
*   so that Q at 6 GHz, 2*pi*6G*L*lscale/(Rs*rscale), is 10 at ff and below 10 at tt and ss.
*
* Sizes: targets found by a search of the PRBS7 eye at the rx_buf output through the bench
* channel on a linear model of the front end (checked against ngspice AC to 0.07 dB), turned
* into values by the sizing of model/budget.py (run it: it prints each value and why), rounded:
* - N1: nmos_lvt, 22 fins: with Rd it self-biases at 0.448 V, 0.336 mA per side, gm 2.25 mS
*   (tt). The input sees gm + gds + 1/Rd = 3.7 mS per side beside the 20 mS termination, so
*   the return loss holds at ff (largest gm, smallest Rd); lvt puts the common mode near
*   0.45 V, high enough for the rx_buf tail.
* - Rd = 750 ohm: gm*(Rd || 1/gds) = 1.6, the inverting high-frequency gain before peaking.
* - Lf = 13 nH: the dominant zero (16) at 4.4 GHz (right half plane: the high-frequency path
*   is the inverting common source).
* - Lg = 10 nH, k = 0.33: M = 3.76 nH, M/Lf = 0.29 as the reference (180 pH / 625 pH); the
*   transformer's positive feedback lowers the damping of the pole pair.
* - Cdx = 60 fF: the pole pair (18) at 4.9 GHz, just below Nyquist (the transistor's own
*   capacitances are below 1 fF).
* - Cgx = 24 fF: Lg with the gate capacitance at 10 GHz, a second pair above Nyquist.
* - Rf = 7 kohm: the damping (17) 0.18 (the sizing gives 7.3 kohm; zeta moves by 0.003 per
*   10 % of Rf). Bounds at tt: Rf/Rf_min (26) 5.4, M_max/M (27) 2.0.
* Figures (the CI run of 15aedce, the blocks bench's bench/frontend.py in circuit, tt/ss/ff):
* boost 14.8/9.8/16.4 dB (boost_db), return loss 16.2/16.0/12.8 dB (rl_db), budget error
* 0.06/0.05/0.04 dB (budget_error_db), Rf/Rf_min 5.4/6.1/5.0 (rf_over_min), M_max/M
* 2.0/2.4/1.8 (m_max_over_m).
* - cw on every local net (outputs, gates, inductor-resistor midpoints).
.subckt ctle inp inn outp outn vdd vss wscale=1 lf=13n lg=10n kc=0.33 rf=7k rd=750 cdx=60f
+ cgx=24f
* side p
Rdp vdd outp {rd*rscale}
N1p outp gp vss vss nmos_lvt l=20n nfin=22
Lfp outp xfp {lf*lscale}
Rsfp xfp inp {(0.90/0.85)*6.28319*6e9*lf/10*rscale}
Rfp outp inp {rf*rscale}
Rsgp inp xgp {(0.90/0.85)*6.28319*6e9*lg/10*rscale}
Lgp xgp gp {lg*lscale}
Kp Lfp Lgp {kc}
Cdxp outp vss {cdx*cscale}
Cgxp gp vss {cgx*cscale}
* side n
Rdn vdd outn {rd*rscale}
N1n outn gn vss vss nmos_lvt l=20n nfin=22
Lfn outn xfn {lf*lscale}
Rsfn xfn inn {(0.90/0.85)*6.28319*6e9*lf/10*rscale}
Rfn outn inn {rf*rscale}
Rsgn inn xgn {(0.90/0.85)*6.28319*6e9*lg/10*rscale}
Lgn xgn gn {lg*lscale}
Kn Lfn Lgn {kc}
Cdxn outn vss {cdx*cscale}
Cgxn gn vss {cgx*cscale}
* wire load on each local net
Cw_outp outp vss {cw*wscale}
Cw_outn outn vss {cw*wscale}
Cw_gp gp vss {cw*wscale}
Cw_gn gn vss {cw*wscale}
Cw_xfp xfp vss {cw*wscale}
Cw_xfn xfn vss {cw*wscale}
Cw_xgp xgp vss {cw*wscale}
Cw_xgn xgn vss {cw*wscale}
.ends ctle
