.subckt cbsc_integrator vdd vss xp xn yp yn vcm vcmx vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp
+ tr tr_b tre hd hd_b pre short short_b cal_b k0 k1 k2 k3 k4 k5 sign timeout cxw=19.4u

* INTEGRATING CAPACITORS
xc2p xp yp cap_cmim w=23u l=23u  $ C2 = 800 fF; top plate on x, bottom-plate parasitic on the driven output
xc2n xn yn cap_cmim w=23u l=23u
xcxp xp vss cap_cmim w={cxw} l={cxw}  $ Cx sets 2 C2 / (C1 + C2 + Cx) = 1 with the detector gate and wiring
xcxn xn vss cap_cmim w={cxw} l={cxw}
xwxp xp vss cparasitic c=8f  $ wire estimate, x node to detector and C1 switch
xwxn xn vss cparasitic c=8f
xwyp yp vss cparasitic c=10f  $ wire estimate, output to sources, array, CMFB and next stage
xwyn yn vss cparasitic c=10f
xwdp dop vss cparasitic c=5f  $ wire estimate, detector to the sign latch
xwdn don vss cparasitic c=5f
xwt trip vss cparasitic c=3f  $ wire estimate, detector to ramp_control
xwc corr vss cparasitic c=2f  $ wire estimate, strobe to the arrays
xwcb corr_b vss cparasitic c=2f

* ZERO-CROSSING DETECTOR
xdet vdd vss xp xn vbn_det dop don trip crossing_detector

* CHARGE SOURCES
xsp vdd vss yp vbpc vcas_p on on_b preg preg_b vpresetn charge_source_p
xsn vdd vss yn vbn_chg vcas_n on on_b preg preg_b vpresetp charge_source_n
xrc vdd vss tre preg preg_b trip on on_b corr timeout ramp_control

* NO PRESET WHILE SHORTED
xgs pres_b pre short_b vdd vss sg13g2_nand2_2
xgp preg pres_b vdd vss sg13g2_inv_8  $ about 90 um of preset switch gates
xgn preg_b preg vdd vss sg13g2_inv_8  $ about 110 um of preset switch gates

* OVERSHOOT CORRECTION
xcb corr_b corr vdd vss sg13g2_inv_2  $ inverted strobe straps the positive output's array to pull down
xap vdd vss yp k0 k1 k2 k3 k4 k5 vss corr_b correction_array
xan vdd vss yn k0 k1 k2 k3 k4 k5 vss corr correction_array

* COMMON-MODE FEEDBACK
xcm vdd vss yp yn vcm vbref vbpc tr tr_b hd hd_b common_mode_feedback

* RESIDUAL SIGN
* The latch strobes only in calibration. Held in precharge through conversion it loads the preamp
* as it does during a calibration ramp, and its switching no longer costs power or time steps.
xslc strobe tre cal_b vdd vss sg13g2_nor2_2  $ 10 fF of latch clock gates
xsl vdd vss dop don strobe sign sign_b quantizer

* STATE RESET
xrx xp short_b xn vdd sg13_lv_pmos w=2u l=0.13u  $ x nodes sit at 5/8 VDD, where a PMOS conducts
xrxp xp short_b vcmx vdd sg13_lv_pmos w=8u l=0.13u  $ common mode to vcmx, 2.2 kOhm at ss, -40 C: 7 tau in a 25 ns clock
xrxn xn short_b vcmx vdd sg13_lv_pmos w=8u l=0.13u
xry vdd vss yp yn short short_b bootstrap_switch  $ outputs sit at mid-supply, out of reach of a plain switch at 1.08 V
.ends cbsc_integrator
