phase_timing: two-phase clock generator at 40 MHz
* Prints nonoverlap_ns (the least of the four below), nonoverlap12_ns, nonoverlap21_ns, nonoverlap12_b_ns, nonoverlap21_b_ns, early1_ns, early2_ns, pre1_ns, pre2_ns, pre1_lag_ns, pre2_lag_ns, edge_max_ps, ipg_ua and tpts_per_clock.

* SUPPLY
* The supply ramps from 0 over 1 us with the clock running, as in the whole-modulator benches, and
* every figure is read on the first two clocks after the ramp, so the cell starts as on silicon.
.param tramp=1u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
rclk clk_src clk 50

* DUT
xdut vdd vss clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b pre1 pre1_b pre2 pre2_b phase_generator

* LOAD
* Switch gates of both integrators, less the wire estimate inside the cell.
xc1 p1 vss cap_cmim w=8.5u l=8.5u
xc2 p1_b vss cap_cmim w=8.5u l=8.5u
xc3 p1e vss cap_cmim w=8.5u l=8.5u
xc4 p1e_b vss cap_cmim w=8.5u l=8.5u
xc5 p2 vss cap_cmim w=8.5u l=8.5u
xc6 p2_b vss cap_cmim w=8.5u l=8.5u
xc7 p2e vss cap_cmim w=8.5u l=8.5u
xc8 p2e_b vss cap_cmim w=8.5u l=8.5u
xc9 pre1 vss cap_cmim w=4u l=4u
xc10 pre1_b vss cap_cmim w=4u l=4u
xc11 pre2 vss cap_cmim w=4u l=4u
xc12 pre2_b vss cap_cmim w=4u l=4u

* MEASUREMENT
.control
save v(vdd) i(vdd) v(p1) v(p1_b) v(p1e) v(p1e_b) v(p2) v(p2_b) v(p2e) v(p2e_b) v(pre1) v(pre1_b) v(pre2) v(pre2_b)
* The 1 ns ceiling on the step keeps tpts_per_clock comparable between designs. It counts only the
* two measured clocks, because the ramp is no part of a clock's cost.
tran 5p 1060n 0 1n

let in_window = time ge 1.01e-6
let tpts_per_clock = mean(in_window) * length(time) / 2
print tpts_per_clock

meas tran vdd_value find v(vdd) at=1010n
let vh = vdd_value / 2
let v10 = vdd_value * 0.1
let v90 = vdd_value * 0.9

* EDGE TIMES
let worst = -1
let t_p1_fall = -1
let t_p1e_fall = -1
let t_p2_rise = -1
let t_p2_fall = -1
let t_p2e_fall = -1
let t_p1_rise = -1
let t_p1_b_rise = -1
let t_p2_b_fall = -1
let t_p2_b_rise = -1
let t_p1_b_fall = -1
let t_pre1_rise = -1
let t_pre1_fall = -1
let t_pre2_rise = -1
let t_pre2_fall = -1
meas tran t_p1_fall when v(p1)=$&vh fall=1 from=1005n
meas tran t_p1e_fall when v(p1e)=$&vh fall=1 from=1005n
meas tran t_p2_rise when v(p2)=$&vh rise=1 from=1005n
meas tran t_p1_b_rise when v(p1_b)=$&vh rise=1 from=1005n
meas tran t_p2_b_fall when v(p2_b)=$&vh fall=1 from=1005n
meas tran t_p2_fall when v(p2)=$&vh fall=1 from=1018n
meas tran t_p2e_fall when v(p2e)=$&vh fall=1 from=1018n
meas tran t_p1_rise when v(p1)=$&vh rise=1 from=1018n
meas tran t_p2_b_rise when v(p2_b)=$&vh rise=1 from=1018n
meas tran t_p1_b_fall when v(p1_b)=$&vh fall=1 from=1018n
meas tran t_pre1_rise when v(pre1)=$&vh rise=1 from=1005n
meas tran t_pre1_fall when v(pre1)=$&vh fall=1 from=1005n
meas tran t_pre2_rise when v(pre2)=$&vh rise=1 from=1018n
meas tran t_pre2_fall when v(pre2)=$&vh fall=1 from=1018n

