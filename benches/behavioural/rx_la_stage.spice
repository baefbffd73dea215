* Behavioural stand-in: gain 1.3, tanh limit 500 mVppd, one pole at 5 GHz, current into the outputs sums
.subckt rx_la_stage vdd vss inp inn outp outn nb
Bd d vss V = 0.25 * tanh(1.3 * (v(inp) - v(inn)) / 0.25)
Rd d dl 1k
Cd dl vss {1/(2*3.14159*5e9*1k)}
Bp pp vss V = v(vdd) - 0.3 + v(dl)/2
Bn nn vss V = v(vdd) - 0.3 - v(dl)/2
Rp pp outp 1
Rn nn outn 1
Iload vdd vss 1.5m
.ends rx_la_stage
