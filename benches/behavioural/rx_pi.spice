* Behavioural stand-in: I and Q weighted by the thermometer count, polarities flipped
.subckt rx_pi vdd vss ip in qp qn th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 pol_i pol_q op on nb
Bnq nq vss V = (v(th0) > v(vdd)/2 ? 1 : 0) + (v(th1) > v(vdd)/2 ? 1 : 0) + (v(th2) > v(vdd)/2 ? 1 : 0) + (v(th3) > v(vdd)/2 ? 1 : 0) + (v(th4) > v(vdd)/2 ? 1 : 0) + (v(th5) > v(vdd)/2 ? 1 : 0) + (v(th6) > v(vdd)/2 ? 1 : 0) + (v(th7) > v(vdd)/2 ? 1 : 0) + (v(th8) > v(vdd)/2 ? 1 : 0) + (v(th9) > v(vdd)/2 ? 1 : 0) + (v(th10) > v(vdd)/2 ? 1 : 0) + (v(th11) > v(vdd)/2 ? 1 : 0) + (v(th12) > v(vdd)/2 ? 1 : 0) + (v(th13) > v(vdd)/2 ? 1 : 0) + (v(th14) > v(vdd)/2 ? 1 : 0) + (v(th15) > v(vdd)/2 ? 1 : 0)
Bwi wi vss V = (16 - v(nq)) * (v(pol_i) > v(vdd)/2 ? -1 : 1) / 16
Bwq wq vss V = v(nq) * (v(pol_q) > v(vdd)/2 ? -1 : 1) / 16
Bd d vss V = v(wi) * (v(ip) - v(in)) + v(wq) * (v(qp) - v(qn))
Bop op vss V = v(vdd) - 0.3 + v(d)
Bon on vss V = v(vdd) - 0.3 - v(d)
Iload vdd vss 1.5m
.ends rx_pi
