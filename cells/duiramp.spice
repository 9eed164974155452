.subckt duiramp vdd vss inp inn vrefp vrefn vcm ibias clk speed rst_n dout cal_done cal_error

* CLOCK PHASES
xpg vdd vss clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b pre1 pre1_b pre2 pre2_b phase_generator

* BIAS
xsb speed_i speed vdd vss sg13g2_buf_1
xbias vdd vss ibias speed_i vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias

* FIRST INTEGRATOR
xin1 vdd vss inp inn vrefp vrefn vcmx x1p x1n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b v v_b cal cal_b input_stage
xi1 vdd vss x1p x1n y1p y1n vcm vcmx vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp
+ p2 p2_b p2e p1 p1_b pre1 short short_b cal_b k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_h sign1 timeout1
+ cbsc_integrator cxw=19.4u

* SECOND INTEGRATOR
xin2 vdd vss y1p y1n vrefp vrefn vcmx x2p x2n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b v v_b cal cal_b coupling_stage
xi2 vdd vss x2p x2n y2p y2n vcm vcmx vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp
+ p1 p1_b p1e p2 p2_b pre2 short short_b cal_b k2_0 k2_1 k2_2 k2_3 k2_4 k2_5 k2_h sign2 timeout2
+ cbsc_integrator cxw=19.0u
xd2p y2p vss cap_cmim w=11.5u l=11.5u  $ stands for C3, so both outputs carry the same load
xd2n y2n vss cap_cmim w=11.5u l=11.5u

* QUANTIZER
xq vdd vss y2p y2n p1e_b v v_b quantizer
xdo dout v vdd vss sg13g2_buf_2  $ drives the pad

* CALIBRATION
xcal vdd vss clk rst_n speed_i sign1 sign2 timeout1 timeout2
+ k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k2_0 k2_1 k2_2 k2_3 k2_4 k2_5 k1_h k2_h cal cal_b short short_b cal_done cal_error
+ calibration_logic
.ends duiramp
