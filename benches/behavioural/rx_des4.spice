* Behavioural stand-in: shift on clk1g, ld sampled on the falling clk1g edge loads on the next rising edge,
* q out on the falling clk250 edge
.subckt rx_des4 vdd vss din clk1g ld clk250 q3 q2 q1 q0
Bclkn clkn vss V = v(vdd) - v(clk1g)
Xldf ld clkn ldf vdd vss bdff
Xs0 din clk1g s0 vdd vss bdff
Xs1 s0 clk1g s1 vdd vss bdff
Xs2 s1 clk1g s2 vdd vss bdff
Bl3 l3 vss V = v(ldf) > v(vdd)/2 ? v(din) : v(p3)
Bl2 l2 vss V = v(ldf) > v(vdd)/2 ? v(s0) : v(p2)
Bl1 l1 vss V = v(ldf) > v(vdd)/2 ? v(s1) : v(p1)
Bl0 l0 vss V = v(ldf) > v(vdd)/2 ? v(s2) : v(p0)
Xp3 l3 clk1g p3 vdd vss bdff
Xp2 l2 clk1g p2 vdd vss bdff
Xp1 l1 clk1g p1 vdd vss bdff
Xp0 l0 clk1g p0 vdd vss bdff
Bclk250n clk250n vss V = v(vdd) - v(clk250)
Xo3 p3 clk250n q3 vdd vss bdff
Xo2 p2 clk250n q2 vdd vss bdff
Xo1 p1 clk250n q1 vdd vss bdff
Xo0 p0 clk250n q0 vdd vss bdff
.ends rx_des4
