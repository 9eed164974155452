Overshoot calibration of the second integrator, fast speed: prints clocks, residual_mv, untrimmed_mv, correction_mv, lsb_mv, trip_to_off_ns and timeouts through duiramp.calibration_run
* Both integrators, their bias and phases, the quantizer's load and the calibration logic. The first
* integrator's timeout input to the logic is tied high, so its search never ends and the second one
* stays in calibration for the 16 clocks after it has settled, with C3 and C5 switching onto x2 as in
* conversion.

* OPTIONS
.include whole_circuit_options.inc
.option chgtol=1e-14

* PARAMETERS
.param fclk=40e6 tramp=0.2u trst=0.3u tgain=1u

* SUPPLY, SOURCES AND FIRST INTEGRATOR
.include integrators.inc
xspd speed vdd vss sg13g2_tiehi
xs1 sign1_tied vdd vss sg13g2_tielo
xt1 timeout1_tied vdd vss sg13g2_tiehi
xcal vdd vss clk rst_n speed sign1_tied sign2 timeout1_tied timeout2
+ k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k2_0 k2_1 k2_2 k2_3 k2_4 k2_5 k1_h k2_h cal cal_b short short_b cal_done cal_error
+ calibration_logic

* SECOND INTEGRATOR AND QUANTIZER
xi2 vdd vss x2p x2n y2p y2n vcm vcmx vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp
+ p1 p1_b p1e p2 p2_b pre2 short short_b cal_b k2_0 k2_1 k2_2 k2_3 k2_4 k2_5 k2_h sign2 timeout2
+ cbsc_integrator cxw=19.0u
xd2p y2p vss cap_cmim w=11.5u l=11.5u
xd2n y2n vss cap_cmim w=11.5u l=11.5u
xq vdd vss y2p y2n p1e_b vq vq_b quantizer
.include detector_gain.inc

* MEASUREMENT
.control
save v(clk) v(rst_n) v(p1e) v(x2p) v(x2n) v(xi2.corr) v(xi2.trip) v(xi2.on) v(timeout2)
+ v(k2_0) v(k2_1) v(k2_2) v(k2_3) v(k2_4) v(k2_5) v(k2_h) v(xi2.dop) v(xi2.don)
+ v(gain_inp) v(gain_inn) v(gain_outp) v(gain_outn)
tran 100p 1.8u 0 0.1n
let clk = v(clk)
let rst_n = v(rst_n)
let tre = v(p1e)
let xp = v(x2p)
let xn = v(x2n)
let corr = v(xi2.corr)
let trip = v(xi2.trip)
let on = v(xi2.on)
let timeout = v(timeout2)
let k0 = v(k2_0)
let k1 = v(k2_1)
let k2 = v(k2_2)
let k3 = v(k2_3)
let k4 = v(k2_4)
let k5 = v(k2_5)
let kh = v(k2_h)
let dp = v(xi2.dop)
let dn = v(xi2.don)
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
