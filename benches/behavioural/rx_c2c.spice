* Behavioural stand-in: a comparator with 30 ps edges
.subckt rx_c2c vdd vss inp inn out
Bo o vss V = v(vdd) * (1 + tanh(30 * (v(inp) - v(inn)))) / 2
Ro o out 1k
Co out vss 10f
Iload vdd vss 0.5m
.ends rx_c2c
