* Behavioural stand-in of th: ideal switches (200 ohm on) into 15 fF hold capacitors;
* tracks while ck is above 0.35 V.
.subckt th inp inn ck outp outn vdd vss wscale=1
Sp inp outp ck vss swth
Sn inn outn ck vss swth
Chp outp vss 15f
Chn outn vss 15f
.model swth sw vt=0.35 vh=0.02 ron=200 roff=1e12
.ends th
