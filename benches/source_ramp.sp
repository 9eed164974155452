Charge source and sink ramping 700 fF outputs from the real bias
* prints slope_p_mv_ns, slope_n_mv_ns, slope_p_slow_mv_ns, slope_n_slow_mv_ns, cm_drift_mv, toff_ns, preset_err_mv, preset_from_v, preset_step_p_mv, preset_step_n_mv, vg_kick_mv (settled), vg_spike_mv

.param fast=1 stretch=1

* SUPPLY
vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed_in 0 {vdd*fast}
rspeed speed_in speed 50

* CONTROL
* One ramp stopped near VDD/2 + 0.1 V for the turn-off, a second one carrying the outputs past VDD/2 +- 0.35 V, then a preset.
von on_src 0 pwl(0 0 {2.8n*stretch} 0 {2.8n*stretch+0.1n} {vdd} {12.3n*stretch} {vdd} {12.3n*stretch+0.1n} 0
+ {14n*stretch} 0 {14n*stretch+0.1n} {vdd} {19n*stretch} {vdd} {19n*stretch+0.1n} 0)
ron on_src on_in 50
xi1 on_b on_in vdd 0 sg13g2_inv_2
xi2 on on_b vdd 0 sg13g2_inv_4
vpre pre_src 0 pwl(0 {vdd} 2.6n {vdd} 2.7n 0
+ {21n*stretch} 0 {21n*stretch+0.1n} {vdd} {21n*stretch+0.6n} {vdd} {21n*stretch+0.7n} 0)
rpre pre_src pre_in 50
xi3 pre_a pre_in vdd 0 sg13g2_inv_1
xi4 pre_c pre_a vdd 0 sg13g2_inv_4
xi5 pre_b pre_c vdd 0 sg13g2_inv_8
xi6 pre pre_b vdd 0 sg13g2_inv_8

* BIAS
xbias vdd 0 ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias

* DUT
xsp vdd 0 outp vg vcas_p on on_b pre pre_b vpresetn charge_source_p
xsn vdd 0 outn vbn_chg vcas_n on on_b pre pre_b vpresetp charge_source_n

* LOAD
* The p source gate is held like the CMFB node: sampled from vbref while off and left on 75 fF during the ramp.
xg1 vbref on_b vg 0 sg13_lv_nmos w=0.3u l=0.13u
xg2 vbref on vg vdd sg13_lv_pmos w=0.3u l=0.13u
xcg vg vdd cap_cmim w=7u l=7u
xcp outp 0 cap_cmim w=21.4u l=21.4u
xcn outn 0 cap_cmim w=21.4u l=21.4u

* MEASUREMENT
.control
save v(vdd) v(outp) v(outn) v(on) v(on_b) v(pre) v(pre_b) v(vg) v(vbref) v(vpresetn) v(vpresetp)
tran 5p 25n
let vh = v(vdd)[0]
let half = vh/2
let cm = (v(outp) + v(outn))/2
let lo = vh/2 - 0.1
let hi = vh/2 + 0.1

let tp1 = -1
let tp2 = -1
let tn1 = -1
let tn2 = -1
meas tran tp1 when v(outp)=$&lo rise=1
meas tran tp2 when v(outp)=$&hi rise=1
meas tran tn1 when v(outn)=$&hi fall=1
meas tran tn2 when v(outn)=$&lo fall=1
if tp1 > 0 & tp2 > tp1
  let slope_p_mv_ns = 0.2e-6/(tp2 - tp1)
  print slope_p_mv_ns
else
  echo "slope_p_mv_ns = failed"
end
if tn1 > 0 & tn2 > tn1
  let slope_n_mv_ns = 0.2e-6/(tn2 - tn1)
  print slope_n_mv_ns
else
  echo "slope_n_mv_ns = failed"
end

* common mode over the first 0.4 V of the p ramp
let ton = -1
let p0 = -1
let cm0 = -1
let t4 = -1
let cm4 = -1
meas tran ton when v(on)=$&half rise=1
let ts = ton + 0.3n
meas tran p0 find v(outp) at=$&ts
meas tran cm0 find cm at=$&ts
let p4 = p0 + 0.4
meas tran t4 when v(outp)=$&p4 rise=1
meas tran cm4 find cm at=$&t4
if ton > 0 & p0 > 0 & cm0 > 0 & t4 > 0 & cm4 > 0
  let cm_drift_mv = (cm4 - cm0)*1e3
  print cm_drift_mv
