Crossing detector fed 52 mV/ns differential at x through a real source, loaded by ramp_control and the sign latch
* prints delay_ns (52 mV/ns), delay_slow_ns (13 mV/ns), offset_mv (static trip point), reset_ns, idet_ua, sign

.param a0=-0.15 a1=0.214 t0=2n t1=16n rsrc=1k tend=16n
.param vx={vdd*5/8}

* SUPPLY
vdd vdd 0 {vdd}
vmeas vdd vdd_det 0
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed_in 0 {vdd}
rspeed speed_in speed 50

* INPUTS
* Each side moves by half the differential swing, so the x nodes see 52 mV/ns from -0.3 V in the first run.
vinp inp_src 0 pwl(0 {vx+a0} {t0} {vx+a0} {t1} {vx+a1})
vinn inn_src 0 pwl(0 {vx-a0} {t0} {vx-a0} {t1} {vx-a1})
rinp inp_src inp {rsrc}
rinn inn_src inn {rsrc}
xcinp inp 0 cap_cmim w=32.6u l=32.6u
xcinn inn 0 cap_cmim w=32.6u l=32.6u

* CONTROL
vphase phase_src 0 pwl(0 0 1n 0 1.1n {vdd} {tend-2.5n} {vdd} {tend-2.4n} 0)
rphase phase_src phase_in 50
xi1 phase_b phase_in vdd 0 sg13g2_inv_1
xi2 phase phase_b vdd 0 sg13g2_inv_1
vpre pre_src 0 pwl(0 0 1n 0 1.1n {vdd} 1.6n {vdd} 1.7n 0)
rpre pre_src pre_in 50
xi3 pre_b pre_in vdd 0 sg13g2_inv_1
xi4 pre pre_b vdd 0 sg13g2_inv_1
vclk clk_src 0 pwl(0 0 {tend-3n} 0 {tend-2.9n} {vdd})
rclk clk_src clk 50

* BIAS
xbias vdd 0 ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias

* DUT
xdut vdd_det 0 inp inn vbn_det outp outn trip crossing_detector

* LOAD
xramp vdd 0 phase pre pre_b trip on on_b corr timeout ramp_control
xsign vdd 0 outp outn clk sign_p sign_n quantizer

* MEASUREMENT
.control
save v(vdd) v(inp) v(inn) v(trip) v(outp) v(outn) v(sign_p) i(vmeas)
tran 5p 16n
let half = v(vdd)[0]/2
let diff = v(inp) - v(inn)
let tz = -1
let tt = -1
meas tran tz when diff=0 rise=1
meas tran tt when v(trip)=$&half rise=1
if tz > 0 & tt > 0
  let delay_ns = (tt - tz)*1e9
  print delay_ns
else
  echo "delay_ns = failed"
end
let idet = -1
meas tran idet avg i(vmeas) from=1n to=13.5n
if idet > 0
  let idet_ua = idet*1e6
  print idet_ua
else
  echo "idet_ua = failed"
end
let sp = -1
meas tran sp find v(sign_p) at=15.5n
if sp > half
  echo "sign = 1"
else
  echo "sign = 0"
end

* slow-speed slope, 13 mV/ns
alterparam t1=58n
alterparam tend=60n
reset
tran 10p 60n
let half = v(vdd)[0]/2
let diff = v(inp) - v(inn)
let tz = -1
let tt = -1
meas tran tz when diff=0 rise=1
meas tran tt when v(trip)=$&half rise=1
if tz > 0 & tt > 0
  let delay_slow_ns = (tt - tz)*1e9
  print delay_slow_ns
else
  echo "delay_slow_ns = failed"
end

* static trip point, 0.2 mV/ns from -15 mV, positive means late
alterparam a0=-0.0075
alterparam a1=0.0075
alterparam t1=152n
alterparam tend=155n
reset
tran 50p 155n
let half = v(vdd)[0]/2
let diff = v(inp) - v(inn)
let tt = -1
let dt = -1
meas tran tt when v(trip)=$&half rise=1
meas tran dt find diff at=$&tt
if tt > 0
  let offset_mv = dt*1e3
  print offset_mv
else
  echo "offset_mv = failed"
end

* reset, the x nodes stepped from +80 mV to -300 mV in 0.3 ns as a preset does
alterparam a0=0.04
alterparam a1=-0.15
alterparam t0=5n
alterparam t1=5.3n
alterparam rsrc=50
alterparam tend=10n
reset
tran 5p 10n
let half = v(vdd)[0]/2
let tf = -1
meas tran tf when v(trip)=$&half fall=1
if tf > 5n
  let reset_ns = (tf - 5n)*1e9
  print reset_ns
else
  echo "reset_ns = failed"
end
rusage all
.endc
