* Behavioural stand-in: toggle flip-flop, cleared while rst is high
.subckt rx_div2 vdd vss clk clkb q qb rst
Bd d vss V = v(rst) > v(vdd)/2 ? 0 : v(qb)
Xff d clk q vdd vss bdff
Bqb qb vss V = v(vdd) - v(q)
.ends rx_div2
