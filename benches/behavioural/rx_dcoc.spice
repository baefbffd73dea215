* Behavioural stand-in: no correction current, so fast changes nothing
.subckt rx_dcoc vdd vss senp senn fbp fbn nb fast
Rp senp senn 1G
Rf fbp fbn 1G
Rfast fast vss 1G
.ends rx_dcoc
