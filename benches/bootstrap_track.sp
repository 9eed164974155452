bootstrapped input switch, on resistance, tracking of a full-scale step, gate stress
* prints ron_ohm, track_err_mv, vgs_max_v, gate_off_mv, hold_step_mv

.param vcm={vdd/2}

* SUPPLY
vdd vdd 0 {vdd}

* PHASE
* on from 0.5 to 12.5 ns of each 25 ns clock
von on_src 0 pulse(0 {vdd} 0.5n 100p 100p 11.9n 25n)
ron on_src on_in 50
xon1 on_b on_in vdd 0 sg13g2_inv_2
xon2 on on_b vdd 0 sg13g2_inv_2

* INPUT
* full-scale steps in the off phase: vcm - 0.2, vcm + 0.2, vcm - 0.2, vcm + 0.2
vin in_src 0 pwl(0 {vcm-0.2} 18n {vcm-0.2} 18.1n {vcm+0.2} 43n {vcm+0.2} 43.1n {vcm-0.2}
+ 68n {vcm-0.2} 68.1n {vcm+0.2})
rin in_src in 50

* DUT
xdut vdd 0 in out on on_b bootstrap_switch

* LOAD
xc1 out 0 cap_cmim w=11.5u l=11.5u

* RESISTANCE
* three more switches carry a small current at vcm - 0.2, vcm and vcm + 0.2
vr1a r1a_src 0 {vcm-0.2}
vr1b r1b_src 0 {vcm-0.19}
rr1a r1a_src r1a 50
rr1b r1b_src r1b 50
xr1 vdd 0 r1a r1b on on_b bootstrap_switch
vr2a r2a_src 0 {vcm}
vr2b r2b_src 0 {vcm+0.01}
rr2a r2a_src r2a 50
rr2b r2b_src r2b 50
xr2 vdd 0 r2a r2b on on_b bootstrap_switch
vr3a r3a_src 0 {vcm+0.2}
vr3b r3b_src 0 {vcm+0.19}
rr3a r3a_src r3a 50
rr3b r3b_src r3b 50
xr3 vdd 0 r3a r3b on on_b bootstrap_switch

* MEASUREMENT
.control
save v(in_src) v(in) v(out) v(xdut.gate) v(r1a) v(r1b) v(r1b_src) v(r2a) v(r2b) v(r2b_src) v(r3a) v(r3b) v(r3b_src)
tran 10p 100n
let fails = 0

* tracking at the end of each on phase, hold step after it
let track_err = 0
let hold_step = 0
let k = 1
while k lt 4
  let te = 25n*k + 12.4n
  let th = 25n*k + 16n
  let vo = -1
  let vi = -1
  let vh = -1
  meas tran vo find v(out) at=$&te
  meas tran vi find v(in_src) at=$&te
  meas tran vh find v(out) at=$&th
  if (vo lt 0) or (vi lt 0) or (vh lt 0)
    let fails = fails + 1
  end
  let track_err = max(track_err, abs(vo - vi))
  let hold_step = max(hold_step, abs(vh - vo))
  let k = k + 1
end

* on resistance in the middle of the second on phase
let ron = 0
let tr = 33n
let va = -1
let vb = -1
let vs = -1
meas tran va find v(r1a) at=$&tr
meas tran vb find v(r1b) at=$&tr
meas tran vs find v(r1b_src) at=$&tr
let ron = max(ron, (va - vb)/((vb - vs)/50))
let ok1 = (va gt 0) and (vb gt 0) and (vs gt 0)
let va = -1
let vb = -1
let vs = -1
meas tran va find v(r2a) at=$&tr
meas tran vb find v(r2b) at=$&tr
meas tran vs find v(r2b_src) at=$&tr
let ron = max(ron, (vb - va)/((vs - vb)/50))
let ok2 = (va gt 0) and (vb gt 0) and (vs gt 0)
let va = -1
let vb = -1
let vs = -1
meas tran va find v(r3a) at=$&tr
meas tran vb find v(r3b) at=$&tr
meas tran vs find v(r3b_src) at=$&tr
let ron = max(ron, (va - vb)/((vb - vs)/50))
let ok3 = (va gt 0) and (vb gt 0) and (vs gt 0)
if (ok1 and ok2 and ok3) eq 0
  let fails = fails + 1
end

* gate stress against both switch terminals, and the gate in the off phase
let vgs_in = v(xdut.gate) - v(in)
let vgs_out = v(xdut.gate) - v(out)
let gmax_in = -1
let gmax_out = -1
let goff = -1
meas tran gmax_in max vgs_in from=20n to=100n
meas tran gmax_out max vgs_out from=20n to=100n
meas tran goff max v(xdut.gate) from=67n to=74n
let vgs_max_v = max(gmax_in, gmax_out)
let gate_off_mv = goff*1e3
if (gmax_in lt 0) or (gmax_out lt 0) or (goff lt -1)
  let fails = fails + 1
end

let ron_ohm = ron
let track_err_mv = track_err*1e3
let hold_step_mv = hold_step*1e3
if fails gt 0
  let ron_ohm = 1e9
  let track_err_mv = 999
  let vgs_max_v = 999
end
echo "ron_ohm = $&ron_ohm"
echo "track_err_mv = $&track_err_mv"
echo "vgs_max_v = $&vgs_max_v"
echo "gate_off_mv = $&gate_off_mv"
echo "hold_step_mv = $&hold_step_mv"
rusage all
.endc
.end
