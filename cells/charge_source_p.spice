.subckt charge_source_p vdd vss out vg vcas on on_b pre pre_b vpre

* CURRENT SOURCE
xm1 mid vg vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8       $ 40 uA, 8 x the bias replica
xm2 out cas mid vdd sg13_lv_pmos w=20u l=0.13u ng=8      $ cascode, 0.12 V Vdsat at 40 uA
xm3 on vg on vdd sg13_lv_pmos w=1u l=0.13u               $ dummy, gives back the gate charge xm1 takes at turn-on

* ENABLE
* The cascode gate is switched and xm1 is left alone, so the CMFB hold node on vg sees only the small drain step.
xm4 cas on vcas vss sg13_lv_nmos w=4u l=0.13u ng=2       $ passes vcas while on
xm5 cas on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2        $ parks the cascode off at vdd, 0.1 ns

* PRESET
xm6 out pre vpre vss sg13_lv_nmos w=48u l=0.13u ng=24    $ preset gate, 700 fF to 5 mV in 0.6 ns from 0.35 V away
xm7 out pre_b vpre vdd sg13_lv_pmos w=48u l=0.13u ng=24  $ helps from high starts, cancels part of the xm6 charge
.ends charge_source_p
