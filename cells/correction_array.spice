.subckt correction_array vdd vss out b0 b1 b2 b3 b4 b5 bh strobe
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
xsh sel_bh strobe bh vdd vss sg13g2_nand2_1
xd0 plate0 sel_b0 vdd vss sg13g2_inv_1
xd1 plate1 sel_b1 vdd vss sg13g2_inv_1
xd2 plate2 sel_b2 vdd vss sg13g2_inv_2
xd3 plate3 sel_b3 vdd vss sg13g2_inv_2
xd4 plate4 sel_b4 vdd vss sg13g2_inv_4
xd5 plate5 sel_b5 vdd vss sg13g2_inv_4
xdh plateh sel_bh vdd vss sg13g2_inv_1

* UNIT CELLS
* A unit is two of the smallest MIMs in series, 1.07 fF, since one MIM of 1.3 fF would be below
* the minimum area. The drawn unit couples about 0.65 fF more from the output to its mid node,
* which brings it to the 1.3 fF of a 2.0 mV step at 1.08 V. Bit k is 2^k units in parallel, each
* its own instance for the MIM mismatch model, and the units of a bit share one mid node and one
* bleeder.

* BIT 0
xa0_0 out mid0 cap_cmim w=1.145u l=1.145u  $ smallest MIM, bit of 1 unit
xb0_0 mid0 plate0 cap_cmim w=1.145u l=1.145u

* BIT 1
xa1_0 out mid1 cap_cmim w=1.145u l=1.145u  $ smallest MIM, bit of 2 units
xb1_0 mid1 plate1 cap_cmim w=1.145u l=1.145u
xa1_1 out mid1 cap_cmim w=1.145u l=1.145u
xb1_1 mid1 plate1 cap_cmim w=1.145u l=1.145u

* BIT 2
xa2_0 out mid2 cap_cmim w=1.145u l=1.145u  $ smallest MIM, bit of 4 units
xb2_0 mid2 plate2 cap_cmim w=1.145u l=1.145u
xa2_1 out mid2 cap_cmim w=1.145u l=1.145u
xb2_1 mid2 plate2 cap_cmim w=1.145u l=1.145u
xa2_2 out mid2 cap_cmim w=1.145u l=1.145u
xb2_2 mid2 plate2 cap_cmim w=1.145u l=1.145u
xa2_3 out mid2 cap_cmim w=1.145u l=1.145u
xb2_3 mid2 plate2 cap_cmim w=1.145u l=1.145u

* BIT 3
xa3_0 out mid3 cap_cmim w=1.145u l=1.145u  $ smallest MIM, bit of 8 units
xb3_0 mid3 plate3 cap_cmim w=1.145u l=1.145u
xa3_1 out mid3 cap_cmim w=1.145u l=1.145u
xb3_1 mid3 plate3 cap_cmim w=1.145u l=1.145u
xa3_2 out mid3 cap_cmim w=1.145u l=1.145u
xb3_2 mid3 plate3 cap_cmim w=1.145u l=1.145u
xa3_3 out mid3 cap_cmim w=1.145u l=1.145u
xb3_3 mid3 plate3 cap_cmim w=1.145u l=1.145u
xa3_4 out mid3 cap_cmim w=1.145u l=1.145u
xb3_4 mid3 plate3 cap_cmim w=1.145u l=1.145u
xa3_5 out mid3 cap_cmim w=1.145u l=1.145u
xb3_5 mid3 plate3 cap_cmim w=1.145u l=1.145u
xa3_6 out mid3 cap_cmim w=1.145u l=1.145u
xb3_6 mid3 plate3 cap_cmim w=1.145u l=1.145u
xa3_7 out mid3 cap_cmim w=1.145u l=1.145u
xb3_7 mid3 plate3 cap_cmim w=1.145u l=1.145u

* BIT 4
xa4_0 out mid4 cap_cmim w=1.145u l=1.145u  $ smallest MIM, bit of 16 units
xb4_0 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_1 out mid4 cap_cmim w=1.145u l=1.145u
xb4_1 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_2 out mid4 cap_cmim w=1.145u l=1.145u
xb4_2 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_3 out mid4 cap_cmim w=1.145u l=1.145u
xb4_3 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_4 out mid4 cap_cmim w=1.145u l=1.145u
xb4_4 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_5 out mid4 cap_cmim w=1.145u l=1.145u
xb4_5 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_6 out mid4 cap_cmim w=1.145u l=1.145u
xb4_6 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_7 out mid4 cap_cmim w=1.145u l=1.145u
xb4_7 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_8 out mid4 cap_cmim w=1.145u l=1.145u
xb4_8 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_9 out mid4 cap_cmim w=1.145u l=1.145u
xb4_9 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_10 out mid4 cap_cmim w=1.145u l=1.145u
xb4_10 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_11 out mid4 cap_cmim w=1.145u l=1.145u
xb4_11 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_12 out mid4 cap_cmim w=1.145u l=1.145u
xb4_12 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_13 out mid4 cap_cmim w=1.145u l=1.145u
xb4_13 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_14 out mid4 cap_cmim w=1.145u l=1.145u
xb4_14 mid4 plate4 cap_cmim w=1.145u l=1.145u
xa4_15 out mid4 cap_cmim w=1.145u l=1.145u
xb4_15 mid4 plate4 cap_cmim w=1.145u l=1.145u

