* Behavioural stand-in: ideal 50 uA into one diode per bias line
.subckt rx_bias vdd vss iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi
Rref iref vss 14k
.param bias_w=4 bias_l=1
I1 vss nb_tia 50u
I2 vss nb_s2d 50u
I3 vss nb_la 50u
I4 vss nb_dcoc 50u
I5 vss nb_clk 50u
I6 vss nb_pi 50u
XD1 nb_tia nb_tia vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
XD2 nb_s2d nb_s2d vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
XD3 nb_la nb_la vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
XD4 nb_dcoc nb_dcoc vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
XD5 nb_clk nb_clk vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
XD6 nb_pi nb_pi vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
.ends rx_bias
