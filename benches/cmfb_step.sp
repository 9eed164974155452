CMFB step of the first integrator, fast speed: prints settle_clocks, kick_mv, cm_peak_mv, cm_error_mv and cpu_s_per_clock through duiramp.cmfb_run
* The setup of the calibration bench. The kick falls 7 ns into the hold phase of clock 30, while the
* CMFB state (the p-source gate vbpc) floats on its sense capacitors. The common mode comes back from
* reset within 10 mV of vcm by clock 17 (fast), 19 (typical) and 25 (slow), so at clock 30 every
* corner has been settled for at least five clocks. 0.36 V through 50 fF of MIM then moves
* vbpc by at least 150 mV, which kick_mv reads within that hold phase. The output common mode, taken
* at the end of each transfer, is followed until it stays within 10 mV of vcm. The record ends at
* 1.4 us, 25 transfers after the kick: about 6 to settle, the 16 that duiramp.cmfb_run asks for
* after settling and 3 to spare.

* OPTIONS
.include whole_circuit_options.inc

* PARAMETERS
.param fclk=40e6 tramp=0.2u trst=0.3u tkick=0.7695u vkick=0.36

* SUPPLY, SOURCES, DUT AND LOAD
.include first_integrator.inc

* FORCE
vkick kick_s 0 pwl(0 0 {tkick} 0 {tkick+100p} {vkick})
rkick kick_s kick 50
xck kick xi1.vbpc cap_cmim w=5.72u l=5.72u

* MEASUREMENT
.control
save v(clk) v(kick) v(xi1.vbpc) v(y1p) v(y1n) v(vcm)
tran 100p 1.4u 0 0.1n
let clk = v(clk)
let kick = v(kick)
let vbpc = v(xi1.vbpc)
let yp = v(y1p)
let yn = v(y1n)
let vcm = v(vcm)
linearize clk kick vbpc yp yn vcm
set wr_vecnames
set wr_singlescale
wrdata cmfb.dat clk kick vbpc yp yn vcm
rusage all
.endc
.end
