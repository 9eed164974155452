.subckt charge_source_n vdd vss out vg vcas on on_b pre pre_b vpre
* on_b is not used here; both cells keep one port list.

* CURRENT SINK
* Both devices conduct all the time and only the current is steered, so switching takes no charge
* from vg or vcas.
xm1 mid vg vss vss sg13_lv_nmos w=8u l=0.13u ng=8        $ 50 uA at fast speed, 8 x the bias replica
xm2 steer vcas mid vss sg13_lv_nmos w=8u l=0.13u ng=8    $ cascode, 0.15 V Vdsat at 50 uA

* STEERING
xm3 out on steer vss sg13_lv_nmos w=4u l=0.13u ng=2      $ passes the current while on, 27 mV at the bottom of the range (slow)
xm4 steer on vdd vdd sg13_lv_pmos w=2u l=0.13u           $ dumps it from vdd while off, steer about 50 mV below vdd

* PRESET
xm5 out pre_b vpre vdd sg13_lv_pmos w=80u l=0.13u ng=40  $ preset gate, 700 fF to 5 mV in 0.6 ns from 0.35 V away
xm6 out pre vpre vss sg13_lv_nmos w=32u l=0.13u ng=16    $ helps from low starts, cancels part of the xm5 charge
.ends charge_source_n
