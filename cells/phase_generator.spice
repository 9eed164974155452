.subckt phase_generator vdd vss clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b pre1 pre1_b pre2 pre2_b

* CLOCK
xclk_b clk_b clk vdd vss sg13g2_inv_2  $ two gate loads and one RC
xclk_t clk_t clk_b vdd vss sg13g2_inv_2  $ one gate load

* LATE CLOCKS
* Each phase ends on an RC-delayed copy of the clock, while its early phase ends on the clock
* itself, so the early lead is mostly RC and tracks the res and cap corners.
xlate1_r clk_b late1_rc vss rppd w=0.5u l=9.6u  $ 5 kohm, early1 about 0.2 ns
xlate1_c late1_rc vss cap_cmim w=4u l=4u  $ 25 fF
xlate1 late1 late1_rc vdd vss sg13g2_inv_4  $ strong, so the slow ramp crosses fast at the slow corner
xlate2_r clk late2_rc vss rppd w=0.5u l=12.5u  $ 6.5 kohm, matches early2 to early1
xlate2_c late2_rc vss cap_cmim w=4u l=4u  $ 25 fF
xlate2 late2 late2_rc vdd vss sg13g2_inv_4  $ strong, so the slow ramp crosses fast at the slow corner

* PHASE 1
* Phase 1 starts only once p2_b has risen, so the non-overlap spans the phase 2 drivers and loads.
xp1_g_n1 p1_g p2_b p1_g_s vss sg13_lv_nmos w=3u l=0.13u  $ drives 40 fF of driver gates
xp1_g_n2 p1_g_s late1 vss vss sg13_lv_nmos w=3u l=0.13u  $ drives 40 fF of driver gates
xp1_g_p1 p1_g p2_b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ drives 40 fF of driver gates
xp1_g_p2 p1_g late1 vdd vdd sg13_lv_pmos w=3u l=0.13u  $ drives 40 fF of driver gates
xp1_n p1 p1_g vss vss sg13_lv_nmos w=8u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ
xp1_p p1 p1_g vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ
xp1_m p1_m p1_g vdd vss sg13g2_inv_4  $ 30 fF of driver gates
xp1_b_n p1_b p1_m vss vss sg13_lv_nmos w=8u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ
xp1_b_p p1_b p1_m vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ

xp1e_g_n1 p1e_g p2_b p1e_g_s vss sg13_lv_nmos w=3u l=0.13u  $ same as p1_g, so p1e rises with p1
xp1e_g_n2 p1e_g_s clk_t vss vss sg13_lv_nmos w=3u l=0.13u  $ same as p1_g, so p1e rises with p1
xp1e_g_p1 p1e_g p2_b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ same as p1_g, so p1e rises with p1
xp1e_g_p2 p1e_g clk_t vdd vdd sg13_lv_pmos w=3u l=0.13u  $ same as p1_g, so p1e rises with p1
xp1e_n p1e p1e_g vss vss sg13_lv_nmos w=8u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ
xp1e_p p1e p1e_g vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ
xp1e_m p1e_m p1e_g vdd vss sg13g2_inv_4  $ 30 fF of driver gates
xp1e_b_n p1e_b p1e_m vss vss sg13_lv_nmos w=8u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ
xp1e_b_p p1e_b p1e_m vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ

* PHASE 2
xp2_g_n1 p2_g p1_b p2_g_s vss sg13_lv_nmos w=3u l=0.13u  $ drives 40 fF of driver gates
xp2_g_n2 p2_g_s late2 vss vss sg13_lv_nmos w=3u l=0.13u  $ drives 40 fF of driver gates
xp2_g_p1 p2_g p1_b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ drives 40 fF of driver gates
xp2_g_p2 p2_g late2 vdd vdd sg13_lv_pmos w=3u l=0.13u  $ drives 40 fF of driver gates
xp2_n p2 p2_g vss vss sg13_lv_nmos w=8u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ
xp2_p p2 p2_g vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ
xp2_m p2_m p2_g vdd vss sg13g2_inv_4  $ 30 fF of driver gates
xp2_b_n p2_b p2_m vss vss sg13_lv_nmos w=8u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ
xp2_b_p p2_b p2_m vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ

xp2e_g_n1 p2e_g p1_b p2e_g_s vss sg13_lv_nmos w=3u l=0.13u  $ same as p2_g, so p2e rises with p2
xp2e_g_n2 p2e_g_s clk_b vss vss sg13_lv_nmos w=3u l=0.13u  $ same as p2_g, so p2e rises with p2
xp2e_g_p1 p2e_g p1_b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ same as p2_g, so p2e rises with p2
xp2e_g_p2 p2e_g clk_b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ same as p2_g, so p2e rises with p2
xp2e_n p2e p2e_g vss vss sg13_lv_nmos w=8u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ
xp2e_p p2e p2e_g vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ
xp2e_m p2e_m p2e_g vdd vss sg13g2_inv_4  $ 30 fF of driver gates
xp2e_b_n p2e_b p2e_m vss vss sg13_lv_nmos w=8u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ
xp2e_b_p p2e_b p2e_m vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4  $ 130 fF, 0.1 ns edges at typ

