* Behavioural D flip-flop for the stand-ins: master tracks while clk is low, slave while clk is high
.subckt bdff d clk q vdd vss
.model bdff_sw sw vt={vdd/2} vh=0.05 ron=100 roff=1e12
Smaster d master clkn vss bdff_sw
Cmaster master vss 10f
Bclkn clkn vss V = v(vdd) - v(clk)
Bmbuf mbuf vss V = v(master)
Sslave mbuf slave clk vss bdff_sw
Cslave slave vss 10f
Bq qraw vss V = v(vdd) * (1 + tanh(40 * (v(slave) - v(vdd) / 2))) / 2
Rq qraw q 1k
Cq q vss 10f
.ends bdff
