* Behavioural D flip-flop for the stand-ins: master tracks while clk is low, slave while clk is high.
* The two switches never conduct together (thresholds at 0.35 and 0.65 of vdd), so a toggle loop cannot race.
.subckt bdff d clk q vdd vss
.model bdff_master sw vt={0.65*vdd} vh=0.01 ron=100 roff=1e12
.model bdff_slave sw vt={0.65*vdd} vh=0.01 ron=100 roff=1e12
Bclkn clkn vss V = v(vdd) - v(clk)
Smaster d master clkn vss bdff_master
Cmaster master vss 10f
Bmbuf mbuf vss V = v(master)
Sslave mbuf slave clk vss bdff_slave
Cslave slave vss 10f
Bq qraw vss V = v(vdd) * (1 + tanh(40 * (v(slave) - v(vdd) / 2))) / 2
Rq qraw q 1k
Cq q vss 10f
.ends bdff
