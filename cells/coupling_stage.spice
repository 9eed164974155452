.subckt coupling_stage vdd vss y1p y1n vrefp vrefn vcmx xp xn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b v v_b cal cal_b

* SAMPLING AND DAC CAPACITORS
xc3p r3p l3p cap_cmim w=11.5u l=11.5u  $ C3 = 200 fF, a2 = C3/C4 = 0.25
xc3n r3n l3n cap_cmim w=11.5u l=11.5u
xc5p r5p l5p cap_cmim w=5.72u l=5.72u  $ C5 = 50 fF, a1 a2 = 0.0625
xc5n r5n l5n cap_cmim w=5.72u l=5.72u
xwlp l3p vss cparasitic c=5f  $ wire estimate, from the first integrator
xwln l3n vss cparasitic c=5f

* C3 LEFT PLATES
xb3p vdd vss y1p l3p t3 t3_b bootstrap_switch  $ tracks y1 through the first integrator's transfer
xb3n vdd vss y1n l3n t3 t3_b bootstrap_switch
xb3s vdd vss l3p l3n s3 s3_b bootstrap_switch  $ shorting the plates moves each by half of y1, with no common-mode charge

* CALIBRATION
* In calibration the left plates are parked on vcmx, so C3 still loads x2 as in conversion and
* carries x2's common mode to vcmx, but moves no charge from y1. A stand-in for C3 gives y1 its
* conversion load.
xk3p l3p cal_b vcmx vdd sg13_lv_pmos w=2u l=0.13u  $ holds the plate, moves no charge
xk3n l3n cal_b vcmx vdd sg13_lv_pmos w=2u l=0.13u
xd3p y1p d3p cap_cmim w=11.5u l=11.5u  $ as C3
xd3n y1n d3n cap_cmim w=11.5u l=11.5u
xs3p d3p cal_b vcmx vdd sg13_lv_pmos w=12u l=0.13u  $ as C3's switch to vcmx, so the search trims the load of conversion
xs3n d3n cal_b vcmx vdd sg13_lv_pmos w=12u l=0.13u

* RIGHT PLATES
xr3p r3p g3c vcmx vdd sg13_lv_pmos w=12u l=0.13u  $ 1.5 kOhm at ss, -40 C with vcmx at 5/8 VDD: C3 reaches vcmx early in the ramp, so y1's load does not grow along it
xr3n r3n g3c vcmx vdd sg13_lv_pmos w=12u l=0.13u
xx3p r3p g3x xp vdd sg13_lv_pmos w=10u l=0.13u  $ as C1's, into the virtual ground
xx3n r3n g3x xn vdd sg13_lv_pmos w=10u l=0.13u
xr5p r5p g3c vcmx vdd sg13_lv_pmos w=1u l=0.13u  $ 18 kOhm at ss, -40 C: 0.9 ns on C5's 50 fF
xr5n r5n g3c vcmx vdd sg13_lv_pmos w=1u l=0.13u
xx5p r5p g3x xp vdd sg13_lv_pmos w=2.5u l=0.13u
xx5n r5n g3x xn vdd sg13_lv_pmos w=2.5u l=0.13u

* C5 LEFT PLATES
xp5p l5p e5pp_b vrefp vdd sg13_lv_pmos w=2u l=0.13u  $ vrefp is high enough for a PMOS
xp5n l5n e5pn_b vrefp vdd sg13_lv_pmos w=2u l=0.13u
xn5p l5p e5np vrefn vss sg13_lv_nmos w=1u l=0.13u  $ rests on vrefn; 50 fF settles well inside a phase
xn5n l5n e5nn vrefn vss sg13_lv_nmos w=1u l=0.13u

* SWITCH CONTROL
xg1 g3c p2e vdd vss sg13g2_inv_1  $ C3 and C5 switch in calibration too, so x2 carries its conversion load
xg2 g3x p1e vdd vss sg13g2_inv_2  $ 25 um of switch gates
xg10 t3_b p2 cal_b vdd vss sg13g2_nand2_1
xg11 t3 t3_b vdd vss sg13g2_inv_1
xg12 s3_b p1 cal_b vdd vss sg13g2_nand2_1
xg13 s3 s3_b vdd vss sg13g2_inv_1
xg3 vx v_b cal vdd vss sg13g2_nor2_1
xg4 vnx v cal vdd vss sg13g2_nor2_1
xg5 e5pp_b p1 vx vdd vss sg13g2_nand2_1
xg6 e5pn_b p1 vnx vdd vss sg13g2_nand2_1
xg7 p2cal p2 cal vdd vss sg13g2_or2_1
xg8 e5np p1 v_b p2cal vdd vss sg13g2_a21o_1
xg9 e5nn p1 v p2cal vdd vss sg13g2_a21o_1
.ends coupling_stage
