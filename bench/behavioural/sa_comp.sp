* Behavioural stand-in of sa_comp: while ck is high the output follows the sign of
* (inp - inn) - (rp - rn) + trim, while ck is low it holds (the SR latch); the trim adds
* 2 mV a step about code 16.
.subckt sa_comp inp inn rp rn ck t0 t1 t2 t3 t4 q qb vdd vss wscale=1
Bc c vss V = {vdd}*(0.5+0.5*tanh(2000*(V(inp)-V(inn)-V(rp)+V(rn) + 0.002*((0.5+0.5*tanh(50*(V(t0)-0.35))) + 2*(0.5+0.5*tanh(50*(V(t1)-0.35))) + 4*(0.5+0.5*tanh(50*(V(t2)-0.35))) + 8*(0.5+0.5*tanh(50*(V(t3)-0.35))) + 16*(0.5+0.5*tanh(50*(V(t4)-0.35))) - 16))))
Rc c cf 1k
Ccf cf vss 2f
Ss cf h ck vss swck
Ch h vss 5f
Eq q vss h vss 1
Bqb qb vss V = {vdd} - V(h)
.model swck sw vt=0.35 vh=0.02 ron=300 roff=1e12
.ends sa_comp
