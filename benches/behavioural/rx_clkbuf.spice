* Behavioural stand-in: CML buffers, 400 mVppd, one pole at 1.5 GHz for near-sinusoidal edges
.subckt rx_clkbuf vdd vss ck0 ck90 ck180 ck270 ip in qp qn nb
Bi di vss V = 0.2 * tanh(4 * (v(ck0) - v(ck180)))
Bq dq vss V = 0.2 * tanh(4 * (v(ck90) - v(ck270)))
Ri di dil 1k
Ci dil vss {1/(2*3.14159*1.5e9*1k)}
Rq dq dql 1k
Cq dql vss {1/(2*3.14159*1.5e9*1k)}
Bip ip vss V = v(vdd) - 0.3 + v(dil)
Bin in vss V = v(vdd) - 0.3 - v(dil)
Bqp qp vss V = v(vdd) - 0.3 + v(dql)
Bqn qn vss V = v(vdd) - 0.3 - v(dql)
Rck0 ck0 vss 100k
Rck90 ck90 vss 100k
Rck180 ck180 vss 100k
Rck270 ck270 vss 100k
Iload vdd vss 2m
.ends rx_clkbuf
