* Behavioural stand-in of ref_ladder: taps 20 mV apart about r4 = 0.40 V (40 mV LSB);
* with cal high every tap equals r4.
.subckt ref_ladder vbn cal r1 r2 r3 r4 r5 r6 r7 vdd vss wscale=1
B1 r1 vss V = 0.40 - 0.06*(1-(0.5+0.5*tanh(50*(V(cal)-0.35))))
B2 r2 vss V = 0.40 - 0.04*(1-(0.5+0.5*tanh(50*(V(cal)-0.35))))
B3 r3 vss V = 0.40 - 0.02*(1-(0.5+0.5*tanh(50*(V(cal)-0.35))))
V4 r4 vss 0.40
B5 r5 vss V = 0.40 + 0.02*(1-(0.5+0.5*tanh(50*(V(cal)-0.35))))
B6 r6 vss V = 0.40 + 0.04*(1-(0.5+0.5*tanh(50*(V(cal)-0.35))))
B7 r7 vss V = 0.40 + 0.06*(1-(0.5+0.5*tanh(50*(V(cal)-0.35))))
.ends ref_ladder
