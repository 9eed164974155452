Charge sink output current with the real bias, output held at mid-supply and at the ends of its swing
* prints iout_ua, iout_low_ua, iout_high_ua

* SUPPLY
vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed 0 {vdd}

* CONTROL
von on 0 {vdd}
von_b on_b 0 0
vpre pre 0 0
vpre_b pre_b 0 {vdd}

* BIAS
* The bias cell is a stimulus here, simulated from its schematic.
.include cells/bias.spice
xbias vdd 0 ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias

* DUT
* The output source steps through mid-supply and VDD/2 -+ 0.35 V, 4 ns each.
vout out 0 pwl(0 {vdd/2} 4n {vdd/2} 4.1n {vdd/2-0.35} 8n {vdd/2-0.35} 8.1n {vdd/2+0.35} 12n {vdd/2+0.35})
xdut vdd 0 out vbn_chg vcas_n on on_b pre pre_b vpresetp charge_source_n

* MEASUREMENT
.control
save v(out) i(vout)
tran 10p 12n
rusage all
let mid = 0
let low = 0
let high = 0
meas tran mid avg i(vout) from=3n to=4n
meas tran low avg i(vout) from=7n to=8n
meas tran high avg i(vout) from=11n to=12n
let iout_ua = -mid*1e6
let iout_low_ua = -low*1e6
let iout_high_ua = -high*1e6
print iout_ua iout_low_ua iout_high_ua
.endc
.end
