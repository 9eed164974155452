Duiramp whole modulator through a change of speed: prints the codes, residuals, cal_error and dc_error_mv after the change through duiramp.speed_change_run
* Design review cases 4 and 12. The modulator starts in the slow speed (10 MHz) and converts a
* -6 dBFS DC input (+0.2 V differential, the largest input of the function rows) after its start-up
* calibration. At tchange, a rising edge about nine clocks after cal_done, speed rises and the clock
* steps to 40 MHz at the same edge. The logic waits four clocks, recalibrates both integrators from
* the full-scale state, and the 128-clock record after the second cal_done gives the DC error.

* OPTIONS
.include whole_circuit_options.inc
* The 0.1 ns step ceiling of the fast-speed decks holds through the slow part too, because one
* tran line serves both speeds.

* PARAMETERS
.param fslow=10e6 ffast=40e6 tramp=0.2u trst=0.3u tchange=4.85u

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
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
rrst rst_s rst_n 1k

* CLOCK AND SPEED
* tchange falls on a rising edge of the slow clock, where the fast clock's first edge starts too,
* so the switch-over leaves no glitch.
vcks clock_slow 0 pulse(0 {vdd} {0.5/fslow} 100p 100p {0.5/fslow-100p} {1/fslow})
vckf clock_fast 0 pulse(0 {vdd} {tchange} 100p 100p {0.5/ffast-100p} {1/ffast})
bclk clk_s 0 v = time < {tchange} ? v(clock_slow) : v(clock_fast)
rclk clk_s clk 50
vspd speed_s 0 pwl(0 0 {tchange} 0 {tchange+100p} {vdd})
rspd speed_s speed 1k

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
save v(clk) v(speed) v(dout) v(cal_done) v(cal_error) v(inp) v(inn) v(vrefp) v(vrefn) i(vdd) v(rst_n)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.p1e) v(xdut.p2e) v(xdut.cal) v(xdut.short) v(xdut.timeout1) v(xdut.timeout2)
+ v(xdut.k1_0) v(xdut.k1_1) v(xdut.k1_2) v(xdut.k1_3) v(xdut.k1_4) v(xdut.k1_5)
+ v(xdut.k2_0) v(xdut.k2_1) v(xdut.k2_2) v(xdut.k2_3) v(xdut.k2_4) v(xdut.k2_5) v(xdut.k1_h) v(xdut.k2_h)
tran 100p 9.4u 0 0.1n
let qvdd = integ(-i(vdd))
let clk = v(clk)
let speed = v(speed)
let dout = v(dout)
let cal_done = v(cal_done)
let cal_error = v(cal_error)
let inp = v(inp)
let inn = v(inn)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let rst_n = v(rst_n)
let y1p = v(xdut.y1p)
let y1n = v(xdut.y1n)
let y2p = v(xdut.y2p)
let y2n = v(xdut.y2n)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let cal = v(xdut.cal)
let short = v(xdut.short)
let timeout1 = v(xdut.timeout1)
let timeout2 = v(xdut.timeout2)
let a0 = v(xdut.k1_0)
let a1 = v(xdut.k1_1)
let a2 = v(xdut.k1_2)
let a3 = v(xdut.k1_3)
let a4 = v(xdut.k1_4)
let a5 = v(xdut.k1_5)
let ah = v(xdut.k1_h)
let b0 = v(xdut.k2_0)
let b1 = v(xdut.k2_1)
let b2 = v(xdut.k2_2)
let b3 = v(xdut.k2_3)
let b4 = v(xdut.k2_4)
let b5 = v(xdut.k2_5)
let bh = v(xdut.k2_h)
* The residuals are read transfer by transfer, so the simulator's own time points are written, as
* in benches/calibration.sp.
set wr_vecnames
set wr_singlescale
wrdata speed_change.dat clk speed dout cal_done cal_error inp inn vrefp vrefn qvdd rst_n y1p y1n y2p y2n
+ x1p x1n x2p x2n p1e p2e cal short timeout1 timeout2 a0 a1 a2 a3 a4 a5 ah b0 b1 b2 b3 b4 b5 bh
rusage all
.endc
.end
