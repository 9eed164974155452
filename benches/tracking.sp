First integrator in a first-order loop for the model's tracking figure, read by duiramp.tracking_run
* duiramp.tracking_run fills in the header, the cells, the project's root, the code's tie cells and the stop time, and writes the deck into the run's folder. The first integrator runs in conversion with its code
* frozen. The quantizer decides the sign of y1 at the fall of p2e, after the correction strobe, and
* its bit drives both DAC paths as in the modulator. The input is a -6 dBFS sine (0.2 V
* differential), one period over 100 clocks, starting at the release of reset.

.include @HEADER@
.include @NETLIST@

* OPTIONS
.include @ROOT@/benches/whole_circuit_options.inc
* The x residual is read transfer by transfer, as in the calibration bench, so this bench keeps
* ngspice's default chgtol.
.option chgtol=1e-14

* PARAMETERS
.param fclk=40e6 tramp=0.2u trst=0.3u fin={fclk/100}

* SUPPLY
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* BENCH SOURCES
vcm0 vcm_s 0 pwl(0 0 {tramp} {vdd/2})
rcm vcm_s vcm 50
vcmi in_s 0 pwl(0 0 {tramp} {vdd/2})
vinp inp_s in_s sin(0 0.1 {fin} {trst})
rinp inp_s inp 50
vinn inn_s in_s sin(0 -0.1 {fin} {trst})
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
.include @ROOT@/cells/cbsc_integrator.spice
.include @ROOT@/cells/input_stage.spice
.include @ROOT@/cells/coupling_stage.spice
xpg vdd vss clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b pre1 pre1_b pre2 pre2_b phase_generator
xspd speed vdd vss sg13g2_tiehi
xbias vdd vss ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias
xin1 vdd vss inp inn vrefp vrefn vcmx x1p x1n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b v v_b cal cal_b input_stage
xi1 vdd vss x1p x1n y1p y1n vcm vcmx vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp
+ p2 p2_b p2e p1 p1_b pre1 short short_b cal_b k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_h sign1 timeout1
+ cbsc_integrator cxw=19.4u
xin2 vdd vss y1p y1n vrefp vrefn vcmx x2p x2n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b v v_b cal cal_b coupling_stage

* CONVERSION, FROZEN CODE
xcal cal vdd vss sg13g2_tielo
xcalb cal_b vdd vss sg13g2_tiehi
@CODE@

* STATE RESET
xshort short rst_n vdd vss sg13g2_inv_1
xshortb short_b short vdd vss sg13g2_inv_1

* QUANTIZER ON Y1
xq vdd vss y1p y1n p2e_b v v_b quantizer
xdo dout v vdd vss sg13g2_buf_2

* LOAD
* x nodes of the absent second integrator. Each bleeds to vcmx through 10 kohm (14 ns with its
* capacitors), which stands in for the second integrator's virtual ground. Without it x2 would sum
* C3's charge clock after clock and leave its range within the run.
xx2p x2p vss cap_cmim w=26.8u l=26.8u
xx2n x2n vss cap_cmim w=26.8u l=26.8u
xb2p x2p vcmx vss rppd w=0.5u l=38.4u
xb2n x2n vcmx vss rppd w=0.5u l=38.4u

* MEASUREMENT
.control
save v(clk) v(rst_n) v(p1) v(p2e) v(inp) v(inn) v(y1p) v(y1n) v(x1p) v(x1n) v(v) v(timeout1)
tran 100p @TSTOP@ 0 0.1n
let clk = v(clk)
let rst_n = v(rst_n)
let p1 = v(p1)
let tre = v(p2e)
let up = v(inp)
let un = v(inn)
let yp = v(y1p)
let yn = v(y1n)
let xp = v(x1p)
let xn = v(x1n)
let bit = v(v)
let timeout = v(timeout1)
set wr_vecnames
set wr_singlescale
wrdata tracking.dat clk rst_n p1 tre up un yp yn xp xn bit timeout
rusage all
.endc
.end
