* LA stage: limited swing, small-signal gain and bandwidth, loaded by an identical stage
* The input comes from a 500 ohm differential source with 50 ps edges, swinging +-0.5 V about the LA common mode.

.param vcm=1.69

* bias stand-in: the rx_bias diode at 50 uA
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref nb 50u
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source: 250 ohm a side, +-0.25 V a side
Vsp sp 0 DC {vcm} AC 0.5 PULSE({vcm-0.25} {vcm+0.25} 1n 50p 50p 1.95n 4n)
Vsn sn 0 DC {vcm} AC -0.5 PULSE({vcm+0.25} {vcm-0.25} 1n 50p 50p 1.95n 4n)
Rsp sp inp 250
Rsn sn inn 250

XDUT vdd 0 inp inn outp outn nb rx_la_stage
XLOAD vdd 0 outp outn lp ln nb rx_la_stage

.control
set num_threads=1
let fail = 0

op
let vout_cm = (v(outp)+v(outn))/2
let idd_ma = -1000*i(vdd)/2
echo "vout_cm = $&vout_cm"
echo "idd_ma = $&idd_ma"

ac dec 50 1e6 5e10
let g = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_db find g at=1e8
let g3 = gain_db - 3
meas ac bw when g=g3 cross=last
if (gain_db = 0) | (bw = 0)
  let fail = fail + 1
end
let bw_ghz = bw/1e9
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"

tran 2p 9n
let vd = v(outp) - v(outn)
meas tran vhi avg vd from=2.5n to=2.9n
meas tran vlo avg vd from=4.5n to=4.9n
if (vhi = 0) | (vlo = 0)
  let fail = fail + 1
end
let swing_mvppd = 1000*(vhi - vlo)
echo "swing_mvppd = $&swing_mvppd"
let vdmax = vecmax(vd)
let vdmin = vecmin(vd)
let peak_mvppd = 1000*(vdmax - vdmin)
echo "peak_mvppd = $&peak_mvppd"

if fail > 0
  echo "la bench: a measurement failed"
  quit 1
end
.endc
.end
