rx_div2 alone: toggle rate sweep, clock-to-q and clock input load

Vdd vdd 0 {vdd}
.param per = 1n

* clock, 50 ps 10-90 % edges through 50 ohm
Vck sck 0 PULSE(0 {vdd} 0.2n 62.5p 62.5p {per/2 - 62.5p} {per})
Rck sck clk 50
Vckb sckb 0 PULSE({vdd} 0 0.2n 62.5p 62.5p {per/2 - 62.5p} {per})
Rckb sckb clkb 50
Vrst srst 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
Rrst srst rst 1k

* divider with the second DIV4 stage and wire on q, clk250 on qb
Xdut vdd 0 clk clkb q qb rst rx_div2
Xnext vdd 0 q qb q2 q2b rst rx_div2
Cq q 0 20f $ two ld inputs and wire, estimate
Cqb qb 0 65f $ three clk250 inputs and the logic, estimate

.control
set num_threads=1
define dif(x) (x[1,length(x)-1] - x[0,length(x)-2])
define pmod(a, p) (a - p * floor(a / p))
let fmax_ghz = 0
let broken = 0
let tcq_ps = -1
let cin_ff = -1
foreach f 1.0 1.2 1.6 2.0 2.4 2.8 3.2 3.6 4.0 4.5 5.0
  let p = 1e-9 / $f
  alterparam per = $&p
  reset
  let tstop = 50 * p
  tran 1p $&tstop 0 10p
  linearize v(clk) v(q) v(vdd) i(vck)
  let vh = mean(v(vdd)) / 2
  let tt = time[1,length(time)-1]
  let win = tt ge 20 * p
  let nclk = mean((dif(v(clk) gt vh) gt 0.5) * win) * length(win)
  let nq = mean((dif(v(q) gt vh) gt 0.5) * win) * length(win)
  let ok = abs(2 * nq - nclk) le 1
  if ok and broken eq 0
    let fmax_ghz = $f
  else
    let broken = 1
  end

* clock-to-q and clock input charge at 1.2 GHz
  if $f eq 1.2
    let tci = vecmin(tt + (1 - (dif(v(clk) gt vh) gt 0.5) * win))
    let e = abs(dif(v(q) gt vh)) * win
    let tcq_ps = vecmax(pmod(tt - tci, p) * e) * 1e12
    let hw = (time ge tci - 0.1e-9) * (time le tci + p / 2 - 0.1e-9)
    let cin_ff = -mean(i(vck) * hw) * length(hw) * (time[1] - time[0]) / (2 * vh) * 1e15
  end
  destroy all
end
echo "fmax_ghz = $&fmax_ghz"
echo "tcq_ps = $&tcq_ps"
echo "clk_load_ff = $&cin_ff"
.endc
.end
