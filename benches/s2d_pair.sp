* S2D pair step: the output offset with cal = 0 and with cal = 1 at the operating point, one mismatch sample a run

* bias stand-in: the rx_bias diode at 50 uA, as in the post bench
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref nb 50u
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vcal cal 0 0

* TIA stand-in at its mean output through its output resistance
Vtia tia 0 DC 1.0
Rtia tia in 1.5k

Xs2d vdd 0 in cal outp outn nb rx_s2d

.control
set num_threads=1
op
let vd = v(vdd)
let signal_mv = 1000*(v(outp) - v(outn))
alter vcal dc = $&vd
op
let cal_mv = 1000*(v(outp) - v(outn))
let pair_step_mv = cal_mv - op1.signal_mv
let signal_mv = op1.signal_mv
echo "signal_mv = $&signal_mv"
echo "cal_mv = $&cal_mv"
echo "pair_step_mv = $&pair_step_mv"
.endc
.end