* PRESET PULSES
* Each pulse opens with its phase through a copy of the phase gate and closes one RC delay after
* the other phase's complement rose, so only the RC and one inverter set its width.
xpre2_r p2_b pre2_rc vss rppd w=0.5u l=32.7u  $ 17 kohm, 0.6 ns pulse
xpre2_c pre2_rc vss cap_cmim w=4u l=4u  $ 25 fF
xpre2_end pre2_end pre2_rc vdd vss sg13g2_inv_4  $ strong, so the slow ramp crosses fast at the slow corner
xpre2_g_n1 pre2_g p2_b pre2_g_s1 vss sg13_lv_nmos w=3u l=0.13u  $ matches p1_g in delay
xpre2_g_n2 pre2_g_s1 late1 pre2_g_s2 vss sg13_lv_nmos w=3u l=0.13u  $ matches p1_g in delay
xpre2_g_n3 pre2_g_s2 pre2_end vss vss sg13_lv_nmos w=3u l=0.13u  $ matches p1_g in delay
xpre2_g_p1 pre2_g p2_b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ matches p1_g in delay
xpre2_g_p2 pre2_g late1 vdd vdd sg13_lv_pmos w=3u l=0.13u  $ matches p1_g in delay
xpre2_g_p3 pre2_g pre2_end vdd vdd sg13_lv_pmos w=3u l=0.13u  $ matches p1_g in delay
xpre2 pre2 pre2_g vdd vss sg13g2_inv_4  $ 35 fF of preset switches
xpre2_m pre2_m pre2_g vdd vss sg13g2_inv_1  $ one gate load
xpre2_b pre2_b pre2_m vdd vss sg13g2_inv_4  $ 35 fF of preset switches

xpre1_r p1_b pre1_rc vss rppd w=0.5u l=32.7u  $ 17 kohm, 0.6 ns pulse
xpre1_c pre1_rc vss cap_cmim w=4u l=4u  $ 25 fF
xpre1_end pre1_end pre1_rc vdd vss sg13g2_inv_4  $ strong, so the slow ramp crosses fast at the slow corner
xpre1_g_n1 pre1_g p1_b pre1_g_s1 vss sg13_lv_nmos w=3u l=0.13u  $ matches p2_g in delay
xpre1_g_n2 pre1_g_s1 late2 pre1_g_s2 vss sg13_lv_nmos w=3u l=0.13u  $ matches p2_g in delay
xpre1_g_n3 pre1_g_s2 pre1_end vss vss sg13_lv_nmos w=3u l=0.13u  $ matches p2_g in delay
xpre1_g_p1 pre1_g p1_b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ matches p2_g in delay
xpre1_g_p2 pre1_g late2 vdd vdd sg13_lv_pmos w=3u l=0.13u  $ matches p2_g in delay
xpre1_g_p3 pre1_g pre1_end vdd vdd sg13_lv_pmos w=3u l=0.13u  $ matches p2_g in delay
xpre1 pre1 pre1_g vdd vss sg13g2_inv_4  $ 35 fF of preset switches
xpre1_m pre1_m pre1_g vdd vss sg13g2_inv_1  $ one gate load
xpre1_b pre1_b pre1_m vdd vss sg13g2_inv_4  $ 35 fF of preset switches

* WIRES
xw1 p1 vss cparasitic c=10f  $ wire estimate, both integrators
xw2 p1_b vss cparasitic c=10f  $ wire estimate, both integrators
xw3 p1e vss cparasitic c=10f  $ wire estimate, both integrators
xw4 p1e_b vss cparasitic c=10f  $ wire estimate, both integrators
xw5 p2 vss cparasitic c=10f  $ wire estimate, both integrators
xw6 p2_b vss cparasitic c=10f  $ wire estimate, both integrators
xw7 p2e vss cparasitic c=10f  $ wire estimate, both integrators
xw8 p2e_b vss cparasitic c=10f  $ wire estimate, both integrators
xw9 pre1 vss cparasitic c=5f  $ wire estimate
xw10 pre1_b vss cparasitic c=5f  $ wire estimate
xw11 pre2 vss cparasitic c=5f  $ wire estimate
xw12 pre2_b vss cparasitic c=5f  $ wire estimate

.ends phase_generator
