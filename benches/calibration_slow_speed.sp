Overshoot calibration of the first integrator, slow speed: prints cal_error_peak and clk_peak, and clocks, residual_mv, untrimmed_mv, correction_mv, lsb_mv, trip_to_off_ns and timeouts through duiramp.calibration_run
* benches/calibration.sp at 10 MHz with speed tied low (design review case 11): the bias, the
* detector and the ramp run at their slow-speed currents, and the residual must hold to 3 mV without
* cal_error. The second integrator is absent as there, so the first stays in calibration for the
* 16 clocks after it has settled.

* OPTIONS
.include whole_circuit_options.inc
* chgtol as in benches/calibration.sp, for the residual read transfer by transfer
.option chgtol=1e-14

* PARAMETERS
* The supply ramp and reset span two and three clocks, as in benches/calibration.sp.
.param fclk=10e6 tramp=0.8u trst=1.2u tgain=4u

* SUPPLY, SOURCES, DUT AND LOAD: first_integrator.inc with speed tied low
.include integrators.inc
xspd speed vdd vss sg13g2_tielo
.include second_absent.inc
.include detector_gain.inc

* MEASUREMENT
* The step ceiling is 0.25 ns, at which this bench ran through at the three corners: 0.1 ns on a
* 100 ns clock costs four times the points of the fast-speed bench. cal_error_peak against
* clk_peak / 2 tells whether cal_error rose.
.control
save v(clk) v(rst_n) v(p2e) v(x1p) v(x1n) v(xi1.corr) v(xi1.trip) v(xi1.on) v(timeout1)
+ v(k1_0) v(k1_1) v(k1_2) v(k1_3) v(k1_4) v(k1_5) v(k1_h) v(cal_error) v(xi1.dop) v(xi1.don)
+ v(gain_inp) v(gain_inn) v(gain_outp) v(gain_outn)
tran 400p 7.2u 0 0.25n
meas tran cal_error_peak max v(cal_error)
meas tran clk_peak max v(clk)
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
