* Behavioural stand-in of therm2bin: the Gray code of spice/therm2bin.sp on b2 b1 b0 (no bubble
* cleanup): b2 = c4, b1 = c2 !c6, b0 = c1 !c3 + c5 !c7.
.subckt therm2bin c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 vdd vss wscale=1
B2 x2 vss V = {vdd}*(0.5+0.5*tanh(50*(V(c4)-0.5*{vdd})))
B1 x1 vss V = {vdd}*(0.5+0.5*tanh(50*(V(c2)-0.5*{vdd})))*(1-(0.5+0.5*tanh(50*(V(c6)-0.5*{vdd}))))
B0 x0 vss V = {vdd}*min(1, (0.5+0.5*tanh(50*(V(c1)-0.5*{vdd})))*(1-(0.5+0.5*tanh(50*(V(c3)-0.5*{vdd})))) + (0.5+0.5*tanh(50*(V(c5)-0.5*{vdd})))*(1-(0.5+0.5*tanh(50*(V(c7)-0.5*{vdd})))))
R2 x2 b2 1k
C2 b2 vss 2f
R1 x1 b1 1k
C1 b1 vss 2f
R0 x0 b0 1k
C0 b0 vss 2f
.ends therm2bin
