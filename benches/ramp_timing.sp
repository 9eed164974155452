ramp_timing: ramp control set, trip-to-off, strobe and timeout
* Prints trip_to_off_ns, trip_to_on_ns, trip_to_on_b_ns, set_delay_ns, corr_ok, timeout_ok, stale_ok and restart_ok.

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* STIMULUS
* Case 1 trips 5 ns into the ramp of the first phase, case 2 never trips, and case 3 has the
* trip still high when the preset ends: it falls at 54 ns, and the real trip comes at 58 ns.
vphase phase_src 0 pulse(0 {vdd} 2n 100p 100p 12.4n 25n)
vpre pre_src 0 pulse(0 {vdd} 2n 100p 100p 0.5n 25n)
vtrip trip_src 0 pwl(0 0 7.6n 0 7.7n {vdd} 9.6n {vdd} 9.7n 0 51.5n 0 51.6n {vdd} 54n {vdd} 54.1n 0 58n 0 58.1n {vdd} 60n {vdd} 60.1n 0)
rphase phase_src phase_in 50
rpre pre_src pre_in 50
rtrip trip_src trip_in 50
xphase1 phase_mid phase_in vdd vss sg13g2_inv_1
xphase2 phase phase_mid vdd vss sg13g2_inv_2
xpre1 pre_mid pre_in vdd vss sg13g2_inv_1
xpre2 pre pre_mid vdd vss sg13g2_inv_2
xpre3 pre_b pre vdd vss sg13g2_inv_2
xtrip1 trip_mid trip_in vdd vss sg13g2_inv_1
xtrip2 trip trip_mid vdd vss sg13g2_inv_1

* DUT
xdut vdd vss phase pre pre_b trip on on_b corr timeout ramp_control

* LOAD
* Enable gates of one p-source and one n-source on each of on and on_b.
xcon on vss cap_cmim w=3.6u l=3.6u
xconb on_b vss cap_cmim w=3.6u l=3.6u
xccorr corr vss cap_cmim w=2.5u l=2.5u
xtimeout timeout_buf timeout vdd vss sg13g2_buf_1

* MEASUREMENT
.control
save v(vdd) v(phase) v(pre) v(trip) v(on) v(on_b) v(corr) v(timeout)
tran 5p 70n
meas tran vdd_value find v(vdd) at=1n
let vh = vdd_value / 2

let t_trip = -1
let t_off = -1
let t_off_b = -1
let t_pre_end = -1
let t_on = -1
let t_corr = -1
let t_pre_start1 = -1
let t_pre_start2 = -1
let t_pre_end2 = -1
meas tran t_trip when v(trip)=$&vh rise=1
meas tran t_off when v(on)=$&vh fall=1 from=3n
meas tran t_off_b when v(on_b)=$&vh rise=1 from=3n
meas tran t_pre_end when v(pre)=$&vh fall=1
meas tran t_on when v(on)=$&vh rise=1 from=1n
meas tran t_corr when v(corr)=$&vh rise=1 from=3n
meas tran t_pre_start1 when v(pre)=$&vh rise=1 from=1n
meas tran t_pre_start2 when v(pre)=$&vh rise=1 from=26n
meas tran t_pre_end2 when v(pre)=$&vh fall=1 from=26n
let corr_from1 = t_pre_start1 + 150p
let corr_from2 = t_pre_start2 + 150p
meas tran corr_pre1 max v(corr) from=$&corr_from1 to=$&t_pre_end
meas tran corr_pre2 max v(corr) from=$&corr_from2 to=$&t_pre_end2
meas tran corr_held min v(corr) from=t_trip+1n to=26.9n
meas tran corr_untripped max v(corr) from=27.7n to=51.9n
meas tran timeout_tripped max v(timeout) from=2.5n to=26.9n
meas tran timeout_untripped min v(timeout) from=40n to=51.9n
meas tran on_restart max v(on) from=t_trip+0.5n to=26.9n
meas tran on_stale max v(on) from=52.8n to=53.9n
meas tran on_armed find v(on) at=56n
meas tran on_after max v(on) from=58.6n to=66n

if t_trip > 0 & t_off > t_trip & t_off_b > t_trip & t_pre_end > 0 & t_on > t_pre_end
  * The n sink stops as on falls and the p source as on_b rises; both must be off
  let trip_to_on_ns = (t_off - t_trip) * 1e9
  let trip_to_on_b_ns = (t_off_b - t_trip) * 1e9
  let trip_to_off_ns = trip_to_on_ns
  if trip_to_on_b_ns > trip_to_on_ns
    let trip_to_off_ns = trip_to_on_b_ns
  end
  let set_delay_ns = (t_on - t_pre_end) * 1e9
  print trip_to_off_ns trip_to_on_ns trip_to_on_b_ns set_delay_ns
else
  echo "ramp_timing: trip or set edge not found"
end

let corr_ok = 0
if t_corr > t_trip & t_trip > 0 & t_pre_start1 > 0 & t_pre_end2 > t_pre_start2 & t_pre_start2 > 0 & corr_pre1 < vh & corr_pre2 < vh & corr_held > vh & corr_untripped < vh
  let corr_ok = 1
end
let timeout_ok = 0
if timeout_untripped > vh & timeout_tripped < vh
  let timeout_ok = 1
end
let stale_ok = 0
if on_stale < vh & on_armed > vh & on_after < vh
  let stale_ok = 1
end
let restart_ok = 0
if on_restart < vh
  let restart_ok = 1
end
print corr_ok timeout_ok stale_ok restart_ok
rusage all
.endc

.end
