* Behavioural stand-in of rx_bias: iref into a 17.5 kohm resistor gives vbn = 0.35 V at 20 uA.
.subckt rx_bias iref vbn vdd vss wscale=1
Rb iref vss 17.5k
Rv iref vbn 1
.ends rx_bias
