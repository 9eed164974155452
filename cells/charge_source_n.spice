.subckt charge_source_n vdd vss out vg vcas on on_b pre pre_b vpre

* CURRENT SINK
xm1 mid vg vss vss sg13_lv_nmos w=8u l=0.13u ng=8        $ 40 uA, 8 x the bias replica
xm2 out cas mid vss sg13_lv_nmos w=8u l=0.13u ng=8       $ cascode, 0.13 V Vdsat at 40 uA

* ENABLE
xm3 cas on_b vcas vdd sg13_lv_pmos w=6u l=0.13u ng=2     $ passes vcas while on
xm4 cas on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2      $ parks the cascode off at vss, 0.1 ns

* PRESET
xm5 out pre_b vpre vdd sg13_lv_pmos w=80u l=0.13u ng=40  $ preset gate, 700 fF to 5 mV in 0.6 ns from 0.35 V away
xm6 out pre vpre vss sg13_lv_nmos w=32u l=0.13u ng=16    $ helps from low starts, cancels part of the xm5 charge
.ends charge_source_n
