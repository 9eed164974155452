.subckt charge_source_p vdd vss out vg vcas on on_b pre pre_b vpre
* on is not used here; both cells keep one port list.

* CURRENT SOURCE
* Both devices conduct all the time and only the current is steered, so switching takes no charge
* from vg or vcas.
xm1 mid vg vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8       $ 50 uA at fast speed, 8 x the bias replica
xm2 steer vcas mid vdd sg13_lv_pmos w=20u l=0.13u ng=8   $ cascode, 0.13 V Vdsat at 50 uA

* STEERING
xm3 out on_b steer vdd sg13_lv_pmos w=6u l=0.13u ng=2    $ passes the current while on, 43 mV at the top of the range (slow)
xm4 steer on_b vss vss sg13_lv_nmos w=1u l=0.13u         $ dumps it to vss while off, steer within 40 mV of vss

* PRESET
xm5 out pre vpre vss sg13_lv_nmos w=48u l=0.13u ng=24    $ preset gate, 700 fF to 5 mV in 0.6 ns from 0.35 V away
xm6 out pre_b vpre vdd sg13_lv_pmos w=48u l=0.13u ng=24  $ helps from high starts, cancels part of the xm5 charge
.ends charge_source_p
