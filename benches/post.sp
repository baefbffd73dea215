* Post-amplifier chain: S2D, three LA stages and DCOC from a TIA stand-in to the slicer inputs
* A PRBS7 of 250 mVpp about 1.0 V at 2 Gb/s (20 ps edges) drives the S2D through 1.5 kohm, the TIA output
* impedance. The pattern starts at its mean after 5 ns, so the RC copy and DCOC start settled.

.param a=0.125 vm={1+a/127}

* bias stand-in: the rx_bias diode at 50 uA
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref nb 50u
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vcal cal 0 0

* TIA stand-in, its output resistance kept noiseless so the noise run sees these stages alone
Vtia tia 0 DC {vm} AC 1 PWL(
+ 0 {vm} 5.000n {vm} 5.020n {vm+a} 8.500n {vm+a} 8.520n {vm-a} 11.500n {vm-a} 11.520n {vm+a} 12.000n {vm+a}
+ 12.020n {vm-a} 14.500n {vm-a} 14.520n {vm+a} 15.500n {vm+a} 15.520n {vm-a} 17.500n {vm-a} 17.520n {vm+a}
+ 18.000n {vm+a} 18.020n {vm-a} 18.500n {vm-a} 18.520n {vm+a} 19.000n {vm+a} 19.020n {vm-a} 20.500n {vm-a}
+ 20.520n {vm+a} 22.500n {vm+a} 22.520n {vm-a} 23.500n {vm-a} 23.520n {vm+a} 24.000n {vm+a} 24.020n {vm-a}
+ 25.500n {vm-a} 25.520n {vm+a} 26.000n {vm+a} 26.020n {vm-a} 26.500n {vm-a} 26.520n {vm+a} 27.500n {vm+a}
+ 27.520n {vm-a} 28.500n {vm-a} 28.520n {vm+a} 30.000n {vm+a} 30.020n {vm-a} 30.500n {vm-a} 30.520n {vm+a}
+ 31.000n {vm+a} 31.020n {vm-a} 31.500n {vm-a} 31.520n {vm+a} 32.000n {vm+a} 32.020n {vm-a} 33.000n {vm-a}
+ 33.020n {vm+a} 35.500n {vm+a} 35.520n {vm-a} 36.000n {vm-a} 36.020n {vm+a} 36.500n {vm+a} 36.520n {vm-a}
+ 38.500n {vm-a} 38.520n {vm+a} 40.000n {vm+a} 40.020n {vm-a} 41.500n {vm-a} 41.520n {vm+a} 42.000n {vm+a}
+ 42.020n {vm-a} 43.000n {vm-a} 43.020n {vm+a} 43.500n {vm+a} 43.520n {vm-a} 44.500n {vm-a} 44.520n {vm+a}
+ 45.500n {vm+a} 45.520n {vm-a} 46.000n {vm-a} 46.020n {vm+a} 47.000n {vm+a} 47.020n {vm-a} 47.500n {vm-a}
+ 47.520n {vm+a} 48.000n {vm+a} 48.020n {vm-a} 48.500n {vm-a} 48.520n {vm+a} 49.500n {vm+a} 49.520n {vm-a}
+ 50.000n {vm-a} 50.020n {vm+a} 52.000n {vm+a} 52.020n {vm-a} 52.500n {vm-a} 52.520n {vm+a} 53.500n {vm+a}
+ 53.520n {vm-a} 55.000n {vm-a} 55.020n {vm+a} 56.000n {vm+a} 56.020n {vm-a} 56.500n {vm-a} 56.520n {vm+a}
+ 57.000n {vm+a} 57.020n {vm-a} 58.000n {vm-a} 58.020n {vm+a} 58.500n {vm+a} 58.520n {vm-a} 59.000n {vm-a}
+ 59.020n {vm+a} 60.500n {vm+a} 60.520n {vm-a} 61.000n {vm-a} 61.020n {vm+a} 62.500n {vm+a} 62.520n {vm-a}
+ 63.500n {vm-a} 63.520n {vm+a} 64.500n {vm+a} 64.520n {vm-a} 65.500n {vm-a} 65.520n {vm+a} 66.000n {vm+a}
+ 66.020n {vm-a} 66.500n {vm-a} 66.520n {vm+a} 67.000n {vm+a} 67.020n {vm-a} 67.500n {vm-a} 67.520n {vm+a}
+ 68.000n {vm+a} 68.020n {vm-a} 68.500n {vm-a} 68.520n {vm+a} 72.000n {vm+a} 72.020n {vm-a} 75.000n {vm-a}
+ 75.020n {vm+a} 75.500n {vm+a} 75.520n {vm-a} 78.000n {vm-a} 78.020n {vm+a} 79.000n {vm+a} 79.020n {vm-a}
+ 81.000n {vm-a} 81.020n {vm+a} 81.500n {vm+a} 81.520n {vm-a} 82.000n {vm-a} 82.020n {vm+a} 82.500n {vm+a}
+ 82.520n {vm-a} 84.000n {vm-a} 84.020n {vm+a} 86.000n {vm+a} 86.020n {vm-a} 87.000n {vm-a} 87.020n {vm+a}
+ 87.500n {vm+a} 87.520n {vm-a} 89.000n {vm-a} 89.020n {vm+a} 89.500n {vm+a} 89.520n {vm-a} 90.000n {vm-a}
+ 90.020n {vm+a} 91.000n {vm+a} 91.020n {vm-a} 92.000n {vm-a} 92.020n {vm+a} 93.500n {vm+a} 93.520n {vm-a}
+ 94.000n {vm-a} 94.020n {vm+a} 94.500n {vm+a} 94.520n {vm-a} 95.000n {vm-a} 95.020n {vm+a} 95.500n {vm+a}
+ 95.520n {vm-a} 96.500n {vm-a} 96.520n {vm+a} 99.000n {vm+a} 99.020n {vm-a} 99.500n {vm-a} 99.520n {vm+a}
+ 100.000n {vm+a} 100.020n {vm-a} 102.000n {vm-a} 102.020n {vm+a} 103.500n {vm+a} 103.520n {vm-a}
+ 105.000n {vm-a} 105.020n {vm+a} 105.500n {vm+a} 105.520n {vm-a} 106.500n {vm-a} 106.520n {vm+a}
+ 107.000n {vm+a} 107.020n {vm-a} 108.000n {vm-a} 108.020n {vm+a} 109.000n {vm+a} 109.020n {vm-a}
+ 109.500n {vm-a} 109.520n {vm+a} 110.500n {vm+a} 110.520n {vm-a} 111.000n {vm-a} 111.020n {vm+a}
+ 111.500n {vm+a} 111.520n {vm-a} 112.000n {vm-a} 112.020n {vm+a} 113.000n {vm+a} 113.020n {vm-a}
+ 113.500n {vm-a} 113.520n {vm+a} 115.500n {vm+a} 115.520n {vm-a} 116.000n {vm-a} 116.020n {vm+a}
+ 117.000n {vm+a} 117.020n {vm-a} 118.500n {vm-a} 118.520n {vm+a} 119.500n {vm+a} 119.520n {vm-a}
+ 120.000n {vm-a} 120.020n {vm+a} 120.500n {vm+a} 120.520n {vm-a} 121.500n {vm-a} 121.520n {vm+a}
+ 122.000n {vm+a} 122.020n {vm-a} 122.500n {vm-a} 122.520n {vm+a} 124.000n {vm+a} 124.020n {vm-a}
+ 124.500n {vm-a} 124.520n {vm+a} 126.000n {vm+a} 126.020n {vm-a} 127.000n {vm-a} 127.020n {vm+a}
+ 128.000n {vm+a} 128.020n {vm-a} 129.000n {vm-a} 129.020n {vm+a} 129.500n {vm+a} 129.520n {vm-a}
+ 130.000n {vm-a} 130.020n {vm+a} 130.500n {vm+a} 130.520n {vm-a} 131.000n {vm-a} 131.020n {vm+a}
+ 131.500n {vm+a} 131.520n {vm-a})
Rtia tia in 1.5k noisy=0