* BIT 5
xa5_0 out mid5 cap_cmim w=1.145u l=1.145u  $ smallest MIM, bit of 32 units
xb5_0 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_1 out mid5 cap_cmim w=1.145u l=1.145u
xb5_1 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_2 out mid5 cap_cmim w=1.145u l=1.145u
xb5_2 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_3 out mid5 cap_cmim w=1.145u l=1.145u
xb5_3 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_4 out mid5 cap_cmim w=1.145u l=1.145u
xb5_4 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_5 out mid5 cap_cmim w=1.145u l=1.145u
xb5_5 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_6 out mid5 cap_cmim w=1.145u l=1.145u
xb5_6 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_7 out mid5 cap_cmim w=1.145u l=1.145u
xb5_7 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_8 out mid5 cap_cmim w=1.145u l=1.145u
xb5_8 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_9 out mid5 cap_cmim w=1.145u l=1.145u
xb5_9 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_10 out mid5 cap_cmim w=1.145u l=1.145u
xb5_10 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_11 out mid5 cap_cmim w=1.145u l=1.145u
xb5_11 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_12 out mid5 cap_cmim w=1.145u l=1.145u
xb5_12 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_13 out mid5 cap_cmim w=1.145u l=1.145u
xb5_13 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_14 out mid5 cap_cmim w=1.145u l=1.145u
xb5_14 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_15 out mid5 cap_cmim w=1.145u l=1.145u
xb5_15 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_16 out mid5 cap_cmim w=1.145u l=1.145u
xb5_16 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_17 out mid5 cap_cmim w=1.145u l=1.145u
xb5_17 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_18 out mid5 cap_cmim w=1.145u l=1.145u
xb5_18 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_19 out mid5 cap_cmim w=1.145u l=1.145u
xb5_19 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_20 out mid5 cap_cmim w=1.145u l=1.145u
xb5_20 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_21 out mid5 cap_cmim w=1.145u l=1.145u
xb5_21 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_22 out mid5 cap_cmim w=1.145u l=1.145u
xb5_22 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_23 out mid5 cap_cmim w=1.145u l=1.145u
xb5_23 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_24 out mid5 cap_cmim w=1.145u l=1.145u
xb5_24 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_25 out mid5 cap_cmim w=1.145u l=1.145u
xb5_25 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_26 out mid5 cap_cmim w=1.145u l=1.145u
xb5_26 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_27 out mid5 cap_cmim w=1.145u l=1.145u
xb5_27 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_28 out mid5 cap_cmim w=1.145u l=1.145u
xb5_28 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_29 out mid5 cap_cmim w=1.145u l=1.145u
xb5_29 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_30 out mid5 cap_cmim w=1.145u l=1.145u
xb5_30 mid5 plate5 cap_cmim w=1.145u l=1.145u
xa5_31 out mid5 cap_cmim w=1.145u l=1.145u
xb5_31 mid5 plate5 cap_cmim w=1.145u l=1.145u

* HALF STEP
* Two units in series give half a unit. The second unit is turned over so that its two top
* plates meet on TopMetal1 and hm2 is a bottom plate, which keeps hm2 off the output bus.
xha out hm1 cap_cmim w=1.145u l=1.145u  $ as a unit
xhb hm1 hm2 cap_cmim w=1.145u l=1.145u  $ as a unit
xhc hm3 hm2 cap_cmim w=1.145u l=1.145u  $ as a unit, turned over
xhd hm3 plateh cap_cmim w=1.145u l=1.145u  $ as a unit

* MID-NODE BLEEDERS
* An off nmos from each mid node to its plate gives the node a dc level without a switch.
xm0 mid0 vss plate0 vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only
xm1 mid1 vss plate1 vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only
xm2 mid2 vss plate2 vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only
xm3 mid3 vss plate3 vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only
xm4 mid4 vss plate4 vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only
xm5 mid5 vss plate5 vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only
xmh1 hm1 vss plateh vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only
xmh2 hm2 vss plateh vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only
xmh3 hm3 vss plateh vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, leakage only

.ends correction_array
