correction array steps for every code and the half step, with both strobe straps
* prints lsb_mv, lsb_up_mv, step0_mv, step1_mv, step32_mv, step63_mv, dnl_lsb, half_step_lsb, dir_ok, switch_ns

* SUPPLY
vdd vdd 0 {vdd}

* STROBED CYCLES
* cycle k runs from 25k ns: preset until 8 ns, strobe from 10 to 20 ns, code changes at 22 ns
* code 0 in cycle 0 and 63 in cycle 1, then cycle 2 presets once and keeps the strobe high

* COUNTED CODES
* From 60 ns the outputs float and both arrays hold their plates on the code. The negative
* output's array gets its own strobe line, held at its idle level from then on, because its plates
* follow the code only between strobes. bh is high from 62 to 65 ns, and code n is held from
* 65 + 2n ns, each bit a pulse at twice the period of the bit below.
vpre pre_src 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 21n 0 21.1n {vdd} 33n {vdd} 33.1n 0 46n 0 46.1n {vdd}
+ 58n {vdd} 58.1n 0)
rpre pre_src pre_in 50
xpre1 pre_b pre_in vdd 0 sg13g2_inv_1
xpre2 pre pre_b vdd 0 sg13g2_inv_1
vstb stb_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0
+ 60n 0 60.1n {vdd})
rstb stb_src stb_in 50
xstb1 stb_b stb_in vdd 0 sg13g2_inv_1
xstb2 strobe stb_b vdd 0 sg13g2_inv_2
vstd std_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd})
rstd std_src std_in 50
xstd1 std_b std_in vdd 0 sg13g2_inv_1
xstd2 strobe_dn std_b vdd 0 sg13g2_inv_2
vb0a b0_src b0_count pwl(0 0 22n 0 22.1n {vdd} 47n {vdd} 47.1n 0)
vb1a b1_src b1_count pwl(0 0 22n 0 22.1n {vdd} 47n {vdd} 47.1n 0)
vb2a b2_src b2_count pwl(0 0 22n 0 22.1n {vdd} 47n {vdd} 47.1n 0)
vb3a b3_src b3_count pwl(0 0 22n 0 22.1n {vdd} 47n {vdd} 47.1n 0)
vb4a b4_src b4_count pwl(0 0 22n 0 22.1n {vdd} 47n {vdd} 47.1n 0)
vb5a b5_src b5_count pwl(0 0 22n 0 22.1n {vdd} 47n {vdd} 47.1n 0)
vb0b b0_count 0 pulse(0 {vdd} 67n 100p 100p 1.9n 4n)
vb1b b1_count 0 pulse(0 {vdd} 69n 100p 100p 3.9n 8n)
vb2b b2_count 0 pulse(0 {vdd} 73n 100p 100p 7.9n 16n)
vb3b b3_count 0 pulse(0 {vdd} 81n 100p 100p 15.9n 32n)
vb4b b4_count 0 pulse(0 {vdd} 97n 100p 100p 31.9n 64n)
vb5b b5_count 0 pulse(0 {vdd} 129n 100p 100p 63.9n 128n)
vbh bh_src 0 pwl(0 0 62n 0 62.1n {vdd} 65n {vdd} 65.1n 0)
rb0 b0_src b0 50
rb1 b1_src b1 50
rb2 b2_src b2 50
rb3 b3_src b3 50
rb4 b4_src b4 50
rb5 b5_src b5 50
rbh bh_src bh 50

* PRESET
vmid mid_src 0 {vdd/2}
rmid mid_src vmid 50
xsn_dn vmid pre out_dn 0 sg13_lv_nmos w=1u l=0.13u
xsp_dn vmid pre_b out_dn vdd sg13_lv_pmos w=1u l=0.13u
xsn_up vmid pre out_up 0 sg13_lv_nmos w=1u l=0.13u
xsp_up vmid pre_b out_up vdd sg13_lv_pmos w=1u l=0.13u

* DUT
xdn vdd 0 out_dn b0 b1 b2 b3 b4 b5 bh strobe_dn correction_array
xup vdd 0 out_up b0 b1 b2 b3 b4 b5 bh strobe correction_array

* LOAD
* 615 fF of MIM stands for the rest of the integrator's output node; the drawn array adds 113 fF
xcl_dn out_dn 0 cap_cmim w=20.2u l=20.2u
xcl_up out_up 0 cap_cmim w=20.2u l=20.2u

* MEASUREMENT
.control
save v(vdd) v(strobe) v(out_dn) v(out_up)
tran 20p 193n
let supply = v(vdd)[0]
let fails = 0

