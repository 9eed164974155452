Crossing detector offset as its sign latch reads it, a slow differential ramp clocked through the latch
* prints offset_mv (input at which the latch decision flips), balance_mv (preamp balance point), gain (DC gain to the latch inputs), gain_pre (preamp gain)

.param lo=-0.016 hi=0.016 period=10n steps=32 t0=20n
.param vx={vdd*5/8}

* SUPPLY
vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed_in 0 {vdd}
rspeed speed_in speed 50

* INPUTS
* The latch samples the ramp at each rising clock edge, t0 + (k + 0.5) period, which meets the ramp
* at lo + (k + 0.5) (hi - lo) / steps.
vcm cm 0 {vx}
vhalf inp cm dc 0 pwl(0 {lo/2} {t0} {lo/2} {t0+steps*period} {hi/2})
einn inn cm inp cm -1

* CLOCK
* High for the second half of each period, so the latch resets and the sign stage recovers from the
* kickback before the next decision.
vclk clk_src 0 pulse(0 {vdd} {t0+period/2} 50p 50p {period/2-50p} {period})
rclk clk_src clk 50

* BIAS
xbias vdd 0 ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias

* DUT
xdut vdd 0 inp inn vbn_det outp outn trip crossing_detector

* LOAD
xsign vdd 0 outp outn clk sign_p sign_n quantizer
xramp vdd 0 vdd 0 vdd trip on on_b corr timeout ramp_control

* MEASUREMENT
.control
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(xdut.prep) v(xdut.pren) v(sign_p)

* balance point and gains, latch in reset
dc vhalf -0.01 0.01 25u
let diff = v(inp) - v(inn)
let pre = v(xdut.prep) - v(xdut.pren)
let out = v(outp) - v(outn)
let db = -1
meas dc db when pre=0 cross=1
if db > -0.01 & db < 0.01
  let balance_mv = 2*db*1e3
  print balance_mv
  let dpre = deriv(pre)/2
  let dout = deriv(out)/2
  let gain_pre = -1
  let gain = -1
  meas dc gain_pre find dpre at=$&db
  meas dc gain find dout at=$&db
  if gain_pre > 1 & gain > 1
    print gain_pre gain
  else
    echo "gain = failed"
  end
else
  echo "balance_mv = failed"
  echo "gain = failed"
end

* coarse ramp, 1 mV a clock from -16 mV
* Each tran opens a new plot, so the flip found here reaches the fine ramp as a shell variable.
set coarse_found = 0
tran 50p 350n
let clocks = 32
let half = v(vdd)[0]/2
let diff = v(inp) - v(inn)
let seen = 0
let found = 0
let bad = 0
let last = 0
let flip = 0
let k = 0
while k < clocks
  let tedge = 20e-9 + (k + 0.5)*10e-9
  let tread = tedge + 4.5e-9
  let dk = -1
  let sk = -1
  meas tran dk find diff at=$&tedge
  meas tran sk find v(sign_p) at=$&tread
  if sk < 0
    let bad = 1
  end
  if sk < half
    let seen = 1
  else
    if found = 0 & seen = 1
      let flip = (last + dk)/2
      let found = 1
    end
  end
  let last = dk
  let k = k + 1
end
if found = 1 & bad = 0
  set coarse = "$&flip"
  set coarse_found = 1
end

* fine ramp, 1.5 mV over 24 clocks about the coarse flip
if $coarse_found = 0
  echo "offset_mv = failed"
else
  let start = $coarse - 0.001
  let stop = $coarse + 0.0005
  alterparam lo = $&start
  alterparam hi = $&stop
  alterparam steps = 24
  reset
  tran 50p 270n
  let clocks = 24
  let half = v(vdd)[0]/2
  let diff = v(inp) - v(inn)
  let seen = 0
  let found = 0
  let bad = 0
  let last = 0
  let flip = 0
  let k = 0
  while k < clocks
    let tedge = 20e-9 + (k + 0.5)*10e-9
    let tread = tedge + 4.5e-9
    let dk = -1
    let sk = -1
    meas tran dk find diff at=$&tedge
    meas tran sk find v(sign_p) at=$&tread
    if sk < 0
      let bad = 1
    end
    if sk < half
      let seen = 1
    else
      if found = 0 & seen = 1
        let flip = (last + dk)/2
        let found = 1
      end
    end
    let last = dk
    let k = k + 1
  end
  if found = 1 & bad = 0
    let offset_mv = flip*1e3
    print offset_mv
  else
    echo "offset_mv = failed"
  end
end
rusage all
.endc
