* Receiver top: bias, clock buffers and one lane
.subckt rx_top vdd vss iref ck0 ck90 ck180 ck270 in rst cal dcoc_fast
+ th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 pi_pol_i pi_pol_q
+ trim_d0_6 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_d1_6 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ lev_e6 lev_e5 lev_e4 lev_e3 lev_e2 lev_e1 lev_e0
+ d0_3 d0_2 d0_1 d0_0 d1_3 d1_2 d1_1 d1_0 e_3 e_2 e_1 e_0 clk250
Xbias vdd vss iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi rx_bias
Xclkbuf vdd vss ck0 ck90 ck180 ck270 cki_p cki_n ckq_p ckq_n nb_clk rx_clkbuf
Xlane vdd vss in cki_p cki_n ckq_p ckq_n nb_tia nb_s2d nb_la nb_dcoc nb_pi rst cal dcoc_fast
+ th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 pi_pol_i pi_pol_q
+ trim_d0_6 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_d1_6 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ lev_e6 lev_e5 lev_e4 lev_e3 lev_e2 lev_e1 lev_e0
+ d0_3 d0_2 d0_1 d0_0 d1_3 d1_2 d1_1 d1_0 e_3 e_2 e_1 e_0 clk250 rx_lane
Cw_cki_p cki_p vss 40f $ wire load, clock buffer to lane
Cw_cki_n cki_n vss 40f $ wire load, clock buffer to lane
Cw_ckq_p ckq_p vss 40f $ wire load, clock buffer to lane
Cw_ckq_n ckq_n vss 40f $ wire load, clock buffer to lane
.ends rx_top
