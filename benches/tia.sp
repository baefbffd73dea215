TIA bench: transimpedance, bandwidth, step response, supply current and output level

.include benches/fixtures.spice

* supply, bias and reference
Vdd vdd 0 {vdd}
Vtia vdd vdd_tia 0
Xbias vdd 0 iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi rx_bias
Xref iref 0 iref_source

* photodiode and TIA
Iph 0 iph DC 60u AC 1
Istep 0 iph PWL(0 0 1n 0 1.02n 10u)
Xpd iph in 0 pd_model
Xtia vdd_tia 0 in out nb_tia rx_tia

* load as in the lane: S2D in operation, its outputs on the first LA stage
Xs2d vdd 0 out 0 s2d_p s2d_n nb_s2d rx_s2d
Xla1 vdd 0 s2d_p s2d_n la1_p la1_n nb_la rx_la_stage

.control
set num_threads=1
set fails = 0

* Z_T and bandwidth at 60, 10 and 110 uA
foreach case 60 10 110
  if $case = 60
    set sfx = ""
  else
    set sfx = "_$case"
  end
  let idc = $case * 1e-6
  alter @iph[dc] = idc
  op
  let vo = v(out)
  let it = i(vtia)
  let vi = v(in)
  echo "vout_v$sfx = $&vo"
  echo "vin_v$sfx = $&vi"
  let itma = it * 1e3
  echo "idd_ma$sfx = $&itma"
  ac dec 50 1e7 2e10
  let zj = vm(out) / vm(xpd.tt)
  let zt = vm(out)
  let z100 = -1
  let zj100 = -1
  let bwj = -1
  let bwt = -1
  meas ac z100 find zt at=1e8
  meas ac zj100 find zj at=1e8
  let thj = zj100 / sqrt(2)
  let tht = z100 / sqrt(2)
  meas ac bwj when zj=thj fall=1
  meas ac bwt when zt=tht fall=1
  let pk = -1
  meas ac pk max zj
  if z100 < 0 | zj100 < 0 | bwj < 0 | bwt < 0 | pk < 0
    echo "ERROR: a measure failed at $case uA"
    set fails = 1
  else
    let bwg = bwj / 1e9
    let bwtg = bwt / 1e9
    let pkdb = 20 * log10(pk / zj100)
    echo "zt_ohm$sfx = $&z100"
    echo "bw_ghz$sfx = $&bwg"
    echo "bw_total_ghz$sfx = $&bwtg"
    echo "peaking_db$sfx = $&pkdb"
  end
end

* step response with the transit pole taken out: 10 uA steps about each level
alter @c.xpd.ctransit[capacitance] = 1e-18
foreach case 60 10 110
  if $case = 60
    set sfx = ""
  else
    set sfx = "_$case"
  end
  let idc = ($case - 5) * 1e-6
  alter @iph[dc] = idc
  tran 1p 6n
  let v0 = -1
  let vmax = -1
  let vfin = -1
  let tr = -1
  meas tran v0 avg v(out) from=0.5n to=1n
  meas tran vmax max v(out) from=1n to=6n
  meas tran vfin avg v(out) from=5n to=6n
  let v10 = v0 + 0.1 * (vfin - v0)
  let v90 = v0 + 0.9 * (vfin - v0)
  let t10 = -1
  let t90 = -1
  meas tran t10 when v(out)=v10 rise=1
  meas tran t90 when v(out)=v90 rise=1
  if vfin < 0 | vmax < 0 | v0 < 0 | t10 < 0 | t90 < 0
    echo "ERROR: a step measure failed at $case uA"
    set fails = 1
  else
    let os = 100 * (vmax - vfin) / (vfin - v0)
    let trps = (t90 - t10) * 1e12
    echo "overshoot_pct$sfx = $&os"
    echo "rise_ps$sfx = $&trps"
  end
end
if $fails = 1
  echo "ERROR: the bench has failed measures"
end
.endc
.end
