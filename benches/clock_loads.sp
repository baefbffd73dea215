Clock-input charge of each load on clk_i and clk_ib, as an equivalent capacitance

* 1 GHz rail-to-rail clocks, 50 ps 10-90 % edges like the CML-to-CMOS output; one source a load
.param tck = 1n
.param tdel = 0.2n
Vs_slicer cks 0 PULSE(0 {vdd} {tdel} 62.5p 62.5p 437.5p {tck})
Vs_des4 ckd 0 PULSE(0 {vdd} {tdel} 62.5p 62.5p 437.5p {tck})
Vs_div2 ckv 0 PULSE(0 {vdd} {tdel} 62.5p 62.5p 437.5p {tck})
Vs_edly ckeb 0 PULSE(0 {vdd} {tdel} 62.5p 62.5p 437.5p {tck})
Vs_ref ckr 0 PULSE(0 {vdd} {tdel} 62.5p 62.5p 437.5p {tck})
Vdd vdd 0 {vdd}

* known load, read back by the same measure
Cref ckr 0 30f

* data slicer at the LA output level, 20 mV apart, mid trim code
Vcm vcm 0 1.45
Vdp vcm inp 10m
Vdn inn vcm 10m
Xs vdd 0 inp inn cks vdd 0 0 0 0 0 0 qs qsb rx_slicer lsb=1m

* DES4 with a load every fourth cycle and its word clock, as in the lane
Vld ld 0 PULSE(0 {vdd} {tdel + 0.6n} 62.5p 62.5p 937.5p {4*tck})
Vc250 c250 0 PULSE(0 {vdd} {tdel + 0.3n} 62.5p 62.5p {2*tck - 62.5p} {4*tck})
Vdin din 0 PULSE(0 {vdd} {tdel + 0.4n} 62.5p 62.5p {3*tck - 62.5p} {7*tck})
Xd vdd 0 din ckd ld c250 dq3 dq2 dq1 dq0 rx_des4

* first DIV4 stage after reset, q loaded as in the lane (second stage clock and one ld)
Vrst rst 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
Xv vdd 0 ckv 0 vq vqb rst rx_div2
Cvq vq 0 30f $ second stage clk and one DES4 ld, estimate

* error-slicer delay with its slicer
Xe vdd 0 ckeb cke rx_edly
Xse vdd 0 inp inn cke vdd 0 0 0 0 0 0 qe qeb rx_slicer lsb=5m

.control
set num_threads=1
tran 2p 14.2n 10n 5p
* charge drawn over four rising halves and returned over four falling halves, after settling
let t1 = 10n
let vd = v(vdd)[0]
let failed = 0
foreach name slicer des4 div2 edly ref
  let qr = 0
  let qf = 0
  let k = 0
  while k < 4
    let ta = t1 + k*1n + 0.15n
    let tb = ta + 0.5n
    let tc = tb + 0.5n
    let qa = 1
    let qb = 1
    meas tran qa integ i(vs_$name) from=$&ta to=$&tb
    meas tran qb integ i(vs_$name) from=$&tb to=$&tc
    if qa = 1
      let failed = failed + 1
    end
    if qb = 1
      let failed = failed + 1
    end
    let qr = qr - qa
    let qf = qf + qb
    let k = k + 1
  end
  let cr = qr/(4*vd)/1f
  let cf = qf/(4*vd)/1f
  let c_$name = cr
  if cf > cr
    let c_$name = cf
  end
  echo c_$name rise $&cr fall $&cf
end
* a failed measure keeps its old value, so a charge of exactly 1 C marks one
if failed > 0
  echo $&failed charge measures failed
  quit 1
end
if abs(c_ref - 30) > 0.3
  echo the 30 fF reference reads $&c_ref fF
  quit 1
end
echo c_slicer_ff = $&c_slicer
echo c_des4_ff = $&c_des4
echo c_div2_ff = $&c_div2
echo c_edly_ff = $&c_edly
echo c_ref_ff = $&c_ref
.endc
.end
