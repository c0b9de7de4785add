* Behavioural stand-in of tspc_dff: a master-slave pair of ideal switches and capacitors,
* master open while ck is low, slave while ck is high: rising-edge flop.
.subckt tspc_dff d ck q qb vdd vss wscale=1
Sm d m vss ck swlo
Cm m vss 2f
Em mb vss m vss 1
Ss mb s ck vss swhi
Cs s vss 2f
Bq qx vss V = {vdd}*(0.5+0.5*tanh(50*(V(s)-0.5*{vdd})))
Bqb qbx vss V = {vdd}*(1-(0.5+0.5*tanh(50*(V(s)-0.5*{vdd}))))
Rq qx q 1k
Cq q vss 1f
Rqb qbx qb 1k
Cqb qb vss 1f
.model swhi sw vt=0.35 vh=0.02 ron=300 roff=1e12
.model swlo sw vt=-0.35 vh=0.02 ron=300 roff=1e12
.ends tspc_dff
