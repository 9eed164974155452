CMFB step of the first integrator, fast speed: prints settle_clocks, kick_mv, cm_peak_mv and cpu_s_per_clock through duiramp.cmfb_run
* The setup of the calibration bench. At 0.55 us a bench step through 50 fF of MIM displaces the CMFB
* state (the p-source gate vbpc) by 112 to 125 mV, and the output common mode, taken at the end of
* each transfer, is followed until it is back within 10 mV of its final value.

* OPTIONS
.include whole_circuit_options.inc

* PARAMETERS
.param fclk=40e6 tramp=0.2u trst=0.3u tkick=0.55u

* SUPPLY, SOURCES, DUT AND LOAD
.include first_integrator.inc

* FORCE
vkick kick_s 0 pwl(0 0 {tkick} 0 {tkick+100p} 0.48)
rkick kick_s kick 50
xck kick xi1.vbpc cap_cmim w=5.72u l=5.72u

* MEASUREMENT
.control
save v(clk) v(kick) v(xi1.vbpc) v(y1p) v(y1n)
tran 100p 2.6u 0 0.25n
let clk = v(clk)
let kick = v(kick)
let vbpc = v(xi1.vbpc)
let yp = v(y1p)
let yn = v(y1n)
linearize clk kick vbpc yp yn
set wr_vecnames
set wr_singlescale
wrdata cmfb.dat clk kick vbpc yp yn
rusage all
.endc
.end
