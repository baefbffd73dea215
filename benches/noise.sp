Input-referred noise: photodiode network to the slicer input, DC to 1.5 GHz

.include benches/fixtures.spice

* supply, bias and reference
Vdd vdd 0 {vdd}
Xbias vdd 0 iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi rx_bias
Xref iref 0 iref_source

* photodiode and front end
Iph 0 iph DC 60.39u AC 1
Xpd iph in 0 pd_model
Xtia vdd 0 in tia_out nb_tia rx_tia
Xs2d vdd 0 tia_out 0 s2d_p s2d_n nb_s2d rx_s2d
Xla1 vdd 0 s2d_p s2d_n la1_p la1_n nb_la rx_la_stage
Xla2 vdd 0 la1_p la1_n la2_p la2_n nb_la rx_la_stage
Xla3 vdd 0 la2_p la2_n vsp vsn nb_la rx_la_stage
Xdcoc vdd 0 vsp vsn la1_p la1_n nb_dcoc 0 rx_dcoc
Cw_vsp vsp 0 20f $ wire load, LA to three slicers
Cw_vsn vsn 0 20f $ wire load, LA to three slicers

* three slicers as the load, clock low (reset phase), trims at mid-scale
Vclk clk 0 0
Vhi hi 0 {vdd}
Xslc_d0 vdd 0 vsp vsn clk hi 0 0 0 0 0 0 q0 qb0 rx_slicer lsb=1m
Xslc_d1 vdd 0 vsp vsn clk hi 0 0 0 0 0 0 q1 qb1 rx_slicer lsb=1m
Xslc_e vdd 0 vsp vsn clk hi 0 0 0 0 0 0 qe qbe rx_slicer lsb=5m

.control
* transimpedance from the photocurrent to vsp - vsn at 100 MHz
op
ac lin 1 1e8 1e8
let zt = mag(v(vsp) - v(vsn))
set ztval = "$&zt"
echo "zt_ohm = $ztval"

noise v(vsp, vsn) Iph dec 20 10 1.5e9
let irn = onoise_total / $ztval
if irn > 0
  let irnua = irn * 1e6
  let onmv = onoise_total * 1e3
  echo "onoise_mv = $&onmv"
  echo "irn_ua = $&irnua"
else
  echo "ERROR: the noise integration gave no total"
end
.endc
.end
