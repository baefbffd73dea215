* Behavioural stand-in: clk_ib inverted 35 ps late with 30 ps edges, about what the transistor cell gives at tt
.subckt rx_edly vdd vss clkb clk_e
Tdly clkb vss d vss Z0=1k TD=20p
Rterm d vss 1k
Bo o vss V = v(vdd) * (1 - tanh(30 * (v(d) - v(vdd) / 2))) / 2
Ro o clk_e 1k
Co clk_e vss 10f
.ends rx_edly
