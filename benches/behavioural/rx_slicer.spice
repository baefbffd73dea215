* Behavioural stand-in: compare inp - inn with (code - 64) lsb, sampled on the rising clk edge
.subckt rx_slicer vdd vss inp inn clk code6 code5 code4 code3 code2 code1 code0 q qb lsb=1m
Bcode thr vss V = {lsb} * ((v(code6) > v(vdd)/2 ? 64 : 0) + (v(code5) > v(vdd)/2 ? 32 : 0) + (v(code4) > v(vdd)/2 ? 16 : 0)
+ + (v(code3) > v(vdd)/2 ? 8 : 0) + (v(code2) > v(vdd)/2 ? 4 : 0) + (v(code1) > v(vdd)/2 ? 2 : 0) + (v(code0) > v(vdd)/2 ? 1 : 0) - 64)
Bcmp dec vss V = v(vdd) * (1 + tanh(2000 * (v(inp) - v(inn) - v(thr)))) / 2
Xff dec clk q vdd vss bdff
Bqb qb vss V = v(vdd) - v(q)
Iload vdd vss 0.1m
.ends rx_slicer
