.subckt crossing_detector vdd vss inp inn vbn outp outn trip

* PREAMPLIFIER
xm1 outn inp tail1 vss sg13_lv_nmos w=40u l=0.25u ng=8      $ 35 uA each, near weak inversion for gm at low vgs
xm2 outp inn tail1 vss sg13_lv_nmos w=40u l=0.25u ng=8      $ matched to xm1
xr1 vdd outn vss rppd w=1u l=30u                            $ 8 kohm, gain 5, 0.56 V full swing
xr2 vdd outp vss rppd w=1u l=30u                            $ matched to xr1
xm3 tail1 vbn tail1c vss sg13_lv_nmos w=112u l=0.5u ng=28   $ 70 uA, self-cascode like the bias diode
xm4 tail1c vbn vss vss sg13_lv_nmos w=56u l=1u ng=28        $ 56 units of 1.25 uA

* SECOND STAGE
* xm8 is 1.2 x xm7, so stage2 stays high until outp leads outn by a few mV and trip is never early.
xm5 mirror outn tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2    $ 10 uA each
xm6 stage2 outp tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2    $ matched to xm5
xm7 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2    $ mirror load
xm8 stage2 mirror vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2  $ 1.2 x xm7, late by design
xm9 tail2 vbn tail2c vss sg13_lv_nmos w=32u l=0.5u ng=8     $ 20 uA
xm10 tail2c vbn vss vss sg13_lv_nmos w=16u l=1u ng=8        $ 16 units

* OUTPUT STAGE
xm11 stage3 stage2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   $ threshold below stage2 at balance
xm12 stage3 stage2 vss vss sg13_lv_nmos w=0.5u l=0.3u       $ weak, but resets trip within the preset
xm13 trip_b stage3 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ minimum load on stage3
xm14 trip_b stage3 vss vss sg13_lv_nmos w=0.5u l=0.13u      $ minimum load on stage3
xm15 trip trip_b vdd vdd sg13_lv_pmos w=2u l=0.13u          $ drives ramp_control
xm16 trip trip_b vss vss sg13_lv_nmos w=1u l=0.13u          $ 10 fF load, falls within the preset
.ends crossing_detector