else
  echo "cm_drift_mv = failed"
end

* turn-off, worse of source and sink, from the earlier of the two enable edges
let toff1 = -1
let toff2 = -1
let tsp = -1
let tsn = -1
meas tran toff1 when v(on)=$&half fall=1
meas tran toff2 when v(on_b)=$&half rise=1
let tref = (toff1 + toff2 - abs(toff1 - toff2))/2
let tlook = tref - 0.1e-9
let dp = deriv(v(outp))
let dn = -deriv(v(outn))
let thp = 0.05*0.2/(tp2 - tp1)
let thn = 0.05*0.2/(tn2 - tn1)
meas tran tsp when dp=$&thp fall=1 td=$&tlook
meas tran tsn when dn=$&thn fall=1 td=$&tlook
if toff1 > 0 & toff2 > 0 & tsp > 0 & tsn > 0 & tp2 > tp1 & tn2 > tn1
  let toff_ns = ((tsp + tsn + abs(tsp - tsn))/2 - tref)*1e9
  print toff_ns
else
  echo "toff_ns = failed"
end

* p source gate kick, settled over the ramp and as a spike at the turn-on edge
let vg0 = -1
let vgmin = -1
let vgmax = -1
let spmin = -1
let spmax = -1
let tk = ton + 1n
meas tran vg0 find v(vg) at=2.7n
meas tran vgmin min v(vg) from=$&tk to=12.3n
meas tran vgmax max v(vg) from=$&tk to=12.3n
meas tran spmin min v(vg) from=2.7n to=$&tk
meas tran spmax max v(vg) from=2.7n to=$&tk
if vg0 > 0 & vgmin > 0 & vgmax > 0 & spmin > 0 & spmax > 0
  let up = abs(vgmax - vg0)
  let down = abs(vgmin - vg0)
  let vg_kick_mv = (up + down + abs(up - down))/2*1e3
  let up = abs(spmax - vg0)
  let down = abs(spmin - vg0)
  let vg_spike_mv = (up + down + abs(up - down))/2*1e3
  print vg_kick_mv vg_spike_mv
else
  echo "vg_kick_mv = failed"
end

* preset from about VDD/2 +- 0.35 V, error where the preset gates start to open, step left by their charge
let tpf = -1
let ep = -1
let en = -1
let sp = -1
let sn = -1
meas tran sp find v(outp) at=20.9n
meas tran sn find v(outn) at=20.9n
let tpf_lvl = 0.03*vh
meas tran tpf when v(pre_b)=$&tpf_lvl rise=2
let tend = tpf + 1n
let errp = v(outp) - v(vpresetn)
let errn = v(outn) - v(vpresetp)
meas tran ep find errp at=$&tpf
meas tran en find errn at=$&tpf
meas tran kp find errp at=$&tend
meas tran kn find errn at=$&tend
if tpf > 0 & sp > 0 & sn > 0
  let preset_err_mv = (abs(ep) + abs(en) + abs(abs(ep) - abs(en)))/2*1e3
  let preset_step_p_mv = (kp - ep)*1e3
  let preset_step_n_mv = (kn - en)*1e3
  print preset_step_p_mv preset_step_n_mv
  let preset_from_v = (sp - sn - abs(sp + sn - vh))/2
  print preset_err_mv preset_from_v
else
  echo "preset_err_mv = failed"
end

* slow speed slopes
alterparam fast=0
alterparam stretch=6
reset
tran 20p 60n
rusage all
let vh = v(vdd)[0]
let lo = vh/2 - 0.1
let hi = vh/2 + 0.1
let tp1 = -1
let tp2 = -1
let tn1 = -1
let tn2 = -1
meas tran tp1 when v(outp)=$&lo rise=1
meas tran tp2 when v(outp)=$&hi rise=1
meas tran tn1 when v(outn)=$&hi fall=1
meas tran tn2 when v(outn)=$&lo fall=1
if tp1 > 0 & tp2 > tp1
  let slope_p_slow_mv_ns = 0.2e-6/(tp2 - tp1)
  print slope_p_slow_mv_ns
else
  echo "slope_p_slow_mv_ns = failed"
end
if tn1 > 0 & tn2 > tn1
  let slope_n_slow_mv_ns = 0.2e-6/(tn2 - tn1)
  print slope_n_slow_mv_ns
else
  echo "slope_n_slow_mv_ns = failed"
end
.endc
