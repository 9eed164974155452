.subckt bias vdd vss ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx

* REFERENCE
xm1 ibias ibias nb1 vss sg13_lv_nmos w=16u l=0.5u ng=8   $ upper half of the self-cascode diode
xm2 nb1 ibias vss vss sg13_lv_nmos w=8u l=1u ng=8        $ 10 uA, eight units of 1u/1u at 1.25 uA
xw1 ibias vss cparasitic c=5f                            $ wire estimate

* DETECTOR TAIL GATE
xr1 ibias vbn_det vss rppd w=0.5u l=20u                  $ 10 kohm, keeps tail kick off the reference
xc1 vbn_det vss cap_cmim w=36u l=36u                     $ 2 pF
xw2 vbn_det vss cparasitic c=40f                         $ wire estimate, to both detectors

* CHARGE REFERENCE
* Self-cascode mirrors keep their ratio although vbref sits far above the diode.
xm3 vbref ibias nb2 vss sg13_lv_nmos w=2u l=0.5u         $ upper half
xm4 nb2 ibias vss vss sg13_lv_nmos w=1u l=1u             $ 1.25 uA, always on
xm5 nf1 ibias nb3 vss sg13_lv_nmos w=8u l=0.5u ng=2      $ upper half, two wide fingers: four left source_ramp's slow op on a wrong root
xm6 nb3 ibias vss vss sg13_lv_nmos w=4u l=1u ng=4        $ 5 uA more at fast speed, so the ramp trips early enough at 1.08 V
xm7 vbref speed nf1 vss sg13_lv_nmos w=1u l=0.13u        $ speed switch
xm8 pr1 vbref vdd vdd sg13_lv_pmos w=2.5u l=0.13u        $ one finger of the p source main device
xm9 vbref vcas_p pr1 vdd sg13_lv_pmos w=2.5u l=0.13u     $ one finger of the p source cascode
xc2 vbref vdd cap_cmim w=20u l=20u                       $ 0.6 pF, the CMFB refresh caps load it
xw3 vbref vdd cparasitic c=40f                           $ wire estimate, to both CMFBs

* N SINK REFERENCE
xm10 pr2 vbref vdd vdd sg13_lv_pmos w=2.5u l=0.13u       $ copy of xm8
xm11 vbn_chg vcas_p pr2 vdd sg13_lv_pmos w=2.5u l=0.13u  $ copy of xm9
xm12 vbn_chg vcas_n nr1 vss sg13_lv_nmos w=1u l=0.13u    $ one finger of the n sink cascode
xm13 nr1 vbn_chg vss vss sg13_lv_nmos w=1u l=0.13u       $ one finger of the n sink main device
xc3 vbn_chg vss cap_cmim w=20u l=20u                     $ 0.6 pF
xw4 vbn_chg vss cparasitic c=40f                         $ wire estimate, to both sinks

* P CASCODE GATE
xm14 vcas_p ibias nb4 vss sg13_lv_nmos w=2u l=0.5u       $ upper half
xm15 nb4 ibias vss vss sg13_lv_nmos w=1u l=1u            $ 1.25 uA, always on
xm16 nf2 ibias nb5 vss sg13_lv_nmos w=8u l=0.5u ng=4     $ upper half
xm17 nb5 ibias vss vss sg13_lv_nmos w=4u l=1u ng=4       $ 5 uA more at fast speed, as the charge reference
xm18 vcas_p speed nf2 vss sg13_lv_nmos w=1u l=0.13u      $ speed switch
xm19 pc1 vcas_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ in triode, its drop sets the main device vds
xm20 vcas_p vcas_p pc1 vdd sg13_lv_pmos w=2.5u l=0.13u   $ cascode finger at the same density
xc4 vcas_p vdd cap_cmim w=36u l=36u                      $ 2 pF, holds the line against the cascode drains' coupling
xw5 vcas_p vdd cparasitic c=40f                          $ wire estimate

* N CASCODE GATE
xm21 pr3 vbref vdd vdd sg13_lv_pmos w=2.5u l=0.13u       $ copy of xm8
xm22 vcas_n vcas_p pr3 vdd sg13_lv_pmos w=2.5u l=0.13u   $ copy of xm9
xm23 vcas_n vcas_n nc1 vss sg13_lv_nmos w=1u l=0.13u     $ cascode finger at the same density
xm24 nc1 vcas_n vss vss sg13_lv_nmos w=0.2u l=0.13u      $ in triode, its drop sets the main device vds
xc5 vcas_n vss cap_cmim w=36u l=36u                      $ 2 pF, holds the line against the cascode drains' coupling
xw6 vcas_n vss cparasitic c=40f                          $ wire estimate

* PRESET AND X-NODE LADDER
* vcmx is the 5/8 tap, because at ss, 1.08 V, -40 C the detector tail needs 0.25 V under its input pair.
xr2 vdd lad7 vss rppd w=1u l=5.7u                        $ eight equal 1.54 kohm steps, 98 uA at 1.2 V
xr3 lad7 vpresetp vss rppd w=1u l=5.7u                   $ matched step
xr4 vpresetp vcmx vss rppd w=1u l=5.7u                   $ matched step
xr5 vcmx lad4 vss rppd w=1u l=5.7u                       $ matched step
xr6 lad4 lad3 vss rppd w=1u l=5.7u                       $ matched step
xr7 lad3 vpresetn vss rppd w=1u l=5.7u                   $ matched step
xr8 vpresetn lad1 vss rppd w=1u l=5.7u                   $ matched step
xr9 lad1 vss vss rppd w=1u l=5.7u                        $ matched step
xc6 vpresetp vss cap_cmim w=80u l=80u                    $ 10 pF
xc7 vcmx vss cap_cmim w=80u l=80u                        $ 10 pF
xc8 vpresetn vss cap_cmim w=80u l=80u                    $ 10 pF
xw7 vpresetp vss cparasitic c=60f                        $ wire estimate
xw8 vcmx vss cparasitic c=60f                            $ wire estimate
xw9 vpresetn vss cparasitic c=60f                        $ wire estimate
.ends bias