* A time near 1 us keeps only 1 ps in a measure result, so each interval is its own trig-targ pair.
if t_p1_fall > t_p1e_fall & t_p1e_fall > 0 & t_p2_rise > t_p1_fall & t_p2_fall > t_p2e_fall & t_p2e_fall > 0 & t_p1_rise > t_p2_fall
  meas tran nonoverlap12 trig v(p1) val=$&vh fall=1 from=1005n targ v(p2) val=$&vh rise=1 from=1005n
  let nonoverlap12_ns = nonoverlap12 * 1e9
  meas tran nonoverlap21 trig v(p2) val=$&vh fall=1 from=1018n targ v(p1) val=$&vh rise=1 from=1018n
  let nonoverlap21_ns = nonoverlap21 * 1e9
  meas tran early1 trig v(p1e) val=$&vh fall=1 from=1005n targ v(p1) val=$&vh fall=1 from=1005n
  let early1_ns = early1 * 1e9
  meas tran early2 trig v(p2e) val=$&vh fall=1 from=1018n targ v(p2) val=$&vh fall=1 from=1018n
  let early2_ns = early2 * 1e9
  print nonoverlap12_ns nonoverlap21_ns early1_ns early2_ns
  let worst = nonoverlap12_ns
  if nonoverlap21_ns < worst
    let worst = nonoverlap21_ns
  end
else
  echo "phase_timing: phase edges out of order or missing"
end
if t_p1_b_rise > 0 & t_p2_b_fall > t_p1_b_rise & t_p2_b_rise > 0 & t_p1_b_fall > t_p2_b_rise
  meas tran nonoverlap12_b trig v(p1_b) val=$&vh rise=1 from=1005n targ v(p2_b) val=$&vh fall=1 from=1005n
  let nonoverlap12_b_ns = nonoverlap12_b * 1e9
  meas tran nonoverlap21_b trig v(p2_b) val=$&vh rise=1 from=1018n targ v(p1_b) val=$&vh fall=1 from=1018n
  let nonoverlap21_b_ns = nonoverlap21_b * 1e9
  print nonoverlap12_b_ns nonoverlap21_b_ns
  if worst > 0
    if nonoverlap12_b_ns < worst
      let worst = nonoverlap12_b_ns
    end
    if nonoverlap21_b_ns < worst
      let worst = nonoverlap21_b_ns
    end
    let nonoverlap_ns = worst
    print nonoverlap_ns
  end
else
  echo "phase_timing: complement edges out of order or missing"
end
if t_pre1_fall > t_pre1_rise & t_pre1_rise > 0 & t_pre2_fall > t_pre2_rise & t_pre2_rise > 0 & t_p1_rise > 0 & t_p2_rise > 0
  meas tran pre1_width trig v(pre1) val=$&vh rise=1 from=1005n targ v(pre1) val=$&vh fall=1 from=1005n
  let pre1_ns = pre1_width * 1e9
  meas tran pre2_width trig v(pre2) val=$&vh rise=1 from=1018n targ v(pre2) val=$&vh fall=1 from=1018n
  let pre2_ns = pre2_width * 1e9
  meas tran pre1_lag trig v(p2) val=$&vh rise=1 from=1005n targ v(pre1) val=$&vh rise=1 from=1005n
  let pre1_lag_ns = pre1_lag * 1e9
  meas tran pre2_lag trig v(p1) val=$&vh rise=1 from=1018n targ v(pre2) val=$&vh rise=1 from=1018n
  let pre2_lag_ns = pre2_lag * 1e9
  print pre1_ns pre2_ns pre1_lag_ns pre2_lag_ns
else
  echo "phase_timing: preset pulse missing"
end

* EDGE RATES
* Worst 10-90% edge over every output, both directions; any edge not found fails the figure.
let edge_max = 0
let edges_found = 1
foreach node p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b pre1 pre1_b pre2 pre2_b
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise trig v($node) val=$&v10 rise=1 from=1005n targ v($node) val=$&v90 rise=1 from=1005n
  meas tran t_fall trig v($node) val=$&v90 fall=1 from=1005n targ v($node) val=$&v10 fall=1 from=1005n
  if t_rise > 0 & t_fall > 0
    if t_rise > edge_max
      let edge_max = t_rise
    end
    if t_fall > edge_max
      let edge_max = t_fall
    end
  else
    let edges_found = 0
    echo "phase_timing: edge of $node not found"
  end
end
if edges_found > 0
  let edge_max_ps = edge_max * 1e12
  print edge_max_ps
end

* SUPPLY CURRENT
* Taken from the integrated charge, because the avg measure read up to 2% off it at typical.
let qvdd = integ(-i(vdd))
let q_start = -1
let q_end = -1
meas tran q_start find qvdd at=1010n
meas tran q_end find qvdd at=1060n
if q_start > 0 & q_end > q_start
  let ipg_ua = (q_end - q_start) / 50e-9 * 1e6
  print ipg_ua
else
  echo "phase_timing: supply current not measured"
end
rusage all
.endc

.end
