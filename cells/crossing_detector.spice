.subckt crossing_detector vdd vss inp inn vbn outp outn trip

* PREAMPLIFIER
xm1 pren inp tail1 vss sg13_lv_nmos w=80u l=0.25u ng=16     $ 40 uA each, 20 um2 for 1.2 mV of offset, weak inversion
xm2 prep inn tail1 vss sg13_lv_nmos w=80u l=0.25u ng=16     $ matched to xm1
xr1 vdd pren vss rppd w=2u l=52u                            $ 6.8 kohm, 2 um wide for 0.5% matching
xr2 vdd prep vss rppd w=2u l=52u                            $ matched to xr1
xm3 tail1 vbn tail1c vss sg13_lv_nmos w=128u l=0.5u ng=32   $ 80 uA, self-cascode like the bias diode
xm4 tail1c vbn vss vss sg13_lv_nmos w=64u l=1u ng=32        $ 64 units of 1.25 uA, speed for the larger pair

* SECOND STAGE
* xm8 is 1.2 x xm7, so stage2 stays high until prep leads pren by a few mV and trip is never early.
xm5 mirror pren tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2    $ 20 uA each
xm6 stage2 prep tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2    $ matched to xm5
xm7 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2    $ mirror load
xm8 stage2 mirror vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2  $ 1.2 x xm7, late by design
xm9 tail2 vbn tail2c vss sg13_lv_nmos w=64u l=0.5u ng=16    $ 40 uA, stage2 slews into its wiring
xm10 tail2c vbn vss vss sg13_lv_nmos w=32u l=1u ng=16       $ 32 units

* SIGN STAGE
xm17 outn prep tail3 vss sg13_lv_nmos w=8u l=0.5u ng=4      $ 10 uA each, 4 um2, narrow for little Miller load on pren
xm18 outp pren tail3 vss sg13_lv_nmos w=8u l=0.5u ng=4      $ matched to xm17
xr3 vdd outn vss rppd w=1u l=120u                           $ 31 kohm, gain to the latch 17 at fast, 26 at typical
xr4 vdd outp vss rppd w=1u l=120u                           $ matched to xr3
xm19 tail3 vbn tail3c vss sg13_lv_nmos w=32u l=0.5u ng=8    $ 20 uA
xm20 tail3c vbn vss vss sg13_lv_nmos w=16u l=1u ng=8        $ 16 units

* OUTPUT STAGE
xm11 stage3 stage2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   $ threshold below stage2 at balance
xm12 stage3 stage2 vss vss sg13_lv_nmos w=0.5u l=0.3u       $ weak, but resets trip within the preset
xm13 trip_b stage3 vdd vdd sg13_lv_pmos w=1u l=0.13u        $ minimum load on stage3
xm14 trip_b stage3 vss vss sg13_lv_nmos w=0.5u l=0.13u      $ minimum load on stage3
xm15 trip trip_b vdd vdd sg13_lv_pmos w=2u l=0.13u          $ drives ramp_control
xm16 trip trip_b vss vss sg13_lv_nmos w=1u l=0.13u          $ 10 fF load, falls within the preset
.ends crossing_detector
