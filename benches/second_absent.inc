* The calibration logic with the second integrator absent: its sign tied low and its timeout tied
* high, so its search never ends and the first integrator stays in calibration. Included after the
* speed tie by first_integrator.inc and benches/calibration_slow_speed.sp.
xs2 sign2 vdd vss sg13g2_tielo
xt2 timeout2 vdd vss sg13g2_tiehi
xcal vdd vss clk rst_n speed sign1 sign2 timeout1 timeout2
+ k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k2_0 k2_1 k2_2 k2_3 k2_4 k2_5 k1_h k2_h cal cal_b short short_b cal_done cal_error
+ calibration_logic

* LOAD
* x nodes of the absent second integrator
xx2p x2p vss cap_cmim w=26.8u l=26.8u
xx2n x2n vss cap_cmim w=26.8u l=26.8u
