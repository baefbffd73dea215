TIA noise bench: output noise to 1.5 GHz over the 100 MHz transimpedance

.include benches/fixtures.spice

* supply, bias and reference
Vdd vdd 0 {vdd}
Xbias vdd 0 iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi rx_bias
Xref iref 0 iref_source

* photodiode and TIA
Iph 0 iph DC 60u AC 1
Xpd iph in 0 pd_model
Xtia vdd 0 in out nb_tia rx_tia

* load as in the lane: S2D in operation, its outputs on the first LA stage
Xs2d vdd 0 out 0 s2d_p s2d_n nb_s2d rx_s2d
Xla1 vdd 0 s2d_p s2d_n la1_p la1_n nb_la rx_la_stage

.control
set num_threads=1

* The fixture's 1 ohm sense and transit resistors are modelling aids, not devices.
* Their thermal noise would add about 180 pA/rtHz at the input, so it is switched off.
alter @r.xpd.rsense[noisy] = 0
alter @r.xpd.rtransit[noisy] = 0

* transimpedance from the photocurrent at 100 MHz
op
ac lin 1 1e8 1e8
let ztm = mag(v(out))
set ztval = "$&ztm"

noise v(out) Iph dec 20 10 1.5e9
let irn = onoise_total / $ztval
let irnua = irn * 1e6
let onuv = onoise_total * 1e6
if irn > 0
  echo "zt_ohm = $ztval"
  echo "onoise_uv = $&onuv"
  echo "irn_ua = $&irnua"
else
  echo "ERROR: noise integration failed"
end
.endc
.end
