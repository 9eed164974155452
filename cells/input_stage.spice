.subckt input_stage vdd vss inp inn vrefp vrefn vcmx xp xn p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b v v_b cal cal_b

* SAMPLING AND DAC CAPACITORS
xc1p rp lp cap_cmim w=11.5u l=11.5u  $ C1 = 200 fF, a1 = b1 = 0.25
xc1n rn ln cap_cmim w=11.5u l=11.5u
xwlp lp vss cparasitic c=5f  $ wire estimate
xwln ln vss cparasitic c=5f

* RIGHT PLATES
xr1p rp p1e_b vcmx vdd sg13_lv_pmos w=4u l=0.13u  $ 4.5 kOhm at ss, -40 C with vcmx at 5/8 VDD
xr1n rn p1e_b vcmx vdd sg13_lv_pmos w=4u l=0.13u
xx1p rp p2e_b xp vdd sg13_lv_pmos w=10u l=0.13u  $ 1.8 kOhm at ss, -40 C: 6 tau between the last correction and p2e falling
xx1n rn p2e_b xn vdd sg13_lv_pmos w=10u l=0.13u
xy1p rp p2e xp vss sg13_lv_nmos w=8u l=0.13u  $ at 1.08 V the preset leaves x near 0.52 V and a 0.3 V DAC step pulls the plate below it, where the PMOS hardly conducts; 16 um left more residual
xy1n rn p2e xn vss sg13_lv_nmos w=8u l=0.13u
xz1p xp p2e_b xp vss sg13_lv_nmos w=4u l=0.13u  $ dummy, half the NMOS: takes back the half of its channel charge that reaches x as p2e falls
xz1n xn p2e_b xn vss sg13_lv_nmos w=4u l=0.13u

* LEFT PLATES
xbip vdd vss inp lp ein ein_b bootstrap_switch
xbin vdd vss inn ln ein ein_b bootstrap_switch
xprp lp erpp_b vrefp vdd sg13_lv_pmos w=8u l=0.13u  $ vrefp is high enough for a PMOS at 1.08 V
xprn ln erpn_b vrefp vdd sg13_lv_pmos w=8u l=0.13u
xnrp lp ernp vrefn vss sg13_lv_nmos w=4u l=0.13u  $ vrefn is low enough for an NMOS at 1.08 V
xnrn ln ernn vrefn vss sg13_lv_nmos w=4u l=0.13u

* SWITCH CONTROL
xg1 ein p1_b cal vdd vss sg13g2_nor2_1  $ input in phi1 outside calibration
xg2 ein_b ein vdd vss sg13g2_inv_1
xg3 vx v_b cal vdd vss sg13g2_nor2_1  $ v and not cal
xg4 vnx v cal vdd vss sg13g2_nor2_1  $ not v and not cal
xg5 erpp_b p2 vx vdd vss sg13g2_nand2_1
xg6 erpn_b p2 vnx vdd vss sg13g2_nand2_1
xg7 ernp p2 vnx cal vdd vss sg13g2_a21o_1  $ in calibration both left plates rest on vrefn, so C1 moves no charge
xg8 ernn p2 vx cal vdd vss sg13g2_a21o_1
.ends input_stage
