Duiramp whole modulator, fast speed: prints dc_error_mv, power_mw, ready_us, x1_end_max_mv, x2_end_max_mv and cpu_s_per_clock through duiramp.modulator_run
* The supply ramps from 0 over 0.2 us, rst_n is released at 0.3 us, calibration runs to cal_done and
* the bitstream of a -6 dBFS DC input (+0.2 V differential) is read over the 128 clocks after it.
* cal_done rises about 0.91 us after the release at every corner, so the record ends near 4.47 us;
* the run stops 5 clocks later. Start-up from a slow supply ramp is shown by bias_op and
* phase_timing, which ramp over 1 us.

* OPTIONS
.include whole_circuit_options.inc

* PARAMETERS
.param fclk=40e6 tramp=0.2u trst=0.3u

* SUPPLY
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* BENCH SOURCES
vcm0 vcm_s 0 pwl(0 0 {tramp} {vdd/2})
rcm vcm_s vcm 50
vinp inp_s 0 pwl(0 0 {tramp} {vdd/2+0.1})
rinp inp_s inp 50
vinn inn_s 0 pwl(0 0 {tramp} {vdd/2-0.1})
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
.include ../cells/duiramp.spice
.include ../cells/cbsc_integrator.spice
.include ../cells/input_stage.spice
.include ../cells/coupling_stage.spice
.include ../cells/calibration_logic.spice
xdut vdd vss inp inn vrefp vrefn vcm ibias clk speed rst_n dout cal_done cal_error duiramp

* LOAD
xlo dout_pad dout vdd vss sg13g2_inv_1
xlc done_pad cal_done vdd vss sg13g2_inv_1
xle error_pad cal_error vdd vss sg13g2_inv_1

* MEASUREMENT
.control
save v(clk) v(dout) v(cal_done) v(cal_error) v(inp) v(inn) v(vrefp) v(vrefn) i(vdd)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(rst_n) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(vcm) v(xdut.vcas_p) v(xdut.vcas_n) v(xdut.vbn_chg) v(xdut.vbref) v(xdut.xi1.on) v(xdut.xi1.vbpc)
+ v(xdut.p1e) v(xdut.p2e) v(xdut.v)
tran 100p 4.6u 0 0.1n
let qvdd = integ(-i(vdd))
let clk = v(clk)
let dout = v(dout)
let cal_done = v(cal_done)
let cal_error = v(cal_error)
let inp = v(inp)
let inn = v(inn)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let y1p = v(xdut.y1p)
let y1n = v(xdut.y1n)
let y2p = v(xdut.y2p)
let y2n = v(xdut.y2n)
let rst_n = v(rst_n)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let vcm = v(vcm)
let vcas_p = v(xdut.vcas_p)
let vcas_n = v(xdut.vcas_n)
let vbn_chg = v(xdut.vbn_chg)
let vbref = v(xdut.vbref)
let on1 = v(xdut.xi1.on)
let vbpc1 = v(xdut.xi1.vbpc)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let bit = v(xdut.v)
linearize clk dout cal_done cal_error inp inn vrefp vrefn qvdd y1p y1n y2p y2n rst_n x1p x1n x2p x2n vcm vcas_p vcas_n vbn_chg vbref on1 vbpc1 p1e p2e bit
set wr_vecnames
set wr_singlescale
wrdata modulator.dat clk dout cal_done cal_error inp inn vrefp vrefn qvdd y1p y1n y2p y2n rst_n x1p x1n x2p x2n vcm vcas_p vcas_n vbn_chg vbref on1 vbpc1 p1e p2e bit
rusage all
.endc
.end
