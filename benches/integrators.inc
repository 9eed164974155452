* SUPPLY
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* BENCH SOURCES
vcm0 vcm_s 0 pwl(0 0 {tramp} {vdd/2})
rcm vcm_s vcm 50
vinp inp_s 0 pwl(0 0 {tramp} {vdd/2})
rinp inp_s inp 50
vinn inn_s 0 pwl(0 0 {tramp} {vdd/2})
rinn inn_s inn 50
vrp vrefp_s 0 pwl(0 0 {tramp} {vdd/2+0.2})
rrp vrefp_s vrefp 50
vrn vrefn_s 0 pwl(0 0 {tramp} {vdd/2-0.2})
rrn vrefn_s vrefn 50
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vclk clk_s 0 pulse(0 {vdd} {0.5/fclk} 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
rrst rst_s rst_n 1k

* DUT
.include ../cells/cbsc_integrator.spice
.include ../cells/input_stage.spice
.include ../cells/coupling_stage.spice
.include ../cells/calibration_logic.spice
xpg vdd vss clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b pre1 pre1_b pre2 pre2_b phase_generator
xbias vdd vss ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias
xv v vdd vss sg13g2_tielo
xvb v_b vdd vss sg13g2_tiehi
xin1 vdd vss inp inn vrefp vrefn vcmx x1p x1n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b v v_b cal cal_b input_stage
xi1 vdd vss x1p x1n y1p y1n vcm vcmx vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp
+ p2 p2_b p2e p1 p1_b pre1 short short_b cal_b k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_h sign1 timeout1
+ cbsc_integrator cxw=19.4u
xin2 vdd vss y1p y1n vrefp vrefn vcmx x2p x2n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b v v_b cal cal_b coupling_stage
