.subckt calibration_logic vdd vss clk rst_n speed sign1 sign2 timeout1 timeout2
+ k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k2_0 k2_1 k2_2 k2_3 k2_4 k2_5 k1_h k2_h cal cal_b short short_b cal_done cal_error

* CO-SIMULATED RTL
* The RTL (rtl/overshoot_calibration.sv, rtl/code_search.sv) runs in Icarus from the build/rtl/overshoot_calibration.vvp
* that `make rtl` makes.
* Vectors follow the module's port order, most significant bit first. The input thresholds are equal,
* because a band between them passes an unknown state that Icarus counts as an extra edge. The 50 ps
* delays keep each event clear of the analog step that found it: at 5 ps a rejected step took ngspice
* back past an event, which Icarus cannot undo (time reversal).
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
* Every output is driven by one kit inverter. The bridge that feeds them drives the low level for a
* 1 and the high level for a 0, so the inverter restores the polarity. A buffer a signal would
* add two devices to every Newton iteration of every whole-circuit run for no change at the pins.
.model logic_out dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=10p t_fall=10p
.model logic_out_true dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/overshoot_calibration.vvp"] delay=50p
ain [clk rst_n speed sign1 sign2 timeout1 timeout2] [d_clk d_rst_n d_speed d_sign1 d_sign2 d_timeout1 d_timeout2] logic_in
acal [d_clk d_rst_n d_speed d_sign1 d_sign2 d_timeout1 d_timeout2]
+ [d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 d1_h d2_h d_cal d_short d_done d_error] calibration
aout [d1_5 d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 d1_h d2_h d_cal d_short d_done d_error]
+ [r1_5 r1_4 r1_3 r1_2 r1_1 r1_0 r2_5 r2_4 r2_3 r2_2 r2_1 r2_0 r1_h r2_h r_cal r_short r_done r_error] logic_out
aout_true [d_cal d_short] [r_cal_true r_short_true] logic_out_true

* OUTPUT DRIVERS
xb1_0 k1_0 r1_0 vdd vss sg13g2_inv_2  $ each code bit drives the two arrays of one integrator
xb1_1 k1_1 r1_1 vdd vss sg13g2_inv_2
xb1_2 k1_2 r1_2 vdd vss sg13g2_inv_2
xb1_3 k1_3 r1_3 vdd vss sg13g2_inv_2
xb1_4 k1_4 r1_4 vdd vss sg13g2_inv_2
xb1_5 k1_5 r1_5 vdd vss sg13g2_inv_2
xb2_0 k2_0 r2_0 vdd vss sg13g2_inv_2
xb2_1 k2_1 r2_1 vdd vss sg13g2_inv_2
xb2_2 k2_2 r2_2 vdd vss sg13g2_inv_2
xb2_3 k2_3 r2_3 vdd vss sg13g2_inv_2
xb2_4 k2_4 r2_4 vdd vss sg13g2_inv_2
xb2_5 k2_5 r2_5 vdd vss sg13g2_inv_2
xb1_h k1_h r1_h vdd vss sg13g2_inv_1  $ one half-step unit in each array
xb2_h k2_h r2_h vdd vss sg13g2_inv_1
xbc cal r_cal vdd vss sg13g2_inv_4  $ switch control gates of both input branches
xbcb cal_b r_cal_true vdd vss sg13g2_inv_4
xbs short r_short vdd vss sg13g2_inv_4  $ state-reset switches and preset gating of both integrators
xbsb short_b r_short_true vdd vss sg13g2_inv_4
xbd cal_done r_done vdd vss sg13g2_inv_2  $ pad
xbe cal_error r_error vdd vss sg13g2_inv_2  $ pad
.ends calibration_logic
