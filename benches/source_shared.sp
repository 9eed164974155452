Four charge sources on one bias cell, switched as in the two integrators clock after clock
* prints slope_p_bottom_mv_ns, slope_p_top_mv_ns, slope_n_bottom_mv_ns, slope_n_top_mv_ns,
* vcas_p_swing_mv, vcas_p_shift_mv, vcas_n_swing_mv, vcas_n_shift_mv, vbn_chg_shift_mv, bias_shift_mv

* SUPPLY
vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed_in 0 {vdd}
rspeed speed_in speed 50

* BIAS
xbias vdd 0 ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias

* PHASES
* 40 MHz. The second integrator transfers in the first half of each clock and the first in the second.
* Within its half a pair is preset from 0.2 to 0.8 ns and then ramps for 5 ns and 10 ns on alternate
* clocks. A long ramp crosses both slope windows at every corner; a detector would end it by level,
* but no detector stands in for the real one here, so the enables are timed.
vpre2 pre2_src 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 0.5n 25n)
vpre1 pre1_src 0 pulse(0 {vdd} 12.7n 0.1n 0.1n 0.5n 25n)
von2 on2_src 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0 26n 0 26.1n {vdd} 31n {vdd} 31.1n 0 50n 0) r=0
von1 on1_src 0 pwl(0 0 13.5n 0 13.6n {vdd} 18.5n {vdd} 18.6n 0 38.5n 0 38.6n {vdd} 48.5n {vdd} 48.6n 0 50n 0) r=0
ron2 on2_src on2_in 50
ron1 on1_src on1_in 50

* ENABLE AND PRESET DRIVERS
xe1a on1_b on1_in vdd 0 sg13g2_inv_2
xe1b on1 on1_b vdd 0 sg13g2_inv_4
xe2a on2_b on2_in vdd 0 sg13g2_inv_2
xe2b on2 on2_b vdd 0 sg13g2_inv_4
rpre1 pre1_src pre1_in 50
xp1a pre1_a pre1_in vdd 0 sg13g2_inv_1
xp1b pre1_c pre1_a vdd 0 sg13g2_inv_4
xp1c pre1_b pre1_c vdd 0 sg13g2_inv_8
xp1d pre1 pre1_b vdd 0 sg13g2_inv_8
rpre2 pre2_src pre2_in 50
xp2a pre2_a pre2_in vdd 0 sg13g2_inv_1
xp2b pre2_c pre2_a vdd 0 sg13g2_inv_4
xp2c pre2_b pre2_c vdd 0 sg13g2_inv_8
xp2d pre2 pre2_b vdd 0 sg13g2_inv_8

* SOURCES
xsp1 vdd 0 outp1 vg1 vcas_p on1 on1_b pre1 pre1_b vpresetn charge_source_p
xsn1 vdd 0 outn1 vbn_chg vcas_n on1 on1_b pre1 pre1_b vpresetp charge_source_n
xsp2 vdd 0 outp2 vg2 vcas_p on2 on2_b pre2 pre2_b vpresetn charge_source_p
xsn2 vdd 0 outn2 vbn_chg vcas_n on2 on2_b pre2 pre2_b vpresetp charge_source_n

* LOADS
* Each p gate is held like its CMFB node: sampled from vbref while off and left on 75 fF during the ramp.
xg1n vbref on1_b vg1 0 sg13_lv_nmos w=0.3u l=0.13u
xg1p vbref on1 vg1 vdd sg13_lv_pmos w=0.3u l=0.13u
xc1g vg1 vdd cap_cmim w=7u l=7u
xg2n vbref on2_b vg2 0 sg13_lv_nmos w=0.3u l=0.13u
xg2p vbref on2 vg2 vdd sg13_lv_pmos w=0.3u l=0.13u
xc2g vg2 vdd cap_cmim w=7u l=7u
xc1p outp1 0 cap_cmim w=21.4u l=21.4u
xc1n outn1 0 cap_cmim w=21.4u l=21.4u
xc2p outp2 0 cap_cmim w=21.4u l=21.4u
xc2n outn2 0 cap_cmim w=21.4u l=21.4u

