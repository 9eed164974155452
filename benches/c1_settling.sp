Settling of C1 through its virtual-ground switch, first integrator in a first-order loop: prints c1_error_mv, and tau_ns and time_constants where a settling tail is left, through duiramp.c1_settling_run
* Design review finding D8. The first integrator calibrates with the logic co-simulated, then
* converts a DC input of 15/16 of full scale (+0.375 V differential) in a first-order loop with the
* quantizer on y1, as in benches/tracking.sp. About every 31 clocks a -1 bit moves 0.775 V onto
* C1's left plate and the transfer ends at y1 = +0.19 V, the longest ramp and so the latest
* correction. At exactly full scale the loop would hold y1 still and move no charge.
* The second integrator is absent. Its sign toggles every clock and its timeout is held low, so its
* search ends with the first one's and the sequence leaves calibration for conversion.

* OPTIONS
.include whole_circuit_options.inc
* C1's right plate is read against x transfer by transfer, so this bench keeps ngspice's default
* chgtol, as the calibration bench does.
.option chgtol=1e-14

* PARAMETERS
.param fclk=40e6 tramp=0.2u trst=0.3u vin=0.375

* SUPPLY
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* BENCH SOURCES
vcm0 vcm_s 0 pwl(0 0 {tramp} {vdd/2})
rcm vcm_s vcm 50
vinp inp_s 0 pwl(0 0 {tramp} {vdd/2+vin/2})
rinp inp_s inp 50
vinn inn_s 0 pwl(0 0 {tramp} {vdd/2-vin/2})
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
vs2 sign2_s 0 pulse(0 {vdd} 0 100p 100p {1/fclk-100p} {2/fclk})
rs2 sign2_s sign2 1k

* DUT
.include ../cells/cbsc_integrator.spice
.include ../cells/input_stage.spice
.include ../cells/coupling_stage.spice
.include ../cells/calibration_logic.spice
xpg vdd vss clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b pre1 pre1_b pre2 pre2_b phase_generator
xspd speed vdd vss sg13g2_tiehi
xbias vdd vss ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias
xin1 vdd vss inp inn vrefp vrefn vcmx x1p x1n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b v v_b cal cal_b input_stage
xi1 vdd vss x1p x1n y1p y1n vcm vcmx vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp
+ p2 p2_b p2e p1 p1_b pre1 short short_b cal_b k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_h sign1 timeout1
+ cbsc_integrator cxw=19.4u
xin2 vdd vss y1p y1n vrefp vrefn vcmx x2p x2n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b v v_b cal cal_b coupling_stage

* CALIBRATION LOGIC
xt2 timeout2 vdd vss sg13g2_tielo
xcal vdd vss clk rst_n speed sign1 sign2 timeout1 timeout2
+ k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k2_0 k2_1 k2_2 k2_3 k2_4 k2_5 k1_h k2_h cal cal_b short short_b cal_done cal_error
+ calibration_logic

* QUANTIZER ON Y1
xq vdd vss y1p y1n p2e_b v v_b quantizer
xdo dout v vdd vss sg13g2_buf_2

* LOAD
* x nodes of the absent second integrator, each bled to vcmx as in benches/tracking.sp, so that C3's
* charge does not pile up there in conversion.
xx2p x2p vss cap_cmim w=26.8u l=26.8u
xx2n x2n vss cap_cmim w=26.8u l=26.8u
xb2p x2p vcmx vss rppd w=0.5u l=38.4u
xb2n x2n vcmx vss rppd w=0.5u l=38.4u

* MEASUREMENT
.control
save v(clk) v(rst_n) v(p2e) v(cal) v(x1p) v(x1n) v(xin1.rp) v(xin1.rn) v(xi1.corr) v(y1p) v(y1n) v(v)
+ v(timeout1) v(k1_0) v(k1_1) v(k1_2) v(k1_3) v(k1_4) v(k1_5) v(k1_h)
tran 100p 2.1u 0 0.1n
let clk = v(clk)
let rst_n = v(rst_n)
let tre = v(p2e)
let cal = v(cal)
let xp = v(x1p)
let xn = v(x1n)
let rp = v(xin1.rp)
let rn = v(xin1.rn)
let corr = v(xi1.corr)
let yp = v(y1p)
let yn = v(y1n)
let bit = v(v)
let timeout = v(timeout1)
let k0 = v(k1_0)
let k1 = v(k1_1)
let k2 = v(k1_2)
let k3 = v(k1_3)
let k4 = v(k1_4)
let k5 = v(k1_5)
let kh = v(k1_h)
set wr_vecnames
set wr_singlescale
wrdata c1_settling.dat clk rst_n tre cal xp xn rp rn corr yp yn bit timeout k0 k1 k2 k3 k4 k5 kh
rusage all
.endc
.end
