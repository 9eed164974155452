Crossing detector noise at balance, both inputs at the x-node level through 1 kohm
* prints noise_uv (the larger of noise_trip_uv and noise_sign_uv), noise_trip_uv (preamp output noise to 1 GHz over its DC gain, as the
* trip path sees it), noise_sign_uv (the same at the sign latch inputs), gain_pre, gain, noise_src_uv (the source resistors alone),
* rppd_ratio (rppd noise over that of an ideal resistor of its value)

.param vx={vdd*5/8}

* SUPPLY
vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed_in 0 {vdd}
rspeed speed_in speed 50

* INPUTS
vsrc inp_src 0 dc {vx} ac 1
vref inn_src 0 dc {vx}
rinp inp_src inp 1k
rinn inn_src inn 1k
xcinp inp 0 cap_cmim w=32.6u l=32.6u
xcinn inn 0 cap_cmim w=32.6u l=32.6u

* BIAS
xbias vdd 0 ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias

* DUT
xdut vdd 0 inp inn vbn_det outp outn trip crossing_detector

* LOAD
* The sign latch sits in reset, as it does while the detector is watching.
vclk clk_src 0 0
rclk clk_src clk 50
xsign vdd 0 outp outn clk sign_p sign_n quantizer
xramp vdd 0 vdd 0 vdd trip on on_b corr timeout ramp_control

* RPPD NOISE CHECK
* A load-sized rppd alone, fed through a noiseless 1 Mohm, must show the noise of an ideal resistor of its value.
vcheck check_src 0 dc 1 ac 1
rcheck check_src check 1meg noisy=0
xrcheck check 0 0 rppd w=1u l=24u
videal ideal_src 0 dc 1 ac 1
rfeed ideal_src ideal 1meg noisy=0
rideal ideal 0 1k

* MEASUREMENT
.control
op
ac dec 1 1k 1k
let gain_pre = abs(v(xdut.prep) - v(xdut.pren))
let gain = abs(v(outp) - v(outn))

* trip path, at the preamplifier outputs
* the summary count makes ngspice keep each device's integrated share
noise v(xdut.prep,xdut.pren) vsrc dec 20 1k 1G 1000
setplot noise2
let gain_pre = ac1.gain_pre
let vn = onoise_total
let src = sqrt(onoise_total_rinp^2 + onoise_total_rinn^2)
set noise_trip = 0
if gain_pre > 1 & vn > 0
  let noise_trip_uv = vn/gain_pre*1e6
  let noise_src_uv = src/gain_pre*1e6
  print gain_pre noise_trip_uv noise_src_uv
  set noise_trip = "$&noise_trip_uv"
else
  echo "noise_trip_uv = failed"
end

* sign path, at the latch inputs
noise v(outp,outn) vsrc dec 20 1k 1G 1000
setplot noise4
let gain = ac1.gain
let vn = onoise_total
if gain > 1 & vn > 0
  let noise_sign_uv = vn/gain*1e6
  print gain noise_sign_uv
  let noise_uv = $noise_trip
  if noise_sign_uv > noise_uv
    let noise_uv = noise_sign_uv
  end
  if $noise_trip > 0
    print noise_uv
  else
    echo "noise_uv = failed"
  end
else
  echo "noise_sign_uv = failed"
  echo "noise_uv = failed"
end

op
let rvalue = 1/abs(i(vcheck)) - 1meg
alter rideal = $&rvalue
noise v(check) vcheck dec 10 1k 1meg
let rppd_noise = onoise_total
set rppd_noise = "$&rppd_noise"
noise v(ideal) videal dec 10 1k 1meg
let rppd_ratio = $rppd_noise/onoise_total
print rppd_ratio
rusage all
.endc