* chain; Voff is the S2D input offset carried to its output
XS2D vdd 0 in cal s2dp s2dn nb rx_s2d
Voff s2dq s2dp 0
XLA1 vdd 0 s2dq s2dn o1p o1n nb rx_la_stage
XLA2 vdd 0 o1p o1n o2p o2n nb rx_la_stage
XLA3 vdd 0 o2p o2n vsp vsn nb rx_la_stage
XDC vdd 0 vsp vsn o1p o1n nb 0 rx_dcoc

* slicer load: estimate, three StrongARM inputs at 10 fF a side each
Cslp vsp 0 30f
Csln vsn 0 30f

.control
set num_threads=1
let fail = 0

* operating point
op
let idd_ma = -1000*i(vdd)
echo "idd_ma = $&idd_ma"
let v_in = v(in)
let v_copy = v(xs2d.copy)
let v_s2d_cm = (v(s2dp)+v(s2dn))/2
let v_la1_cm = (v(o1p)+v(o1n))/2
let v_la2_cm = (v(o2p)+v(o2n))/2
let v_slicer_cm = (v(vsp)+v(vsn))/2
let v_nb = v(nb)
let off0_mv = 1000*(v(vsp)-v(vsn))
echo "v_in = $&v_in"
echo "v_copy = $&v_copy"
echo "v_s2d_cm = $&v_s2d_cm"
echo "v_la1_cm = $&v_la1_cm"
echo "v_la2_cm = $&v_la2_cm"
echo "v_slicer_cm = $&v_slicer_cm"
echo "v_nb = $&v_nb"
echo "offset0_mv = $&off0_mv"

