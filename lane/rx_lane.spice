* Receive lane: front end, post-amplifier, slicers, interpolator and deserialisers
.subckt rx_lane vdd vss in cki_p cki_n ckq_p ckq_n nb_tia nb_s2d nb_la nb_dcoc nb_pi rst cal dcoc_fast
+ th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 pi_pol_i pi_pol_q
+ trim_d0_6 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_d1_6 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ lev_e6 lev_e5 lev_e4 lev_e3 lev_e2 lev_e1 lev_e0
+ d0_3 d0_2 d0_1 d0_0 d1_3 d1_2 d1_1 d1_0 e_3 e_2 e_1 e_0 clk250

* front end
Xtia vdd vss in tia_out nb_tia rx_tia
Xs2d vdd vss tia_out cal s2d_p s2d_n nb_s2d rx_s2d
Xla1 vdd vss s2d_p s2d_n la1_p la1_n nb_la rx_la_stage
Xla2 vdd vss la1_p la1_n la2_p la2_n nb_la rx_la_stage
Xla3 vdd vss la2_p la2_n vsp vsn nb_la rx_la_stage
Xdcoc vdd vss vsp vsn la1_p la1_n nb_dcoc dcoc_fast rx_dcoc

* sampling clocks
Xpi vdd vss cki_p cki_n ckq_p ckq_n th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 pi_pol_i pi_pol_q pi_p pi_n nb_pi rx_pi
Xc2c_i vdd vss pi_p pi_n clk_i rx_c2c
Xc2c_ib vdd vss pi_n pi_p clk_ib rx_c2c
Xedly vdd vss clk_ib clk_e rx_edly

* slicers
Xslc_d0 vdd vss vsp vsn clk_i trim_d0_6 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 sd0 sd0_b rx_slicer lsb=1m
Xslc_d1 vdd vss vsp vsn clk_ib trim_d1_6 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 sd1 sd1_b rx_slicer lsb=1m
Xslc_e vdd vss vsp vsn clk_e lev_e6 lev_e5 lev_e4 lev_e3 lev_e2 lev_e1 lev_e0 se se_b rx_slicer lsb=5m

* DIV4: div1 loads d1, div2 loads d0 and e (see doc/interfaces.md)
Xdiv_a vdd vss clk_i clk_ib div1 div1_b rst rx_div2
Xdiv_b vdd vss div1 div1_b div2 clk250 rst rx_div2

* deserialisers
Xdes_d0 vdd vss sd0 clk_ib div2 clk250 d0_3 d0_2 d0_1 d0_0 rx_des4
Xdes_d1 vdd vss sd1 clk_i div1 clk250 d1_3 d1_2 d1_1 d1_0 rx_des4
Xdes_e vdd vss se clk_ib div2 clk250 e_3 e_2 e_1 e_0 rx_des4

* wire loads
Cw_vsp vsp vss 20f $ wire load, LA to three slicers
Cw_vsn vsn vss 20f $ wire load, LA to three slicers
Cw_clk250 clk250 vss 30f $ wire load, word clock to logic
.ends rx_lane
