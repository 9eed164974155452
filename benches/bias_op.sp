Bias currents and ladder taps at both speeds, and start-up from a 1 us supply ramp
* prints ichg_fast_ua, ichg_slow_ua, isink_fast_ua, isink_slow_ua, idet_ua, vpresetn_v, vpresetp_v, vcmx_v, ibias_total_ua, ibias_total_slow_ua, startup_ns

* SUPPLY
* The supply holds VDD for the operating point and ramps from 0 V over 1 us in the transient.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vfast vdd vdd_fast 0
vslow vdd vdd_slow 0
vdet vdd vdd_det 0
iib1 0 ibias1 10u
rib1 ibias1 0 1meg
cib1 ibias1 0 1p
iib2 0 ibias2 10u
rib2 ibias2 0 1meg
cib2 ibias2 0 1p
vhigh speed_hi 0 dc {vdd} pwl(0 0 1u {vdd})
rhigh speed_hi speed1 50
vlow speed_lo 0 0
rlow speed_lo speed2 50

* DUT
xfast vdd_fast 0 ibias1 speed1 vbn_det1 vbref1 vbn_chg1 vcas_p1 vcas_n1 vpresetn1 vpresetp1 vcmx1 bias
xslow vdd_slow 0 ibias2 speed2 vbn_det2 vbref2 vbn_chg2 vcas_p2 vcas_n2 vpresetn2 vpresetp2 vcmx2 bias

* LOAD
* Each bias drives a source and a sink held on at mid-range by kit diodes, and the fast one a detector at balance.
xsp1 vdd 0 outp1 vbref1 vcas_p1 vdd 0 0 vdd vpresetn1 charge_source_p
xsn1 vdd 0 outn1 vbn_chg1 vcas_n1 vdd 0 0 vdd vpresetp1 charge_source_n
vmp1 outp1 dp1 0
xdp1 dp1 dp1 0 0 sg13_lv_nmos w=4u l=0.5u
vmn1 dn1 outn1 0
xdn1 dn1 dn1 vdd vdd sg13_lv_pmos w=8u l=0.5u
xsp2 vdd 0 outp2 vbref2 vcas_p2 vdd 0 0 vdd vpresetn2 charge_source_p
xsn2 vdd 0 outn2 vbn_chg2 vcas_n2 vdd 0 0 vdd vpresetp2 charge_source_n
vmp2 outp2 dp2 0
xdp2 dp2 dp2 0 0 sg13_lv_nmos w=1u l=0.5u
vmn2 dn2 outn2 0
xdn2 dn2 dn2 vdd vdd sg13_lv_pmos w=2u l=0.5u
xdet vdd_det 0 vcmx1 vcmx1 vbn_det1 outp outn trip crossing_detector

* MEASUREMENT
.control
op
let ichg_fast_ua = i(vmp1)*1e6
let isink_fast_ua = i(vmn1)*1e6
let ichg_slow_ua = i(vmp2)*1e6
let isink_slow_ua = i(vmn2)*1e6
let idet_ua = i(vdet)*1e6
let vpresetn_v = v(vpresetn1)
let vpresetp_v = v(vpresetp1)
let vcmx_v = v(vcmx1)
let ibias_total_ua = i(vfast)*1e6
let ibias_total_slow_ua = i(vslow)*1e6
let vout_p_v = v(outp1)
let vout_n_v = v(outn1)
print ichg_fast_ua isink_fast_ua ichg_slow_ua isink_slow_ua idet_ua
print vpresetn_v vpresetp_v vcmx_v ibias_total_ua ibias_total_slow_ua vout_p_v vout_n_v
print v(vbn_det1) v(vbref1) v(vbn_chg1) v(vcas_p1) v(vcas_n1)
print v(vbref2) v(vbn_chg2) v(vcas_p2) v(vcas_n2)

* start-up, charge current of the fast bias to 90% of its settled value
tran 1n 3u
let ichg = i(vmp1)
let final = ichg[length(ichg) - 1]
let level = 0.9*final
let tstart = -1
meas tran tstart when ichg=$&level cross=last
if tstart > 0 & final > 0
  let startup_ns = tstart*1e9
  print startup_ns
else
  echo "startup_ns = failed"
end
rusage all
.endc
