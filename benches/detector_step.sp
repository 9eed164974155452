Crossing detector alone, fed 52 mV/ns differential at x, with its latch and ramp_control loads as MIMs
* prints delay_ns, idet_ua

.param vx={vdd*5/8}

* SUPPLY
vdd vdd 0 {vdd}
vmeas vdd vdd_det 0
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed 0 {vdd}

* INPUTS
* Each side moves by half the differential swing, so the x nodes see 52 mV/ns from -0.3 V.
vinp inp_src 0 pwl(0 {vx-0.15} 2n {vx-0.15} 16n {vx+0.214})
vinn inn_src 0 pwl(0 {vx+0.15} 2n {vx+0.15} 16n {vx-0.214})
rinp inp_src inp 1k
rinn inn_src inn 1k
xcinp inp 0 cap_cmim w=32.6u l=32.6u
xcinn inn 0 cap_cmim w=32.6u l=32.6u

* BIAS
* The bias cell is a stimulus here, simulated from its schematic.
.include cells/bias.spice
xbias vdd 0 ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias

* DUT
xdut vdd_det 0 inp inn vbn_det outp outn trip crossing_detector

* LOAD
* About 10 fF of ramp_control gates on trip and 5 fF of latch input on each sign output.
xct trip 0 cap_cmim w=2.6u l=2.6u
xcp outp 0 cap_cmim w=1.8u l=1.8u
xcn outn 0 cap_cmim w=1.8u l=1.8u

* MEASUREMENT
.control
save v(vdd) v(inp) v(inn) v(trip) i(vmeas)
tran 5p 14n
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
meas tran idet avg i(vmeas) from=1n to=6n
if idet > 0
  let idet_ua = idet*1e6
  print idet_ua
else
  echo "idet_ua = failed"
end
rusage all
.endc
.end