* strobed steps at codes 0 and 63
let steps_dn = vector(2)
let steps_up = vector(2)
let k = 0
while k lt 2
  let tb = 25n*k + 9.7n
  let ta = 25n*k + 18n
  let before_dn = -1
  let after_dn = -1
  let before_up = -1
  let after_up = -1
  meas tran before_dn find v(out_dn) at=$&tb
  meas tran after_dn find v(out_dn) at=$&ta
  meas tran before_up find v(out_up) at=$&tb
  meas tran after_up find v(out_up) at=$&ta
  if (before_dn lt 0) or (after_dn lt 0) or (before_up lt 0) or (after_up lt 0)
    let fails = fails + 1
  end
  let steps_dn[k] = (after_dn - before_dn)*1e3
  let steps_up[k] = (after_up - before_up)*1e3
  let k = k + 1
end

* switching time, strobe at half supply to 90 % of the code-63 step
let vh = supply/2
let t_stb = -1
let t_dn = -1
let t_up = -1
let level_dn = before_dn + 0.9*(after_dn - before_dn)
let level_up = before_up + 0.9*(after_up - before_up)
meas tran t_stb when v(strobe)=$&vh rise=1 td=30n
meas tran t_dn when v(out_dn)=$&level_dn fall=1 td=30n
meas tran t_up when v(out_up)=$&level_up rise=1 td=30n
if (t_stb lt 0) or (t_dn lt 0) or (t_up lt 0)
  let fails = fails + 1
end
let switch_ns = max(t_dn - t_stb, t_up - t_stb)*1e9

* counted codes: index 0 holds bh alone, index n + 1 holds code n
let level_dn = vector(65)
let level_up = vector(65)
let k = 0
while k lt 65
  let tm = 64.7n + 2n*k
  let at_dn = -1
  let at_up = -1
  meas tran at_dn find v(out_dn) at=$&tm
  meas tran at_up find v(out_up) at=$&tm
  if (at_dn lt 0) or (at_up lt 0)
    let fails = fails + 1
  end
  let level_dn[k] = at_dn*1e3
  let level_up[k] = at_up*1e3
  let k = k + 1
end
let bh_dn = -1
let bh_up = -1
meas tran bh_dn find v(out_dn) at=61.7n
meas tran bh_up find v(out_up) at=61.7n
if (bh_dn lt 0) or (bh_up lt 0)
  let fails = fails + 1
end
let mean_dn = (level_dn[64] - level_dn[1])/63
let mean_up = (level_up[64] - level_up[1])/63
let dnl_lsb = 0
let k = 2
while k lt 65
  let error_dn = abs((level_dn[k] - level_dn[k - 1])/mean_dn - 1)
  let error_up = abs((level_up[k] - level_up[k - 1])/mean_up - 1)
  let dnl_lsb = max(dnl_lsb, max(error_dn, error_up))
  let k = k + 1
end
let half_dn = (level_dn[0] - bh_dn*1e3)/mean_dn
let half_up = (level_up[0] - bh_up*1e3)/mean_up
let half_step_lsb = half_dn
if abs(half_up - 0.5) gt abs(half_dn - 0.5)
  let half_step_lsb = half_up
end

let dir_ok = (steps_dn[1] lt 0) and (steps_up[1] gt 0) and (mean_dn gt 0) and (mean_up gt 0)
let dir_ok = dir_ok and (half_dn gt 0) and (half_up gt 0)
let step0_mv = max(abs(steps_dn[0]), abs(steps_up[0]))
let step1_mv = abs(level_dn[2] - level_dn[1])
let step32_mv = abs(level_dn[33] - level_dn[1])
let step63_mv = abs(steps_dn[1])
let lsb_mv = step63_mv/63
let lsb_up_mv = abs(steps_up[1])/63

if fails gt 0
  let lsb_mv = 999
  let lsb_up_mv = 999
  let dnl_lsb = 999
  let half_step_lsb = 999
  let dir_ok = 0
  let switch_ns = 999
end
echo "lsb_mv = $&lsb_mv"
echo "lsb_up_mv = $&lsb_up_mv"
echo "step0_mv = $&step0_mv"
echo "step1_mv = $&step1_mv"
echo "step32_mv = $&step32_mv"
echo "step63_mv = $&step63_mv"
echo "dnl_lsb = $&dnl_lsb"
echo "half_step_lsb = $&half_step_lsb"
echo "dir_ok = $&dir_ok"
echo "switch_ns = $&switch_ns"
rusage all
.endc
.end
