* clkbuf: non-inverting 4-stage CMOS inverter chain from a bench clock phase to one load.
* Topology: ckin -> inv(nf1) -> n1 -> inv(nf2) -> n2 -> inv(nf3) -> n3 -> inv(nf4) -> ckout.
* Each inverter has equal fin counts for the PMOS and NMOS (ASAP7 pmos_slvt drives ~0.9x an
* nmos_slvt fin, so equal fins give near-equal rise and fall); slvt for speed at ss.
* Sizes are instance parameters, a stage fan-out of about 2.5-3 into the load; the input is an
* ideal bench phase, so nf1 is small. Defaults (2 4 8 16) are the lane's demux4 ck set.
* nf3n (0: the same as nf3) sets the third stage's NMOS alone. A weak N3n pulls n3 down
* slowly, so ckout's rising edge comes later while its falling edge (n3 pulled up by N3p) keeps
* its delay: the track-and-hold chains use it so that each th starts to track only after the
* other bank's switch has stopped (non-overlapping clocks, issue 14).
* Sets for the lane (50 % delay after the ideal phase edge, tt / ss / ff):
*   th         4 8 12 24  one th of issue 20 falls 12.7 / 15.8 / 11.2 ps, rises 18.6 / 22.6 / 16.4 ps;
*              nf3n=4     (transmission    20-80 % edge 4.3 ps at tt (17.1 / 24.3 ps at ss with
*                         gate; the lane's  wire_th=2; bench/th_margin.py's deck, helper runs
*                         set)              i20-th run_k4_*, read from its raw files). Before it:
*              2 4 10 24  one NMOS th       falls 16.8 / 21.1 / 14.4 ps; 20-80 % edge 3.9 ps (tt, 5 fF)
*              nf3n=4     (~4 fF)           falls as above; rises about 5 ps later than it falls,
*                                           which leaves a gap of 5.1 / 4.6 / 5.0 (4.8 at ss with wire_th=2)
*                                           ps (tt / ss / ff) between one bank's switch stopping
*                                           and the other's starting, and costs 5.2 ps of track
*                                           time (81.6 to 76.4 ps at tt): bench/th_margin.py's
*                                           th_overlap_ps and th_track_ps (its standalone runs
*                                           on the lane of this change, issue 14). nf3n=2 gave
*                                           a 12.7 ps gap and 68.3 ps of track at tt
*   sa_comp    2 6 2 24   seven sa_comp     rises 27.1 / 33.3 / 23.5 ps (8 fF lumped); on the real
*                         (~8 fF)           NMOS th and sa_comp 10.2 / 11.7 / 9.4 ps after the th
*                                           clock falls (9.4 ps at ss with wire_th=2); 13.6 ps at
*                                           tt with issue 20's th on 4 8 12 24 (tests/test_digital.py
*                                           real_loads at tt, deck digital_clock_loads), whose
*                                           switch devices stop 10.1 ps before it (th.sp): the hold
*                                           begins first. The 2-fin third stage is the delay.
*   demux4 ck  2 4 8 16   demux4's clkbuf   rises 13.5 / 16.6 / 11.7 ps
*   clkdiv4 ck 1 2 4 8    2 flops           rises 16.3 / 20.3 / 13.9 ps
*   inside demux4, 1 8 1 16 into its 12 shift flops: rises 36.5 / 43.6 / 32.4 ps after its
*   input (the 1-fin third stage into 16 fins is the delay); inside clkdiv4, 1 4 1 10 then
*   2 4 2 10 (issue 14: the divider's and the output register's hold, spice/clkdiv4.sp):
*   delay stages, small stages into 10-fin stages.
* (decks tests/cases/digital_clockplan.sp and digital_clock_loads.sp)
* Each local net (n1 n2 n3 ckout) carries {cw*wscale} to vss.
.subckt clkbuf ckin ckout vdd vss nf1=2 nf2=4 nf3=8 nf4=16 nf3n=0 wscale=1
N1p n1 ckin vdd vdd pmos_slvt l=20n nfin={nf1}
N1n n1 ckin vss vss nmos_slvt l=20n nfin={nf1}
N2p n2 n1 vdd vdd pmos_slvt l=20n nfin={nf2}
N2n n2 n1 vss vss nmos_slvt l=20n nfin={nf2}
N3p n3 n2 vdd vdd pmos_slvt l=20n nfin={nf3}
N3n n3 n2 vss vss nmos_slvt l=20n nfin={nf3n>0 ? nf3n : nf3}
N4p ckout n3 vdd vdd pmos_slvt l=20n nfin={nf4}
N4n ckout n3 vss vss nmos_slvt l=20n nfin={nf4}
Cw1 n1 vss {cw*wscale}
Cw2 n2 vss {cw*wscale}
Cw3 n3 vss {cw*wscale}
Cw4 ckout vss {cw*wscale}
.ends clkbuf
