* Behavioural stand-in of rx_term: the same ideal passives as the product block.
.subckt rx_term padp padn vss wscale=1
Rp padp ct {50*rscale}
Rn padn ct {50*rscale}
Cpp padp vss {150f*cscale}
Cpn padn vss {150f*cscale}
Cct ct vss {2p*cscale}
.ends rx_term
