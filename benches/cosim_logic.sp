cosim_logic: calibration logic co-simulated in Icarus behind kit cells
* Prints code1_final, code2_final, cal_done_us, cal_done_clock and cal_error.
* The logic runs from build/rtl/overshoot_calibration.vvp, which `make rtl` builds.

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* STIMULUS
* Clock edges rise at 10 ns + k 25 ns. After the release at 72 ns the entry clock is the one
* from 110 ns. Both signs first push their codes 8 steps (int1 up to 40, int2 down to 24) and
* then alternate once per clock, as a settled search would. sign1 changes just after rising
* edges and sign2 just after falling edges, as the residual-sign latches do.
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 12.4n 25n)
vrst rst_src 0 pwl(0 0 72n 0 72.1n {vdd})
vspeed speed_src 0 {vdd}
vsign1 sign1_src 0 pwl(0 {vdd} 386n {vdd} 386.1n 0 411n 0 411.1n {vdd} 436n {vdd}) r=386n
vsign2 sign2_src 0 pwl(0 0 373.5n 0 373.6n {vdd} 398.5n {vdd} 398.6n 0 423.5n 0) r=373.5n
vtimeout timeout_src 0 0
rclk clk_src clk_in 50
rrst rst_src rst_n 50
rspeed speed_src speed 50
rsign1 sign1_src sign1 50
rsign2 sign2_src sign2 50
rtimeout timeout_src timeout 50
xclk1 clk_mid clk_in vdd vss sg13g2_inv_1
xclk2 clk clk_mid vdd vss sg13g2_inv_1

* DUT
.include ../cells/calibration_logic.spice
xdut vdd vss clk rst_n speed sign1 sign2 timeout timeout
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 half1 half2
+ cal cal_b short_int short_b cal_done cal_error calibration_logic

* LOAD
xl1 done_pad cal_done vdd vss sg13g2_inv_1
xl2 error_pad cal_error vdd vss sg13g2_inv_1

* MEASUREMENT
.control
save v(vdd) v(clk) v(rst_n) v(cal_done) v(cal_error) v(code1_5) v(code1_4) v(code1_3) v(code1_2) v(code1_1) v(code1_0) v(code2_5) v(code2_4) v(code2_3) v(code2_2) v(code2_1) v(code2_0)
tran 1n 2.2u
meas tran vdd_value find v(vdd) at=1n
let vh = vdd_value / 2

let t_release = -1
let t_done = -1
meas tran t_release when v(rst_n)=$&vh rise=1
meas tran t_done when v(cal_done)=$&vh rise=1
meas tran error_level find v(cal_error) at=2.19u
meas tran c1_5 find v(code1_5) at=2.19u
meas tran c1_4 find v(code1_4) at=2.19u
meas tran c1_3 find v(code1_3) at=2.19u
meas tran c1_2 find v(code1_2) at=2.19u
meas tran c1_1 find v(code1_1) at=2.19u
meas tran c1_0 find v(code1_0) at=2.19u
meas tran c2_5 find v(code2_5) at=2.19u
meas tran c2_4 find v(code2_4) at=2.19u
meas tran c2_3 find v(code2_3) at=2.19u
meas tran c2_2 find v(code2_2) at=2.19u
meas tran c2_1 find v(code2_1) at=2.19u
meas tran c2_0 find v(code2_0) at=2.19u

let code1_final = 32 * (c1_5 gt vh) + 16 * (c1_4 gt vh) + 8 * (c1_3 gt vh) + 4 * (c1_2 gt vh) + 2 * (c1_1 gt vh) + (c1_0 gt vh)
let code2_final = 32 * (c2_5 gt vh) + 16 * (c2_4 gt vh) + 8 * (c2_3 gt vh) + 4 * (c2_2 gt vh) + 2 * (c2_1 gt vh) + (c2_0 gt vh)
let cal_error = error_level gt vh
print code1_final code2_final cal_error
if t_done > t_release & t_release > 0
  let cal_done_us = (t_done - t_release) * 1e6
  let cal_done_clock = floor((t_done - t_release) / 25n)
  print cal_done_us cal_done_clock
else
  echo "cosim_logic: cal_done never rose"
end
rusage all
.endc

.end
