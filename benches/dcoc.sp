DCOC settling after a change of cal: the S2D's pair swap and its pair step, light held at its mean

.include benches/fixtures.spice
.param step=15.9m calon=0 pair=0 tedge=0.2u hold=12u fastmode=0 wait=2u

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
Vfast fast 0 PWL(0 0 {tedge} 0 {tedge+50p} {vdd*fastmode} {tedge+wait} {vdd*fastmode} {tedge+wait+50p} 0
+ {tedge+hold} 0 {tedge+hold+50p} {vdd*fastmode} {tedge+hold+wait} {vdd*fastmode} {tedge+hold+wait+50p} 0)
Vpair s2d_q s2d_p PWL(0 {pair} {tedge} {pair} {tedge+50p} {step} {tedge+hold} {step} {tedge+hold+50p} 0)

* front end as in rx_lane
Xtia vdd 0 in tia_out nb_tia rx_tia
Xs2d vdd 0 tia_out cal s2d_p s2d_n nb_s2d rx_s2d
Xla1 vdd 0 s2d_q s2d_n la1_p la1_n nb_la rx_la_stage
Xla2 vdd 0 la1_p la1_n la2_p la2_n nb_la rx_la_stage
Xla3 vdd 0 la2_p la2_n vsp vsn nb_la rx_la_stage
Xdcoc vdd 0 vsp vsn la1_p la1_n nb_dcoc fast rx_dcoc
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

* normal mode, then fast during the first 2 us after each edge
* The fast run holds each state 6 us: the release at 2 us is then followed by 4 us in normal mode.
foreach fast_now 0 1
  if $fast_now = 0
    set mode = normal
    set hold_now = 12u
  else
    set mode = fast
    set hold_now = 6u
  end
  alterparam hold = $hold_now
  alterparam fastmode = $fast_now
  reset
  let stop = 0.4u + 2 * $hold_now
  set stop_now = "$&stop"
  tran 2n $stop_now 0 5n
  let holdv = $hold_now
  let fastv = $fast_now
  let vd = v(vsp) - v(vsn)
  let edges = vector(2)
  let edges[0] = 0.2u
  let edges[1] = 0.2u + holdv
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
    let tj = te + 50n
    let trel = te + 2u
    let tend = te + holdv - 10n
    set from = "$&te"
    set at_jump = "$&tj"
    set release = "$&trel"
    set to = "$&tend"

*   jump 50 ns after the swap, the open-loop gain per volt of step
    let vj = -1
    meas tran vj find vd at=$at_jump
    let gain = (vj - before[e]) / (signs[e] * 15.9m)

*   settling to half a data trim step, the fit over two e-folds, the offset left at the end of the hold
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
      echo "ERROR: a measure of the $name edge in $mode mode failed"
      set fails = 1
    else
      if left > 0.25m
        echo "ERROR: the $name edge in $mode mode left $&left V at the end of its hold"
        set fails = 1
      end
      let settle_us = (tsettle - te) * 1e6
      let tau_us = (tb - ta) / 2 * 1e6
      if fastv = 0
        echo "settle_{$name}_us = $&settle_us"
        echo "tau_{$name}_us = $&tau_us"
        echo "gain_{$name} = $&gain"
      else
        echo "settle_fast_{$name}_us = $&settle_us"
        echo "tau_fast_{$name}_us = $&tau_us"
      end
    end

*   fast mode: overshoot of the first swing, and the kick that the release leaves
    if fastv = 1
      let far = -1
      let kick_low = -1
      let kick_high = -1
      let at_release = -1
      if signs[e] > 0
        meas tran far min vd from=$at_jump to=$release
      else
        meas tran far max vd from=$at_jump to=$release
      end
      meas tran at_release find vd at=$release
      meas tran kick_low min vd from=$release to=$to
      meas tran kick_high max vd from=$release to=$to
      if (far = -1) | (at_release = -1) | (kick_low = -1) | (kick_high = -1)
        echo "ERROR: a fast-mode measure of the $name edge failed"
        set fails = 1
      else
        let overshoot = signs[e] * (vset - far) / e0
        let kick_mv = 1000 * max(abs(kick_low - at_release), abs(kick_high - at_release))
        let release_error_mv = 1000 * max(abs(kick_low - vset), abs(kick_high - vset))
        echo "overshoot_fast_{$name} = $&overshoot"
        echo "release_kick_{$name}_mv = $&kick_mv"
        echo "release_error_{$name}_mv = $&release_error_mv"

*       damping of a second-order loop with that overshoot; without overshoot it is at least critical
        if overshoot > 1e-3
          let damping = -ln(overshoot) / sqrt(pi^2 + ln(overshoot)^2)
        else
          let damping = 1
        end
        echo "damping_fast_{$name} = $&damping"
      end
    end
    let e = e + 1
  end
end

if $fails > 0
  echo "dcoc bench: a measurement failed"
  quit 1
end
.endc
.end
