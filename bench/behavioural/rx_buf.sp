* Behavioural stand-in of rx_buf: differential gain 1 with a soft limit at +-0.3 V, one pole
* at 15 GHz, output common mode 0.40 V, 300 ohm output resistance per side.
.subckt rx_buf inp inn outp outn vbn vdd vss wscale=1
Bd d vss V = 0.3*tanh((V(inp)-V(inn))/0.3)
Rd d dl 1k
Cd dl vss {1/(6.2832*15e9*1k)}
Ep op vss vol='0.40 + 0.5*V(dl)'
En on vss vol='0.40 - 0.5*V(dl)'
Rop op outp 300
Ron on outn 300
.ends rx_buf
