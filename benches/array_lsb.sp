correction array steps for codes 1, 32 and 63 with both strobe straps
* prints lsb_mv, lsb_up_mv, step0_mv, step1_mv, step32_mv, step63_mv, dnl_lsb, dir_ok, switch_ns

* SUPPLY
vdd vdd 0 {vdd}

* CONTROL
* cycle k runs from 25k ns: preset until 8 ns, strobe from 10 to 20 ns, code changes at 22 ns
* codes per cycle are 0, 1, 32 and 63
vpre pre_src 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 21n 0 21.1n {vdd} 33n {vdd} 33.1n 0 46n 0 46.1n {vdd}
+ 58n {vdd} 58.1n 0 71n 0 71.1n {vdd} 83n {vdd} 83.1n 0)
rpre pre_src pre_in 50
xpre1 pre_b pre_in vdd 0 sg13g2_inv_1
xpre2 pre pre_b vdd 0 sg13g2_inv_1
vstb stb_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 25n)
rstb stb_src stb_in 50
xstb1 stb_b stb_in vdd 0 sg13g2_inv_1
xstb2 strobe stb_b vdd 0 sg13g2_inv_2
xstb3 strobe_b strobe vdd 0 sg13g2_inv_2
vb0 b0_src 0 pwl(0 0 22n 0 22.1n {vdd} 47n {vdd} 47.1n 0 72n 0 72.1n {vdd})
vb1 b1_src 0 pwl(0 0 72n 0 72.1n {vdd})
vb5 b5_src 0 pwl(0 0 47n 0 47.1n {vdd})
rb0 b0_src b0 50
rb1 b1_src b1 50
rb5 b5_src b5 50

* PRESET
vmid mid_src 0 {vdd/2}
rmid mid_src vmid 50
xsn_dn vmid pre out_dn 0 sg13_lv_nmos w=1u l=0.13u
xsp_dn vmid pre_b out_dn vdd sg13_lv_pmos w=1u l=0.13u
xsn_up vmid pre out_up 0 sg13_lv_nmos w=1u l=0.13u
xsp_up vmid pre_b out_up vdd sg13_lv_pmos w=1u l=0.13u

* DUT
xdn vdd 0 out_dn b0 b1 b1 b1 b1 b5 strobe_b correction_array
xup vdd 0 out_up b0 b1 b1 b1 b1 b5 strobe correction_array

* LOAD
* the array holds about 85 fF, so 615 fF of MIM makes up the 700 fF node
xcl_dn out_dn 0 cap_cmim w=20.2u l=20.2u
xcl_up out_up 0 cap_cmim w=20.2u l=20.2u

* MEASUREMENT
.control
save v(vdd) v(strobe) v(out_dn) v(out_up)
tran 10p 100n
let supply = v(vdd)[0]
let fails = 0
let steps_dn = vector(4)
let steps_up = vector(4)
let k = 0
while k lt 4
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

let dir_ok = (steps_dn[1] lt 0) and (steps_dn[2] lt 0) and (steps_dn[3] lt 0)
let dir_ok = dir_ok and (steps_up[1] gt 0) and (steps_up[2] gt 0) and (steps_up[3] gt 0)
let step0_mv = max(abs(steps_dn[0]), abs(steps_up[0]))
let step1_mv = abs(steps_dn[1])
let step32_mv = abs(steps_dn[2])
let step63_mv = abs(steps_dn[3])
let lsb_mv = step63_mv/63
let lsb_up_mv = abs(steps_up[3])/63
let dnl_dn = abs(abs(steps_dn[2]) - 32*abs(steps_dn[1]))/abs(steps_dn[1])
let dnl_up = abs(abs(steps_up[2]) - 32*abs(steps_up[1]))/abs(steps_up[1])
let dnl_lsb = max(dnl_dn, dnl_up)

* switching time, strobe at half supply to 90 % of the code-63 step
let vh = supply/2
let t_stb = -1
let t_dn = -1
let t_up = -1
let level_dn = before_dn + 0.9*(after_dn - before_dn)
let level_up = before_up + 0.9*(after_up - before_up)
meas tran t_stb when v(strobe)=$&vh rise=1 td=80n
meas tran t_dn when v(out_dn)=$&level_dn fall=1 td=80n
meas tran t_up when v(out_up)=$&level_up rise=1 td=80n
let switch_ns = max(t_dn - t_stb, t_up - t_stb)*1e9
if (t_stb lt 0) or (t_dn lt 0) or (t_up lt 0)
  let fails = fails + 1
end

if fails gt 0
  let lsb_mv = 999
  let lsb_up_mv = 999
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
echo "dir_ok = $&dir_ok"
echo "switch_ns = $&switch_ns"
rusage all
.endc
.end
