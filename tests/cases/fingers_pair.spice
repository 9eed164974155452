* pair, extracted by Magic (written for tests/test_merge_fingers.py: two two-finger PCells of one device, ABAB, a shorted dummy, a gate-charge dummy and an unlisted kit-cell device)
.subckt pair vdd vss outp outn inp inn tail
X0 outn inp tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.25u pre_layout=0
X1 tail inp outn vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.25u pre_layout=0
X2 outp inn tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.25u pre_layout=0
X3 outn inp tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.25u pre_layout=0
X4 tail inp outn vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.25u pre_layout=0
X5 outp inn tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.25u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.25u pre_layout=0
X7 inp outp inp vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X8 outp vss vdd vdd sg13_lv_pmos ad=0.2p pd=1.5u as=0.3p ps=2.9u w=1.12u l=0.13u pre_layout=0
X9 outp vss vdd vdd sg13_lv_pmos ad=0.2p pd=1.5u as=0.3p ps=2.9u w=1.12u l=0.13u pre_layout=0
Cw0 outp outn 1.5e-15
.ends pair
