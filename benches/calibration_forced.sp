Residual overshoot of the first integrator with its code forced, fast speed: prints code, residual_mv, untrimmed_mv and timeouts through duiramp.forced_run
* benches/calibration.sp with the calibration logic taken out. The code comes in as the parameter
* code1, cal is held high, so the input and C3's charge rest on vcm as in calibration, and the
* integrators are shorted while rst_n is low. After 14 clocks the residual is read as the
* calibration bench reads it, over 16 transfers. make trim_drift forces the code that the
* calibration bench found at one temperature and runs this deck at another.

* OPTIONS
.include whole_circuit_options.inc
.option chgtol=1e-14

* PARAMETERS
.param fclk=40e6 tramp=0.2u trst=0.3u code1=32

* SUPPLY, SOURCES AND DUT
.include integrators.inc
xspd speed vdd vss sg13g2_tiehi

* FORCED CODE AND SEQUENCE
vk0 k1_0 0 pwl(0 0 {tramp} {vdd*(floor(code1/1)-2*floor(code1/2))})
vk1 k1_1 0 pwl(0 0 {tramp} {vdd*(floor(code1/2)-2*floor(code1/4))})
vk2 k1_2 0 pwl(0 0 {tramp} {vdd*(floor(code1/4)-2*floor(code1/8))})
vk3 k1_3 0 pwl(0 0 {tramp} {vdd*(floor(code1/8)-2*floor(code1/16))})
vk4 k1_4 0 pwl(0 0 {tramp} {vdd*(floor(code1/16)-2*floor(code1/32))})
vk5 k1_5 0 pwl(0 0 {tramp} {vdd*(floor(code1/32)-2*floor(code1/64))})
vkh k1_h 0 pwl(0 0 {tramp} {vdd*2*(code1-floor(code1))})  $ code1 may end in a half step
xcal cal vdd vss sg13g2_tiehi
xcalb cal_b vdd vss sg13g2_tielo
xshort short rst_n vdd vss sg13g2_inv_1
xshortb short_b short vdd vss sg13g2_inv_1

* LOAD
* x nodes of the absent second integrator, as in benches/second_absent.inc
xx2p x2p vss cap_cmim w=26.8u l=26.8u
xx2n x2n vss cap_cmim w=26.8u l=26.8u

* MEASUREMENT
.control
save v(clk) v(rst_n) v(p2e) v(x1p) v(x1n) v(xi1.corr) v(xi1.trip) v(xi1.on) v(timeout1)
+ v(k1_0) v(k1_1) v(k1_2) v(k1_3) v(k1_4) v(k1_5) v(k1_h)
tran 100p 1.1u 0 0.1n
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
set wr_vecnames
set wr_singlescale
wrdata calibration.dat clk rst_n tre xp xn corr trip on timeout k0 k1 k2 k3 k4 k5 kh
rusage all
.endc
.end
