* clkbuf: non-inverting 4-stage CMOS inverter chain from a bench clock phase to one load.
* Ports: ckin (an ideal bench phase, or a clock inside a parent), ckout, vdd, vss; instance
* parameters nf1..nf4 (fins of each stage, PMOS = NMOS), nf3n (0: the same as nf3) and wscale
* (scales cw on each local net, n1 n2 n3 ckout).
* Topology: ckin -> inv(nf1) -> n1 -> inv(nf2) -> n2 -> inv(nf3) -> n3 -> inv(nf4) -> ckout.
* Each inverter has equal fin counts for the PMOS and NMOS (ASAP7 pmos_slvt drives ~0.9x an
* nmos_slvt fin, so equal fins give near-equal rise and fall); slvt for speed at ss.
* Sizes are instance parameters, a stage fan-out of about 2.5-3 into the load; the input is an
* ideal bench phase, so nf1 is small. Defaults (2 4 8 16) are the lane's demux4 ck set.
* nf3n sets the third stage's NMOS alone. A weak N3n pulls n3 down slowly, so ckout's rising
* edge comes later while its falling edge (n3 pulled up by N3p) keeps its delay: the
* track-and-hold chains use it so that each th starts to track only after the other bank's
* switch has stopped (non-overlapping clocks).
* Sets for the lane (spice/rafter_lane.sp; figures tt / ss / ff, in brackets ss with
* wire_th = 2):
*   th         4 8 12 24 nf3n=4, one th: in the CI run of 15aedce (the blocks bench's
*              bench/th_margin.py, the lane bench's at wire_th = 2) the gap between one
*              bank's switch stopping and the other's starting is 4.73 / 3.64 / 4.55 ps
*              (3.83), the track time 74.7 / 74.8 / 75.8 ps (74.4) (th_overlap_ps,
*              th_track_ps).
*   sa_comp    2 6 2 24, seven sa_comp (~8 fF): the 2-fin third stage is the delay that puts
*              the comparators' edge after the hold edge: the comparator clock rises 10.0 /
*              10.7 / 9.4 ps (9.0) after the later th switch device stops (the same run).
*   demux4 ck  2 4 8 16 into demux4's own clkbuf; clkdiv4 ck 1 2 4 8 into 2 flops.
*   inside demux4, 1 8 1 16 into its 12 shift flops (the 1-fin third stage into 16 fins is
*   the delay); inside clkdiv4, 1 4 1 10 then 2 4 2 10 (spice/clkdiv4.sp): delay stages,
*   small stages into 10-fin stages. 20-80 % edges at the flops' clock pins in the CI run of
*   15aedce (bench/tspc_margin.py, tspc_edge_*): demux4 ckd 10.1 / 12.9 / 8.9 ps, ckw 5.8 /
*   7.6 / 5.0 ps.
* Decks: tests/cases/digital_clockplan.sp and digital_clock_loads.sp (tests/test_digital.py,
* at tt, or at each corner of RAFTER_DIGITAL_CORNERS) check the plan's order and its
* non-overlap. Each set's delays as measured while it was chosen, and the sets tried:
* doc/design/clkbuf.md.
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
