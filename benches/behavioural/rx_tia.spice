* Behavioural stand-in: 2 kohm transimpedance, two poles at 2.5 GHz, 60 ohm input
.subckt rx_tia vdd vss in out nb
Rin in sense 60
Vsense sense vbias 0
Vbias vbias vss 0.6
Bz z1 vss V = 2000 * (i(Vsense) - 60u)
Rp1 z1 p1 1k
Cp1 p1 vss {1/(2*3.14159*2.5e9*1k)}
Bp1 p1b vss V = v(p1)
Rp2 p1b p2 1k
Cp2 p2 vss {1/(2*3.14159*2.5e9*1k)}
Bout out vss V = 1.0 + v(p2)
Iload vdd vss 2m
.ends rx_tia
