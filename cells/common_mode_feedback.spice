.subckt common_mode_feedback vdd vss outp outn vcm vbref vbpc share share_b refresh refresh_b
* SENSE CAPACITORS
xcsp vbpc outp cap_cmim w=3.11u l=3.11u  $ 15 fF, output load against the gate
xcsn vbpc outn cap_cmim w=3.11u l=3.11u  $ matched to xcsp

* REFRESH CAPACITORS
xcrp toprp botrp cap_cmim w=3.6u l=3.6u  $ 20 fF, sets the share per clock
xcrn toprn botrn cap_cmim w=3.6u l=3.6u  $ matched to xcrp

* REFRESH SWITCHES
* The top-plate PMOS wells sit on their plates. In hold vbpc rises above the plate by up to 0.07 V,
* and by 0.22 V with the kick of cmfb_step, too little to open the junction towards vbpc.
xm1 botrp refresh vcm vss sg13_lv_nmos w=1.2u l=0.13u  $ 155 kOhm with xm2 at mid-supply, slow: 3 ns on 20 fF
xm2 botrp refresh_b vcm vdd sg13_lv_pmos w=2.4u l=0.13u  $ pairs with xm1
xm3 botrn refresh vcm vss sg13_lv_nmos w=1.2u l=0.13u  $ matched to xm1
xm4 botrn refresh_b vcm vdd sg13_lv_pmos w=2.4u l=0.13u  $ matched to xm2
xm5 toprp refresh vbref vss sg13_lv_nmos w=0.3u l=0.13u  $ minimum: on only at slow, where vbref sits lowest
xm6 toprp refresh_b vbref toprp sg13_lv_pmos w=3.6u l=0.13u  $ bulk on the plate, no body effect: 46 kOhm with xm5 at slow
xm7 toprn refresh vbref vss sg13_lv_nmos w=0.3u l=0.13u  $ matched to xm5
xm8 toprn refresh_b vbref toprn sg13_lv_pmos w=3.6u l=0.13u  $ matched to xm6

* SHARE SWITCHES
xm9 botrp share outp vss sg13_lv_nmos w=1.2u l=0.13u  $ as xm1: the plates follow the outputs at slow
xm10 botrp share_b outp vdd sg13_lv_pmos w=2.4u l=0.13u  $ pairs with xm9
xm11 botrn share outn vss sg13_lv_nmos w=1.2u l=0.13u  $ matched to xm9
xm12 botrn share_b outn vdd sg13_lv_pmos w=2.4u l=0.13u  $ matched to xm10
xm13 toprp share vbpc vss sg13_lv_nmos w=0.3u l=0.13u  $ as xm5
xm14 toprp share_b vbpc toprp sg13_lv_pmos w=3.6u l=0.13u  $ as xm6, shares its well
xm15 toprn share vbpc vss sg13_lv_nmos w=0.3u l=0.13u  $ matched to xm13
xm16 toprn share_b vbpc toprn sg13_lv_pmos w=3.6u l=0.13u  $ matched to xm14

* WIRES
xw1 vbpc vss cparasitic c=3f  $ wire estimate, to the source gate
xw2 outp vss cparasitic c=2f  $ wire estimate
xw3 outn vss cparasitic c=2f  $ wire estimate
xw4 toprp vss cparasitic c=4f  $ n-well of xm6 and xm14, estimate
xw5 toprn vss cparasitic c=4f  $ n-well of xm8 and xm16, estimate
.ends common_mode_feedback
