quantizer decision time, sign at three input common modes, supply current
* prints decide_ns (worst clk-to-output at +-1 and +-2 mV), per common mode, ok_pos, ok_neg, iq_ua, offset_mv

.param vcmlo={vdd/2-0.15} vcmmid={vdd/2} vcmhi={vdd-0.3}

* SUPPLY
vdd vdd 0 {vdd}
vsense vdd vdd_dut 0

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rclk clk_src clk_in 50
xclk1 clk_b clk_in vdd 0 sg13g2_inv_1
xclk2 clk clk_b vdd 0 sg13g2_inv_4

* INPUTS
* cycle k decides at 5 + 25k ns with its input applied from 25k - 5 ns
* k0 is -5 mV for a defined start, then +2 -2 +1 -1 mV at vcmlo, vcmmid and vcmhi
* from 345 ns a ramp of -10 to +10 mV at vcmhi over 80 clocks finds the offset
vinp inp_src 0 pwl(0 {vcmlo-0.0025} 20n {vcmlo-0.0025} 20.1n {vcmlo+0.001} 45n {vcmlo+0.001}
+ 45.1n {vcmlo-0.001} 70n {vcmlo-0.001} 70.1n {vcmlo+0.0005} 95n {vcmlo+0.0005}
+ 95.1n {vcmlo-0.0005} 120n {vcmlo-0.0005} 120.1n {vcmmid+0.001} 145n {vcmmid+0.001}
+ 145.1n {vcmmid-0.001} 170n {vcmmid-0.001} 170.1n {vcmmid+0.0005} 195n {vcmmid+0.0005}
+ 195.1n {vcmmid-0.0005} 220n {vcmmid-0.0005} 220.1n {vcmhi+0.001} 245n {vcmhi+0.001}
+ 245.1n {vcmhi-0.001} 270n {vcmhi-0.001} 270.1n {vcmhi+0.0005} 295n {vcmhi+0.0005}
+ 295.1n {vcmhi-0.0005} 320n {vcmhi-0.0005} 320.1n {vcmhi-0.005} 345n {vcmhi-0.005} 2345n {vcmhi+0.005})
vinn inn_src 0 pwl(0 {vcmlo+0.0025} 20n {vcmlo+0.0025} 20.1n {vcmlo-0.001} 45n {vcmlo-0.001}
+ 45.1n {vcmlo+0.001} 70n {vcmlo+0.001} 70.1n {vcmlo-0.0005} 95n {vcmlo-0.0005}
+ 95.1n {vcmlo+0.0005} 120n {vcmlo+0.0005} 120.1n {vcmmid-0.001} 145n {vcmmid-0.001}
+ 145.1n {vcmmid+0.001} 170n {vcmmid+0.001} 170.1n {vcmmid-0.0005} 195n {vcmmid-0.0005}
+ 195.1n {vcmmid+0.0005} 220n {vcmmid+0.0005} 220.1n {vcmhi-0.001} 245n {vcmhi-0.001}
+ 245.1n {vcmhi+0.001} 270n {vcmhi+0.001} 270.1n {vcmhi-0.0005} 295n {vcmhi-0.0005}
+ 295.1n {vcmhi+0.0005} 320n {vcmhi+0.0005} 320.1n {vcmhi+0.005} 345n {vcmhi+0.005} 2345n {vcmhi-0.005})
rinp inp_src inp 50
rinn inn_src inn 50

* DUT
xdut vdd_dut 0 inp inn clk outp outn quantizer

* LOAD
xloadp outp_b outp vdd 0 sg13g2_inv_2
xloadn outn_b outn vdd 0 sg13g2_inv_2

* MEASUREMENT
.control
save v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn) i(vsense)
tran 20p 2370n
let supply = v(vdd)[0]
let vh = supply/2
let vhi = 0.9*supply
let vlo = 0.1*supply
let fails = 0
let worst_lo = 0
let worst_mid = 0
let worst_hi = 0
let ok_pos = 1
let ok_neg = 1
let k = 1
while k lt 13
  let group = floor((k - 1)/4)
  let t0 = 25n*k + 1n
  let tclk = -1
  let tp = -1
  let tn = -1
  meas tran tclk when v(clk)=$&vh rise=1 td=$&t0
  let up = k - 2*floor(k/2)
  if up eq 1
    meas tran tp when v(outp)=$&vhi rise=1 td=$&t0
    meas tran tn when v(outn)=$&vlo fall=1 td=$&t0
  else
    meas tran tp when v(outp)=$&vlo fall=1 td=$&t0
    meas tran tn when v(outn)=$&vhi rise=1 td=$&t0
  end
  if (tclk lt 0) or (tp lt 0) or (tn lt 0)
    let fails = fails + 1
  else
    let delay = max(tp, tn) - tclk
    if delay gt 12n
      let fails = fails + 1
    end
    if (group eq 0) and (delay gt worst_lo)
      let worst_lo = delay
    end
    if (group eq 1) and (delay gt worst_mid)
      let worst_mid = delay
    end
    if (group eq 2) and (delay gt worst_hi)
      let worst_hi = delay
    end
  end

  let ts = 25n*k + 15n
  let outp_now = -1
  let outn_now = -1
  meas tran outp_now find v(outp) at=$&ts
  meas tran outn_now find v(outn) at=$&ts
  if up eq 1
    let right = (outp_now gt vh) and (outn_now lt vh) and (outn_now ge 0)
  else
    let right = (outp_now lt vh) and (outp_now ge 0) and (outn_now gt vh)
  end
  if right eq 0
    let fails = fails + 1
  end
  if k - 4*group eq 1
    let ok_pos = ok_pos and right
  end
  if k - 4*group eq 2
    let ok_neg = ok_neg and right
  end
  let k = k + 1
end

let decide_lo_ns = worst_lo*1e9
let decide_mid_ns = worst_mid*1e9
let decide_hi_ns = worst_hi*1e9
let decide_ns = max(max(worst_lo, worst_mid), worst_hi)*1e9
if fails gt 0
  let decide_ns = 999
end
let iq = -1
meas tran iq avg i(vsense) from=30n to=330n
let iq_ua = iq*1e6
if iq lt 0
  let iq_ua = 999
end
* offset from the clock edge of the first positive decision in the ramp
let tflip = -1
meas tran tflip when v(outp)=$&vh rise=1 td=346n
let offset_mv = 999
if tflip gt 0
  let tedge = 5n + 25n*floor((tflip - 5n)/25n)
  let vin_flip = -1
  let vin = v(inp) - v(inn)
  meas tran vin_flip find vin at=$&tedge
  if vin_flip gt -1
    let offset_mv = vin_flip*1e3
  end
end
echo "decide_ns = $&decide_ns"
echo "decide_lo_ns = $&decide_lo_ns"
echo "decide_mid_ns = $&decide_mid_ns"
echo "decide_hi_ns = $&decide_hi_ns"
echo "ok_pos = $&ok_pos"
echo "ok_neg = $&ok_neg"
echo "iq_ua = $&iq_ua"
echo "offset_mv = $&offset_mv"
rusage all
.endc
.end
