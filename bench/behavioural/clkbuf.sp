* Behavioural stand-in of clkbuf: a limiting buffer with ~5 ps edges and ~8 ps delay.
.subckt clkbuf ckin ckout vdd vss wscale=1 nf1=1 nf2=2 nf3=4 nf4=8
Bl l vss V = {vdd}*(0.5+0.5*tanh((V(ckin)-0.5*{vdd})*30))
Rl l m 1k
Cl m vss 3f
Bo o vss V = {vdd}*(0.5+0.5*tanh((V(m)-0.5*{vdd})*30))
Ro o ckout 100
Co ckout vss 10f
.ends clkbuf
