switched-capacitor common-mode feedback, open loop with the outputs held by sources
* prints dvbpc_1clk_mv, loop_gain, err_30clk_mv, diff_kick_mv, cm_kick_mv

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCES
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 50
vvbref vbref_src 0 {vdd-0.5}
rvbref vbref_src vbref 1k

* OUTPUTS
* common mode 100 mV above vcm with 0.2 V differential, each node about 600 fF
voutp outp_src 0 {vdd/2+0.2}
routp outp_src outp 1k
xcoutp outp 0 cap_cmim w=19.9u l=19.9u
voutn outn_src 0 {vdd/2}
routn outn_src outn 1k
xcoutn outn 0 cap_cmim w=19.9u l=19.9u

* PHASES
* refresh until 12.3 ns and share from 12.7 to 24.7 ns of each 25 ns clock
vref ref_src 0 pulse({vdd} 0 12.3n 100p 100p 12.5n 25n)
rref ref_src ref_in 50
xref1 refresh_b ref_in vdd 0 sg13g2_inv_1
xref2 refresh refresh_b vdd 0 sg13g2_inv_1
vsh sh_src 0 pulse(0 {vdd} 12.7n 100p 100p 11.9n 25n)
rsh sh_src sh_in 50
xsh1 share_b sh_in vdd 0 sg13g2_inv_1
xsh2 share share_b vdd 0 sg13g2_inv_1

* DUT
xdut vdd 0 outp outn vcm vbref vbpc share share_b refresh refresh_b common_mode_feedback

* LOAD
xsource 0 vbpc vdd vdd sg13_lv_pmos w=8u l=1u

* START-UP
* vbpc has no dc path of its own, so a bench switch ties it to vbref until 0.5 ns
vinit init_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vinit_b init_b_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
rinit init_src init 50
rinit_b init_b_src init_b 50
xinitn vbref init vbpc 0 sg13_lv_nmos w=0.3u l=0.13u
xinitp vbref init_b vbpc vdd sg13_lv_pmos w=0.6u l=0.13u

* MEASUREMENT
.control
save v(vbpc) v(outp) v(outn) v(vcm) v(vbref)
tran 20p 750n
let start = -1
let one = -1
let last = -1
let vcm_avg = -1
let vbref_avg = -1
let outp_avg = -1
let outn_avg = -1
meas tran start find v(vbpc) at=1n
meas tran one find v(vbpc) at=25n
meas tran last find v(vbpc) at=750n
meas tran vcm_avg avg v(vcm) from=725n to=750n
meas tran vbref_avg avg v(vbref) from=725n to=750n
meas tran outp_avg avg v(outp) from=725n to=750n
meas tran outn_avg avg v(outn) from=725n to=750n
let target = vbref_avg + (outp_avg + outn_avg)/2 - vcm_avg
let dvbpc_1clk_mv = (one - start)*1e3
let loop_gain = (one - start)/(target - start)
let err_30clk_mv = (last - target)*1e3

let vdiff = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn))/2
let dmax = -1
let dmin = -1
let cmax = -1
let cmin = -1
meas tran dmax max vdiff from=625n to=750n
meas tran dmin min vdiff from=625n to=750n
meas tran cmax max vcmo from=625n to=750n
meas tran cmin min vcmo from=625n to=750n
let diff_kick_mv = (dmax - dmin)*1e3
let cm_kick_mv = (cmax - cmin)*1e3

if (start lt 0) or (one lt 0) or (last lt 0) or (vcm_avg lt 0) or (vbref_avg lt 0) or (dmin lt 0) or (cmin lt 0)
  let loop_gain = 0
  let err_30clk_mv = 999
  let diff_kick_mv = 999
end
echo "dvbpc_1clk_mv = $&dvbpc_1clk_mv"
echo "loop_gain = $&loop_gain"
echo "err_30clk_mv = $&err_30clk_mv"
echo "diff_kick_mv = $&diff_kick_mv"
echo "cm_kick_mv = $&cm_kick_mv"
rusage all
.endc
.end
