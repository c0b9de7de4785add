* Behavioural stand-in of ctle: a linear CTLE with unity DC gain, one zero and two poles per
* side, H(s) = (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)); fz = 1.2 GHz, fp1 = 8 GHz, fp2 = 12 GHz
* (11 dB at 6 GHz over DC). It sets the input common mode to 0.40 V through 80 ohm per side,
* roughly the input conductance of the transistor stage.
.subckt ctle inp inn outp outn vdd vss wscale=1
Vcm cm vss 0.40
Rip inp cm 80
Rin inn cm 80
* side p: buffer, passive zero-pole network R1 || C1 into R2, gain back to unity at DC
Ebp xp vss inp cm 1
R1p xp yp 1k
C1p xp yp {1/(6.2832*1.2e9*1k)}
R2p yp vss {1k/(8e9/1.2e9-1)}
Egp zp vss yp vss {8e9/1.2e9}
R3p zp wp 1k
C3p wp vss {1/(6.2832*12e9*1k)}
Eop outp cm wp vss 1
Ebn xn vss inn cm 1
R1n xn yn 1k
C1n xn yn {1/(6.2832*1.2e9*1k)}
R2n yn vss {1k/(8e9/1.2e9-1)}
Egn zn vss yn vss {8e9/1.2e9}
R3n zn wn 1k
C3n wn vss {1/(6.2832*12e9*1k)}
Eon outn cm wn vss 1
.ends ctle
