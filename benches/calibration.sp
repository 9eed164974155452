Overshoot calibration of the first integrator, fast speed: prints clocks, residual_mv, untrimmed_mv, correction_mv, lsb_mv, trip_to_off_ns and timeouts through duiramp.calibration_run
* residual_mv is read at the sign latch's inputs and divided by the gain of a copy of the detector
* (detector_gain.inc), so it is taken against the detector's own balance point. x_residual_mv is the x
* difference itself, and static_offset_mv the part of it that the detector's offset holds.
* The first integrator with C3 attached, its bias and phases, and the calibration logic. The second
* integrator is absent: its timeout input is tied high, so its search never ends and the first one
* stays in calibration (zero differential input) for the 16 clocks after it has settled.
* The search settles 28 or 29 clocks after the release. With the planted strap fault it stops only
* after 38 clocks at the slow corner, and the fault must still leave 16 frozen clocks to be judged,
* so the run ends at 1.8 us, 60 clocks after the release.

* OPTIONS
.include whole_circuit_options.inc
* The residual is read transfer by transfer: at the fast corner chgtol = 3e-14 and 5e-14 read 3.1 and
* 3.6 mV against 0.7 mV at 1e-14, so this bench keeps ngspice's default.
.option chgtol=1e-14

* PARAMETERS
.param fclk=40e6 tramp=0.2u trst=0.3u tgain=1u

* SUPPLY, SOURCES, DUT AND LOAD
.include first_integrator.inc
.include detector_gain.inc

* MEASUREMENT
.control
save v(clk) v(rst_n) v(p2e) v(x1p) v(x1n) v(xi1.corr) v(xi1.trip) v(xi1.on) v(timeout1)
+ v(k1_0) v(k1_1) v(k1_2) v(k1_3) v(k1_4) v(k1_5) v(k1_h) v(xi1.dop) v(xi1.don)
+ v(gain_inp) v(gain_inn) v(gain_outp) v(gain_outn)
tran 100p 1.8u 0 0.1n
let clk = v(clk)
let rst_n = v(rst_n)
let tre = v(p2e)
let xp = v(x1p)
let xn = v(x1n)
let corr = v(xi1.corr)
let trip = v(xi1.trip)
let on = v(xi1.on)
let timeout = v(timeout1)
let k0 = v(k1_0)
let k1 = v(k1_1)
let k2 = v(k1_2)
let k3 = v(k1_3)
let k4 = v(k1_4)
let k5 = v(k1_5)
let kh = v(k1_h)
let dp = v(xi1.dop)
let dn = v(xi1.don)
let gain_in = v(gain_inp) - v(gain_inn)
let gain_out = v(gain_outp) - v(gain_outn)
* wrdata writes the simulator's own time points, not a 100 ps grid, because the sources' turn-off
* and the array's step overlap within a few hundred picoseconds and are read apart.
set wr_vecnames
set wr_singlescale
wrdata calibration.dat clk rst_n tre xp xn corr trip on timeout k0 k1 k2 k3 k4 k5 kh dp dn gain_in gain_out
rusage all
.endc
.end