* small signal, referred to the TIA stand-in's open-circuit voltage
ac dec 40 1e4 2e10
let gch = db(v(vsp)-v(vsn))
let gs2d = db(v(s2dp)-v(s2dn)) - db(v(in))
let gla = db(v(vsp)-v(vsn)) - db(v(s2dp)-v(s2dn))
meas ac gain_db find gch at=1e8
meas ac s2d_gain_db find gs2d at=1e8
meas ac la_gain_db find gla at=1e8
if (gain_db = 0) | (s2d_gain_db = 0)
  let fail = fail + 1
end
let gch3 = gain_db - 3
let gs3 = s2d_gain_db - 3
let gl3 = la_gain_db - 3
meas ac bw when gch=gch3 cross=last
meas ac s2d_bw when gs2d=gs3 cross=last
meas ac la_bw when gla=gl3 cross=last
meas ac hp when gch=gch3 cross=1
let bw_ghz = bw/1e9
let s2d_bw_ghz = s2d_bw/1e9
let la_bw_ghz = la_bw/1e9
let hp_khz = hp/1e3
if (bw_ghz = 0) | (s2d_bw_ghz = 0) | (la_bw_ghz = 0) | (hp_khz = 0)
  let fail = fail + 1
end
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
echo "s2d_gain_db = $&s2d_gain_db"
echo "s2d_bw_ghz = $&s2d_bw_ghz"
echo "la_gain_db = $&la_gain_db"
echo "la_bw_ghz = $&la_bw_ghz"
echo "highpass_khz = $&hp_khz"

* noise of these stages at the slicer, DC to 1.5 GHz
set gain_db_v = "$&gain_db"
set s2d_gain_v = "$&s2d_gain_db"
noise v(vsp,vsn) vtia dec 20 1e3 1.5e9
let noise_mv = 1000*onoise_total
let irn_ua = noise_mv*1e-3/(2000*10^($gain_db_v/20))*1e6
if noise_mv <= 0
  let fail = fail + 1
end
echo "noise_mv = $&noise_mv"
echo "irn_2k_ua = $&irn_ua"
set fail_v = "$&fail"

* eye: large and small input, sampled on a 5 ps grid over the second pattern period
set amp_list = ( 0.125 0.0125 )
set eye_amps = ( )
foreach amp $amp_list
  alterparam a = $amp
  reset
  tran 5p 133n 0 5p
  linearize v(vsp) v(vsn)
  compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
  let vd = v(vsp) - v(vsn)
  let i0 = floor(5e-9/5e-12 + 127*100 + 0.5)
  let best = -1
  let bestamp = 0
  let ph = 0
  while ph < 200
    let ones = 0
    let zeros = 0
    let n1 = 0
    let n0 = 0
    let lo1 = 10
    let hi0 = -10
    let b = 0
    while b < 127
      let val = vd[i0 + b*100 + ph]
      if bits[b] > 0.5
        let ones = ones + val
        let n1 = n1 + 1
        if val < lo1
          let lo1 = val
        end
      else
        let zeros = zeros + val
        let n0 = n0 + 1
        if val > hi0
          let hi0 = val
        end
      end
      let b = b + 1
    end
    let open = lo1 - hi0
    if open > best
      let best = open
      let bestamp = ones/n1 - zeros/n0
    end
    let ph = ph + 2
  end
  set eye_amps = ( $eye_amps "$&bestamp" )
  if $amp = 0.125
    let eye_open_mv = 1000*best
    let span = vd[i0,i0+12700]
    let swing_mvppd = 1000*(vecmax(span) - vecmin(span))
    echo "swing_mvppd = $&swing_mvppd"
    echo "eye_open_mv = $&eye_open_mv"
  end
end
let amp_large = $eye_amps[1]
let amp_small = $eye_amps[2]
let eye_amp_mvppd = 1000*amp_large
set amp_large_v = "$&amp_large"
set amp_small_v = "$&amp_small"
let compression_db = 20*log10(amp_large/(10*amp_small))
echo "eye_amp_mvppd = $&eye_amp_mvppd"
echo "compression_db = $&compression_db"

* offset residual at the slicer for +-20 mV at the S2D input
let gs2d_lin = 10^($s2d_gain_v/20)
let voffp = 0.02*gs2d_lin
let voffn = -0.02*gs2d_lin
set voffn_v = "$&voffn"
alter voff dc = $&voffp
op
let res_pos_mv = 1000*(v(vsp)-v(vsn))
set res_pos_v = "$&res_pos_mv"
alter voff dc = $voffn_v
op
let res_neg_mv = 1000*(v(vsp)-v(vsn))
let res_pos_mv = $res_pos_v
let offset_res_mv = abs(res_pos_mv)
if abs(res_neg_mv) > offset_res_mv
  let offset_res_mv = abs(res_neg_mv)
end
echo "offset_pos_mv = $&res_pos_mv"
echo "offset_neg_mv = $&res_neg_mv"
echo "offset_res_mv = $&offset_res_mv"

let fail = $fail_v
let amp_large = $amp_large_v
let amp_small = $amp_small_v
if (amp_large <= 0) | (amp_small <= 0)
  let fail = fail + 1
end
if fail > 0
  echo "post bench: a measurement failed"
  quit 1
end
.endc
.end
