.subckt correction_array vdd vss out b0 b1 b2 b3 b4 b5 strobe
* PLATE DRIVERS
* A plate follows strobe and its bit. The direction is strapped by the strobe's wiring: the true
* strobe lifts the selected plates from vss (negative output), the inverted one drops them from
* vdd (positive output). A plate that the code moves while the output is preset does no harm.
xs0 sel_b0 strobe b0 vdd vss sg13g2_nand2_1
xs1 sel_b1 strobe b1 vdd vss sg13g2_nand2_1
xs2 sel_b2 strobe b2 vdd vss sg13g2_nand2_1
xs3 sel_b3 strobe b3 vdd vss sg13g2_nand2_1
xs4 sel_b4 strobe b4 vdd vss sg13g2_nand2_1
xs5 sel_b5 strobe b5 vdd vss sg13g2_nand2_1
xd0 plate0 sel_b0 vdd vss sg13g2_inv_1
xd1 plate1 sel_b1 vdd vss sg13g2_inv_1
xd2 plate2 sel_b2 vdd vss sg13g2_inv_2
xd3 plate3 sel_b3 vdd vss sg13g2_inv_2
xd4 plate4 sel_b4 vdd vss sg13g2_inv_4
xd5 plate5 sel_b5 vdd vss sg13g2_inv_4

* CAPACITORS
* Each bit is two equal MIMs in series, so a unit of 1.30 fF needs no MIM below the minimum size.
* Sizes include the mid-node wire and bleeder (0.15 fF), which weigh most on the small bits.
xca0 out mid0 cap_cmim w=1.305u l=1.305u  $ 1.30 fF in series, 1 unit
xcb0 mid0 plate0 cap_cmim w=1.305u l=1.305u  $ matched to xca0
xca1 out mid1 cap_cmim w=1.835u l=1.835u  $ 2.59 fF in series, 2 units
xcb1 mid1 plate1 cap_cmim w=1.835u l=1.835u  $ matched to xca1
xca2 out mid2 cap_cmim w=2.605u l=2.605u  $ 5.19 fF in series, 4 units
xcb2 mid2 plate2 cap_cmim w=2.605u l=2.605u  $ matched to xca2
xca3 out mid3 cap_cmim w=3.69u l=3.69u  $ 10.37 fF in series, 8 units
xcb3 mid3 plate3 cap_cmim w=3.69u l=3.69u  $ matched to xca3
xca4 out mid4 cap_cmim w=5.23u l=5.23u  $ 20.75 fF in series, 16 units
xcb4 mid4 plate4 cap_cmim w=5.23u l=5.23u  $ matched to xca4
xca5 out mid5 cap_cmim w=7.405u l=7.405u  $ 41.48 fF in series, 32 units
xcb5 mid5 plate5 cap_cmim w=7.405u l=7.405u  $ matched to xca5

* MID-NODE BLEEDERS
* An off nmos from each mid node to its plate gives the node a dc level without a switch.
xm0 mid0 vss plate0 vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only
xm1 mid1 vss plate1 vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only
xm2 mid2 vss plate2 vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only
xm3 mid3 vss plate3 vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only
xm4 mid4 vss plate4 vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only
xm5 mid5 vss plate5 vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only

.ends correction_array
