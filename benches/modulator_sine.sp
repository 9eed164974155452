Duiramp whole modulator, fast speed, -6 dBFS sine: prints x_end_max_mv and sndr_residual_db through duiramp.sine_run
* duiramp.sine_run fills in the header, the cells, the project's root, the calibration logic and the
* stop time, and writes the deck into the run's folder. As modulator_fast, but the input is a
* -6 dBFS sine (0.2 V differential), one period over 100 clocks, so that the first integrator's
* transfers cover the input range at both feedback bits. Both integrators calibrate with the logic
* co-simulated; the first integrator's transfers are read over the 100 clocks after it.

.include @HEADER@
.include @NETLIST@

* OPTIONS
* chgtol = 5e-14 as in modulator_fast, which reads the same x residual: at 1e-14 the run took 2730
* Newton iterations a clock instead of about 1800, and it ends the sign-off.
.include @ROOT@/benches/whole_circuit_options.inc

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
vspd speed_s 0 pwl(0 0 {tramp} {vdd})
rspd speed_s speed 1k
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
rrst rst_s rst_n 1k

* DUT
.include @ROOT@/cells/duiramp.spice
.include @ROOT@/cells/cbsc_integrator.spice
.include @ROOT@/cells/input_stage.spice
.include @ROOT@/cells/coupling_stage.spice
.include @LOGIC@
xdut vdd vss inp inn vrefp vrefn vcm ibias clk speed rst_n dout cal_done cal_error duiramp

* LOAD
xlo dout_pad dout vdd vss sg13g2_inv_1
xlc done_pad cal_done vdd vss sg13g2_inv_1
xle error_pad cal_error vdd vss sg13g2_inv_1

* MEASUREMENT
* The first integrator's record under the tracking bench's names, so that duiramp.tracking_run
* reads its transfers.
.control
save v(clk) v(rst_n) v(xdut.p1) v(xdut.p2e) v(xdut.cal) v(inp) v(inn) v(xdut.y1p) v(xdut.y1n)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.v) v(xdut.timeout1) v(xdut.k1_0) v(xdut.k1_1) v(xdut.k1_2)
+ v(xdut.k1_3) v(xdut.k1_4) v(xdut.k1_5) v(xdut.k1_h)
tran 100p @TSTOP@ 0 0.1n
let clk = v(clk)
let rst_n = v(rst_n)
let p1 = v(xdut.p1)
let tre = v(xdut.p2e)
let cal = v(xdut.cal)
let up = v(inp)
let un = v(inn)
let yp = v(xdut.y1p)
let yn = v(xdut.y1n)
let xp = v(xdut.x1p)
let xn = v(xdut.x1n)
let bit = v(xdut.v)
let timeout = v(xdut.timeout1)
let k0 = v(xdut.k1_0)
let k1 = v(xdut.k1_1)
let k2 = v(xdut.k1_2)
let k3 = v(xdut.k1_3)
let k4 = v(xdut.k1_4)
let k5 = v(xdut.k1_5)
let kh = v(xdut.k1_h)
set wr_vecnames
set wr_singlescale
wrdata modulator_sine.dat clk rst_n p1 tre cal up un yp yn xp xn bit timeout k0 k1 k2 k3 k4 k5 kh
rusage all
.endc
.end
