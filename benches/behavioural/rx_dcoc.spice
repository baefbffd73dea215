* Behavioural stand-in: no correction current
.subckt rx_dcoc vdd vss senp senn fbp fbn nb
Rp senp senn 1G
Rf fbp fbn 1G
.ends rx_dcoc
