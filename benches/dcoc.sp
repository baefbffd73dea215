DCOC settling after a change of cal: the S2D's pair swap and its pair step, light held at its mean

.include benches/fixtures.spice
.param step=15.9m calon=0 pair=0 tedge=0.2u hold=12u

* supply, bias and reference
Vdd vdd 0 {vdd}
Xbias vdd 0 iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi rx_bias
Xref iref 0 iref_source

* photocurrent at the PRBS7 mean
Iph 0 iph DC 60.39u
Xpd iph in 0 pd_model

* cal rises at tedge and falls a hold later
* The S2D's two pairs match here, so the mismatch between them, the largest of 20 samples at tt, is added as an
* ideal step at the S2D output at the instant of each swap. calon and pair hold the cal = 1 state for the op.
Vcal cal 0 PWL(0 {vdd*calon} {tedge} {vdd*calon} {tedge+50p} {vdd} {tedge+hold} {vdd} {tedge+hold+50p} 0)
Vpair s2d_q s2d_p PWL(0 {pair} {tedge} {pair} {tedge+50p} {step} {tedge+hold} {step} {tedge+hold+50p} 0)

* front end as in rx_lane
Xtia vdd 0 in tia_out nb_tia rx_tia
Xs2d vdd 0 tia_out cal s2d_p s2d_n nb_s2d rx_s2d
Xla1 vdd 0 s2d_q s2d_n la1_p la1_n nb_la rx_la_stage
Xla2 vdd 0 la1_p la1_n la2_p la2_n nb_la rx_la_stage
Xla3 vdd 0 la2_p la2_n vsp vsn nb_la rx_la_stage
Xdcoc vdd 0 vsp vsn la1_p la1_n nb_dcoc rx_dcoc
Cw_vsp vsp 0 20f $ wire load, LA to three slicers
Cw_vsn vsn 0 20f $ wire load, LA to three slicers

* three slicers as the load, clock low
Vclk clk 0 0
Vhi hi 0 {vdd}
Xslc_d0 vdd 0 vsp vsn clk hi 0 0 0 0 0 0 q0 qb0 rx_slicer lsb=1m
Xslc_d1 vdd 0 vsp vsn clk hi 0 0 0 0 0 0 q1 qb1 rx_slicer lsb=1m
Xslc_e vdd 0 vsp vsn clk hi 0 0 0 0 0 0 qe qbe rx_slicer lsb=5m

.options method=gear klu

.control
set fails = 0
set edge_names = ( rise fall )

* settled offsets at the slicer, cal = 0 and cal = 1 with the pair step
* Values that later plots read are carried in variables, since a vector belongs to its plot.
op
let low = v(vsp) - v(vsn)
set settled_low = "$&low"
alterparam calon = 1
alterparam pair = 15.9m
reset
op
let high = v(vsp) - v(vsn)
set settled_high = "$&high"
let residual = (high - $settled_low) / 15.9m
echo "residual = $&residual"
alterparam calon = 0
alterparam pair = 0
reset

* cal 0 -> 1 at tedge, 1 -> 0 a hold later
tran 2n 24.4u 0 5n
let vd = v(vsp) - v(vsn)
let edges = vector(2)
let edges[0] = 0.2u
let edges[1] = 12.2u
let settled = vector(2)
let settled[0] = $settled_high
let settled[1] = $settled_low
let before = vector(2)
let before[0] = $settled_low
let before[1] = $settled_high
let signs = vector(2)
let signs[0] = 1
let signs[1] = -1
let e = 0
foreach name $edge_names
  let te = edges[e]
  let vset = settled[e]
  let err = abs(vd - vset)
  set from = "$&te"
  let tj = te + 50n
  let tend = te + 12u - 10n
  set at_jump = "$&tj"
  set to = "$&tend"

* jump right after the swap: the open-loop gain per volt of step
  let vj = -1
  meas tran vj find vd at=$at_jump
  let gain = (vj - before[e]) / (signs[e] * 15.9m)

* settling to half a data trim step, the fit over two e-folds, and the offset left at the end of the hold
  let e0 = abs(vj - vset)
  let level1 = e0 / exp(1)
  let level3 = e0 / exp(3)
  set l1 = "$&level1"
  set l3 = "$&level3"
  let tsettle = -1
  let ta = -1
  let tb = -1
  let left = -1
  meas tran tsettle when err=0.5m cross=last from=$from to=$to
  meas tran ta when err=$l1 cross=last from=$from to=$to
  meas tran tb when err=$l3 cross=last from=$from to=$to
  meas tran left find err at=$to
  if (vj = -1) | (tsettle < 0) | (ta < 0) | (tb < 0) | (left < 0)
    echo "ERROR: a measure of the $name edge failed"
    set fails = 1
  else
    if left > 0.25m
      echo "ERROR: the $name edge left $&left V at the end of its hold"
      set fails = 1
    end
    let settle_us = (tsettle - te) * 1e6
    let tau_us = (tb - ta) / 2 * 1e6
    echo "settle_{$name}_us = $&settle_us"
    echo "tau_{$name}_us = $&tau_us"
    echo "gain_{$name} = $&gain"
  end
  let e = e + 1
end

if $fails > 0
  echo "dcoc bench: a measurement failed"
  quit 1
end
.endc
.end