* MEASUREMENT
* Eight clocks. The lines are read over the last two and the slopes on the first integrator's last
* long ramp, in windows of +-20 mV about VDD/2 -+ 0.09 V as modulator_run reads them.
.control
save v(vdd) v(outp1) v(outn1) v(vcas_p) v(vcas_n) v(vbn_chg)
tran 5p 200n
rusage all
let vh = v(vdd)[0]
let cas_p0 = v(vcas_p)[0]
let cas_n0 = v(vcas_n)[0]
let chg0 = v(vbn_chg)[0]

* slopes
let b0 = vh/2 - 0.11
let b1 = vh/2 - 0.07
let u0 = vh/2 + 0.07
let u1 = vh/2 + 0.11
let tpb0 = -1
let tpb1 = -1
let tpu0 = -1
let tpu1 = -1
let tnb0 = -1
let tnb1 = -1
let tnu0 = -1
let tnu1 = -1
meas tran tpb0 when v(outp1)=$&b0 rise=1 td=188.5n
meas tran tpb1 when v(outp1)=$&b1 rise=1 td=188.5n
meas tran tpu0 when v(outp1)=$&u0 rise=1 td=188.5n
meas tran tpu1 when v(outp1)=$&u1 rise=1 td=188.5n
meas tran tnb0 when v(outn1)=$&u1 fall=1 td=188.5n
meas tran tnb1 when v(outn1)=$&u0 fall=1 td=188.5n
meas tran tnu0 when v(outn1)=$&b1 fall=1 td=188.5n
meas tran tnu1 when v(outn1)=$&b0 fall=1 td=188.5n
if tpb0 > 0 & tpb1 > tpb0 & tpu0 > tpb1 & tpu1 > tpu0
  let slope_p_bottom_mv_ns = 0.04e-6/(tpb1 - tpb0)
  let slope_p_top_mv_ns = 0.04e-6/(tpu1 - tpu0)
  print slope_p_bottom_mv_ns slope_p_top_mv_ns
else
  echo "slope_p_bottom_mv_ns = failed"
end
if tnb0 > 0 & tnb1 > tnb0 & tnu0 > tnb1 & tnu1 > tnu0
  let slope_n_bottom_mv_ns = 0.04e-6/(tnu1 - tnu0)
  let slope_n_top_mv_ns = 0.04e-6/(tnb1 - tnb0)
  print slope_n_bottom_mv_ns slope_n_top_mv_ns
else
  echo "slope_n_bottom_mv_ns = failed"
end

* bias lines over the last two clocks
meas tran cas_p_mean avg v(vcas_p) from=150n to=200n
meas tran cas_n_mean avg v(vcas_n) from=150n to=200n
meas tran chg_mean avg v(vbn_chg) from=150n to=200n
meas tran cas_p_pp1 pp v(vcas_p) from=150n to=175n
meas tran cas_p_pp2 pp v(vcas_p) from=175n to=200n
meas tran cas_n_pp1 pp v(vcas_n) from=150n to=175n
meas tran cas_n_pp2 pp v(vcas_n) from=175n to=200n
let vcas_p_shift_mv = (cas_p_mean - cas_p0)*1e3
let vcas_n_shift_mv = (cas_n_mean - cas_n0)*1e3
let vbn_chg_shift_mv = (chg_mean - chg0)*1e3
let vcas_p_swing_mv = (cas_p_pp1 + cas_p_pp2 + abs(cas_p_pp1 - cas_p_pp2))/2*1e3
let vcas_n_swing_mv = (cas_n_pp1 + cas_n_pp2 + abs(cas_n_pp1 - cas_n_pp2))/2*1e3
let shift_p = abs(vcas_p_shift_mv)
let shift_n = abs(vcas_n_shift_mv)
let bias_shift_mv = (shift_p + shift_n + abs(shift_p - shift_n))/2
print vcas_p_swing_mv vcas_p_shift_mv vcas_n_swing_mv vcas_n_shift_mv vbn_chg_shift_mv bias_shift_mv
.endc
.end
