Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who saw only the
requirements and the plan. They worked concrete cases by hand; one operating point of an sg13_lv
NMOS and PMOS was simulated. A second review of the same plan added cases 11 to 13. Findings that
came up during the first transistor-level work follow (14 to 17), then the review of the first
whole modulator with its runs at the corners (R1 to R9), and the review of the drawn core is at the
end (D1 to D11, and D12 from later runs at the slow corner). Each row gives the failing case, its
severity, the fix, and the test or run that covers it; "not yet" means that the test does not
exist in the project today.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 22 8

   * - #
     - severity
     - failing case
     - fix
     - test or run
     - exists
   * - 1
     - serious
     - The first integrator's output node carries C2 in series with C1 + Cx, C3 and the array, about
       663 fF rather than 550 fF. With a 1 fF unit the array spans 103 mV against 115 mV of
       overshoot at the slow corner, so the code pins at 63 and calibration never ends. The second
       integrator's node differed by 40%.
     - Both outputs are equalised at about 700 fF (a 200 fF MIM dummy on the second integrator's
       output stands for C3); current and unit are sized from that node.
     - calibration bench at every corner; the startup row needs both codes settled
     - yes
   * - 2
     - serious
     - The detector row allows 1.5 ns for the detector alone; with 0.3 ns of turn-off the
       overshoot reaches 135 mV against a 124 mV range. The detector bench left out the sign latch.
     - Design target 1.1 ns for the detector and 0.3 ns from trip to source off; range at least
       1.25 times the design overshoot; the detector bench is loaded by ramp_control and the latch.
     - detector_delay row; the calibration bench prints trip_to_off_ns
     - yes
   * - 3
     - serious
     - With presets at the rails the ramp spans VDD/2 + 0.11 V; at 1.32 V with wcs MIM every
       transfer times out, and more current puts the overshoot at 1.08 V with bcs MIM out of range.
     - Presets from an rppd ladder at 25% and 75% of VDD.
     - calibration bench at 1.32 V with wcs MIM and at 1.08 V with bcs MIM, timeouts printed
     - partly: make crossings (3fa5a7a, extracted core) read 1.79 mV with 2 timeouts at ss, 1.32 V,
       -40 C, wcs and 1.46 mV with none at ff, 1.08 V, 85 C, bcs; not a row, and the blocks'
       benches at the crossings are not run
   * - 4
     - serious
     - Open-loop calibration moves y1 by 0.17 V; a speed change from a full-scale state drives y1 to
       0.39 V, ramps time out and a timeout read as over-correction runs the code away.
     - C2 and C4 are shorted on entry and exit; a timeout holds the code; calibration restarts four
       clocks after a speed change; a code held at 0 or 63 for eight clocks ends the search with
       cal_error.
     - logic bench cases for timeout, pinned code and restart; whole-modulator speed-change run
     - partly: the logic bench covers timeouts, both end stops and restarts during and after a
       search; the speed-change run is not yet
   * - 5
     - serious
     - The residual was the spread of the detector input over settled clocks, which a noiseless
       transient keeps near zero whatever the residual is.
     - The figure is the largest absolute differential detector input at the end of the transfer
       over 16 settled clocks, against zero differential input.
     - residual_overshoot row; planted fault (the positive output's array strapped like the
       negative one's)
     - yes for the strap fault, caught at every corner; the doubled-unit fault is not yet
   * - 6
     - moderate
     - Signs latched at opposite clock edges into single-edge code registers leave one integrator a
       clock late, and its search freezes up to 1.75 LSB away.
     - Each code register updates on the edge after its own sign.
     - logic bench checks sign-to-code latency
     - yes: the logic bench drives each sign just after its own edge and checks every code at its
       correction and the edge that moves it
   * - 7
     - moderate
     - Calibration switched the second integrator's input branch away, so the first integrator
       learned its code on 463 fF and converted on 663 fF.
     - C3 stays on y1 during calibration; its charge is dumped in the second integrator's
       transfer by holding its right plate on vcmx.
     - calibration bench holds C3 as the load; function rows
     - yes
   * - 8
     - moderate
     - The tracking bench ran the integrator open loop, so a one-LSB difference grows to 29 mV rms.
     - The model steps from the transistors' previous output at each clock.
     - model_tracking row (tracking bench: the first integrator in a first-order loop with its
       code frozen, one model step a clock from the transistors' y1 and x1)
     - yes; missed at typical (10.3 mV rms) and slow (83.9 mV), 1.09 mV at fast, in the CI-style
       run on 3aa34e5 (signoff/pending)
   * - 9
     - serious
     - Sixteen whole-modulator transients of about 300 clocks need 24 to 62 minutes on 8 cores.
     - The start-up row comes from modulator_fast, the record is 128 clocks with triangle weights,
       calibration ends on cal_done, and each whole-modulator deck prints its CPU seconds per clock.
     - modulator_fast and modulator_slow print cpu_s_per_clock; CI time in the landing's log
     - yes
   * - 10
     - moderate
     - At vcm = 0.54 V (ss, -40 C) a PMOS pair cannot run and an NMOS pair's tail headroom was
       unverified.
     - NMOS input pair; the x-node common mode may move up on its own reference.
     - detector_delay row at the slow corner, -40 C
     - yes
   * - 11
     - serious
     - At the slow speed and fast corner the slope is 16 mV/ns, so about 0.65 ns of delay gives only
       10 mV of overshoot. A skewed inverter that follows the preamp's supply-dependent balance level
       could trip early, the overshoot would go negative, and the one-way array could not correct it.
     - The detector has no single-ended threshold: a second differential stage follows the preamp,
       and its output stage is skewed so that trip is always late (static offset +1.2 to +10 mV,
       late, across corners). At the slow-speed slope the detector delay is 1.25 to 1.79 ns.
     - detector_delay prints offset_mv and delay_slow_ns; calibration bench at the slow speed at
       every corner, held to 3 mV without cal_error
     - partly: make calibration_slow_speed read 1.43, 0.85 and 0.48 mV (typ, slow, fast, extracted
       core, 3fa5a7a) without cal_error, overshoot before trim 23.5 to 32.3 mV; not a row yet
   * - 12
     - serious
     - After a change from slow to fast the CMFB needs about 20 clocks; a search that counts
       reversals from its first clock can freeze before the common mode has settled and leave more
       than 3 mV once it does.
     - The search steps from its first clock but counts reversals and end-stop clocks only from
       clock 24 of calibration (HOLDOFF), against a CMFB loop gain of 0.28 to 0.34 per clock
       (cmfb_unit), which settles a 150 mV error to 10 mV in about 8 clocks.
     - cmfb_step row; a transistor run with a slow-to-fast change and the residual after it
     - partly: the speed-change run is not yet
   * - 13
     - serious
     - The search nulls the sign that the StrongARM latch sees, so latch offset over the preamp gain
       stays as residual; the residual row runs without mismatch.
     - The preamp gain is 4.2 to 6.7 (detector_noise). The latch's offset is 5.5 mV rms at typical
       from five mismatch samples (quantizer_decide), about 1 mV at the detector input.
     - a calibration row with fixed-seed mismatch at every corner, held to 3 mV
     - not yet
   * - 14
     - serious
     - Switches at mid-supply: a transmission gate at VDD/2 measures 167 kOhm at ss, 1.08 V, -40 C,
       because the threshold is about 0.56 V there.
     - Every switch is chosen by its node voltage: bootstrapped switches at mid-supply, PMOS at
       vcmx = 5/8 VDD and at vrefp, NMOS at vrefn.
     - calibration bench at every corner
     - yes
   * - 15
     - serious
     - At the slow corner the detector takes 0.7 ns to fall after a positive residual, longer than
       the 0.6 ns preset; a trip still high at the end of the preset stopped the ramp before it began.
     - ramp_control arms itself once trip has been low in the phase and starts the ramp then.
     - ramp_timing prints stale_ok
     - yes
   * - 16
     - serious
     - The whole-circuit transients cost far more than the plan's 2.4 to 4.8 CPU seconds a clock:
       XSPICE cut trtol to 1, and the first phase generator's delay cells forced picosecond steps
       after every clock edge.
     - xtrtol = 7, a phase generator without delay cells, a 24-clock hold-off, reset released
       0.1 us after the supply ramp.
     - each whole-circuit bench prints cpu_s_per_clock
     - yes
   * - 17
     - serious
     - The search ends on its fourth reversal and holds the code it has just reached, which may be
       either code of the final pair. One step moves the residual by about 1.5 mV at typical and
       1.9 to 3.3 mV at the fast corner (scratch calibration runs), so a held code can leave a
       residual as large as the 3 mV limit. In a scratch run at the fast corner (chgtol 3e-14) the
       search held code 30, whose residual was +2.7 mV, while code 31 read -0.6 mV.
     - Not yet: a half-step offset in the array with the search always ending on the same sign, or
       a finer unit at the fast corner.
     - calibration bench at the fast corner with the code's two neighbours forced
     - not yet
   * - R1
     - serious
     - A whole-modulator run costs 24 to 44 CPU seconds a clock (the calibration bench 13 to 27),
       so no whole-modulator row finishes in CI.
     - Trapezoidal integration, KLU and gated sign latches (about 25% fewer iterations, 11% less
       time an iteration), then chgtol 5e-14 in the whole-modulator decks (36% fewer again), which
       brought the whole modulator to 1631 iterations and 15.6 s a clock. The 0.1 ns step ceiling
       that R8 needed and the extracted core then raised it to 1677 to 1802 iterations and 26 to
       29 s a clock (signoff run on 2bfbe86), about 100 CPU minutes a run. Merging Magic's fingers
       back into the drawn PCells (1331 MOS devices down to 821) brought it to 1696 to 1817
       iterations and 16.4 to 18.4 s a clock, 60 to 67 CPU minutes a run against 40; the
       calibration bench takes 2152 to 2192 iterations and 16.6 s a clock against 1600 and 8
       (signoff run on d6f09b1, 99 minutes in all).
     - cpu_s_per_clock of every whole-circuit bench; README simulation time
     - partly: CI's run ends within its 120 minutes, but the budget is missed for a run, the
       calibration bench and CI's time (three attempts recorded)
   * - R2
     - serious
     - C1 reaches the virtual ground through a 4 um PMOS with a 0.78 ns time constant at the slow
       corner, so a transfer to the top of y1's range leaves about 2.8 mV on C1 when the phase ends.
     - The switch is 10 um (1.8 kOhm, 0.31 ns), which leaves 5.8 time constants between the latest
       correction and the fall of p2e; C3 and C5 got the same resistance per capacitance.
     - slow-corner calibration variant at full-scale input, printing C1's plate against x
     - not yet: the sizing is by hand calculation; a first bench (feedback held at one sign, state
       short every fourth clock) overloaded the integrator and was dropped
   * - R3
     - serious
     - The second integrator calibrates with C3 and C5 held on vcmx, so its x node is lighter than in
       conversion and its learned code is off by 3 to 5 mV.
     - C3 and C5 switch onto x2 in calibration as in conversion. C5's left plates rest on vrefn and
       C3's are parked on vcmx; a calibration-only stand-in for C3 gives y1 its conversion load.
     - benches/calibration_second.sp at every corner
     - partly: on the parked plates make calibration_second read 2.44, 1.27 and 2.07 mV (typ,
       slow, fast, extracted core, b1834ef), within 3 mV; not a row of the signoff run
   * - R4
     - moderate
     - Under the planted fault the slow-corner calibration run stopped with 'timestep too small',
       which counts as no catch.
     - The calibration bench runs with a 0.25 ns step ceiling; the faulted run at the slow corner
       then ends and reads 19.2 mV.
     - the [[fault]] entry at every corner of residual_overshoot
     - yes
   * - R5
     - moderate
     - The phase generator holds a .nodeset, which hides a start-up that silicon does not get.
     - The .nodeset is removed. The cell has one stable state at DC (one phase gate is always
       forced by the complementary late clocks), and only Newton from the all-zero guess at full
       supply had failed. phase_timing now starts from a 1 us supply ramp.
     - phase_timing from its supply ramp at every corner, with the figures of the old bench within
       0.01 ps; the first 1.06 us of modulator_fast at every corner (scratch runs)
     - yes
   * - R6
     - moderate
     - The output common mode settles 36 mV above vcm at the slow corner, and the CMFB kick is
       112 to 125 mV against the 150 mV of cmfb_settling.
     - The kick now falls inside a hold phase after reset has settled and moves vbpc by 156 to
       165 mV. The 37 mV error came from the CMFB switches, which barely conducted at mid-supply at
       the slow corner (618 kOhm), so the refresh capacitors lagged the outputs. The switches are
       four times wider: the error at slow is 6.2 mV, but their channel charge puts the common mode
       12.6 mV (typical) and 19.7 mV (fast) below vcm (signoff run on d6f09b1).
     - cmfb_step at every corner, printing cm_error_mv
     - partly: the kick, the figure and the slow-corner mend exist; the error at typical and fast
       stands
   * - R7
     - moderate
     - The 8.7 mV DC error of the first shortened run (69 clocks) was read as record residue, from
       an ideal loop that took y1 from the clock before into the second integrator (5.8 mV over
       128 clocks, 12.8 mV over 69). That is not this loop. With the loop as built (y2 takes the y1
       just transferred), a scratch Python run of the ideal equations over 2000 random starting
       states and record starts, inputs within 5 mV of +0.2 V, leaves at most 1.2 mV over
       128 clocks (0.29 mV at the 90th percentile), 3.5 mV over 69 and 3.8 mV over 64, and at most
       1.9 mV at -0.3 V over 128 clocks. The 8.7 mV was therefore mostly circuit error.
     - The record stays at 128 clocks, and offsets are judged on full records only.
     - function rows
     - yes
   * - R8
     - serious
     - The whole modulator stops with 'timestep too small' at the slow and fast corners and in
       modulator_slow, each time as a detector's second stage flips inside one long step.
     - With the repaired calibration loads every whole-circuit deck stopped at a 0.25 ns ceiling,
       with gear as well as trapezoidal integration, at the first flips that fell at the end of a
       step at the ceiling; the charge on the detector's small nodes is below the
       truncation-error floor, so nothing holds the step back. Wire estimates on the detector's
       inner nodes, rshunt and itl4 did not help. With a 0.1 ns ceiling the stopping decks ran
       through, and the fast-speed decks now use it; modulator_slow uses 0.25 ns. The cause in the
       circuit is not found. modulator_slow, which ran through on 2bfbe86, stopped at 7.235 us on
       d6f09b1 (merged fingers, wider CMFB switches); it now caps its step at 0.2 ns, at which a
       scratch run of the same circuit ran through.
     - modulator_fast to its end at every corner and under mismatch; modulator_slow at typical
     - partly: a simulator setting; modulator_fast ran through at every corner and under mismatch
       on 2bfbe86 and d6f09b1, modulator_slow at 0.2 ns in one scratch run
   * - R9
     - serious
     - The second integrator's x nodes have no common-mode path in calibration; at the slow corner
       they sit at 0.33 V, the detector starves, and after cal_done the loop overloads for about 38
       clocks.
     - Both integrators' x nodes are pulled to vcmx while the state is shorted, at calibration
       entry and exit; C3 and C5 carry x2's common mode to vcmx in calibration (see R3); cal_done
       rises four clocks after calibration ends.
     - modulator_fast at the slow corner, printing x1_cm_cal_min_v and the like
     - yes: in the signoff run on 2bfbe86 x2's common mode stayed within 0.638 to 0.679 V through
       calibration at the slow corner, and function read 1.17 mV there (16.0 on bb62527)
   * - D1
     - serious
     - cmfb_step's settle_clocks and modulator_fast's ready_us judged the common mode against its own
       final value, so a CMFB whose common mode runs to a rail and parks there settled at once.
     - Both figures judge the common mode against vcm: settled from the clock after which every
       clock stays within 10 mV of vcm, with 16 such clocks in the record. Records of a 200 mV step
       that never returns and of a common mode 15 mV off vcm must give no figure.
     - cmfb_settling and startup at every corner; tests/test_cmfb_run.py,
       tests/test_modulator_run.py, tests/test_waveforms.py
     - yes: the tests named exist and pass; in the CI-style run on 4724f40 cmfb_settling reads 4
       clocks at every corner, and modulator_fast prints ready_us at typical (4.11 us) and fast
       (1.16 us) but none at slow, where y1's common mode scatters out of the band (signoff/pending)
   * - D2
     - serious
     - The CMFB's transmission gates at mid-supply either lag the ramping outputs at the slow corner
       or, made wider, leave their channel charge on vbpc: 12.6 mV (typical) and 19.7 mV (fast)
       below vcm in cmfb_step, 45 and 34 mV below in modulator_slow at the fast corner.
     - The top-plate switches are a 3.6 um PMOS with its bulk on its own plate and a 0.3 um NMOS, so
       the refreshed capacitors hold vbref - vcm to within 0.6 mV; cmfb_step reads -7.5, +3.5 and
       -6.9 mV (typical, slow, fast). At the slow speed the common mode still sits about 10 mV
       below vcm, from the p source's gate offset against the n sink (signoff/pending,
       cmfb_slow_speed).
     - cmfb_step at every corner against vcm; the common-mode errors printed by modulator_fast and
       modulator_slow
     - yes for cmfb_step: with the steered sources it reads +0.1, +9.2 and +4.7 mV (typical, slow,
       fast) in the CI-style run on 4724f40; modulator_fast's y1 sits -7.1, -0.5 and +2.0 mV from
       vcm on average, and modulator_slow's -6.0 mV at typical; the slow speed at the fast corner
       is not rerun (signoff/pending, cmfb_slow_speed)
   * - D3
     - serious
     - Each charge source was switched at its cascode gate, whose charge went into the cascode bias
       lines at every turn-on: in modulator_fast at the slow corner vcas_p sat about 40 mV above its
       quiet level and vcas_n about 36 mV below, so the ramp slope followed the output level.
     - The cascode gates are static and the current is steered between the output and a dump to
       the far supply (a PMOS pass device on on_b in the p source, an NMOS on on in the n sink), so
       the current device and cascode conduct all the time and switching takes no charge from vg
       or vcas. Both cells are redrawn.
     - source_shared at every corner (bias-line shift and slope against output level);
       modulator_fast prints vcas_p, vcas_n and the slopes at the bottom and top of the range
     - yes: source_shared reads at most 0.03 mV of bias-line shift at every corner (41.9 mV before,
       at slow); in the CI-style run on 4724f40 modulator_fast at slow holds vcas_p at 0.3585 V and
       vcas_n at 0.7574 V (quiet 0.359 and 0.757 V) with 2.8 and 1.4 mV of swing. The slope still
       follows the output level at slow (p 45.6 to 36.5 mV/ns, n 39.7 to 44.1 from bottom to top):
       that part is the sources' headroom, not the bias lines, and keeps startup open there
   * - D4
     - serious
     - The residual budget does not close under mismatch: latch offset over a preamp gain of 4.2,
       and a search that holds either code of its final pair. Four of nine fixed-seed calibration
       samples read 3.58 to 4.71 mV.
     - A sign stage (a second resistively loaded pair that feeds only the sign latch) gives a gain
       of 17 to 47 from x to the latch across the corners. The search ends on the lower code of
       its final pair and adds a half-LSB unit. The calibration benches read the residual at the
       latch inputs over the gain of a copy of the detector (benches/detector_gain.inc), against
       the detector's own balance point, and print the x difference and the static offset apart.
     - residual_mismatch (calibration bench, two fixed-seed samples at slow and fast, 3 mV);
       logic_bench checks the half step against its model; tests/test_calibration_run.py
     - yes: in the CI-style run on 3aa34e5 residual_mismatch reads 2.51 and 1.86 mV (slow) and
       0.75 and 1.04 mV (fast), and residual_overshoot 0.74, 2.14 and 0.54 mV (typ, slow, fast)
   * - D5
     - serious
     - The modulator's DC offset under mismatch is the first detector's static offset, which
       calibration cannot see: 3.2 mV sigma of trip offset at the slow corner, and one draw read
       8.9 mV of DC error against 10.
     - The input pair is twice the area (80 um by 0.25 um) with 2 um wide loads. benches/detector_offset.sp
       finds the input at which the sign latch flips behind the detector, with the preamp's
       balance point and gain printed apart; the detector_offset row holds its sigma over 16
       fixed-seed draws a corner to the 2 mV rms budget.
     - detector_offset; function_mismatch; make mismatch_sweep
     - partly: in the CI-style run on 3aa34e5 detector_offset reads 1.80, 1.83 and 1.85 mV rms
       (typ, slow, fast) and function_mismatch 5.98 and 1.87 mV (slow) and 0.96 and 3.46 mV (fast);
       make mismatch_sweep has not been run on this detector (signoff/pending)
   * - D6
     - moderate
     - array_lsb's dnl_lsb never applies the 31 to 32 step, and the array is drawn as one scaled
       MIM pair a bit rather than from unit cells.
     - The array is drawn from equal unit cells with a ring of dummies, the larger bits mirrored
       about the output bus and the small bits in the middle. array_lsb counts every code from 0
       to 63 and prints the worst step as dnl_lsb; array_unit_step holds the mean step, and the
       planted fault array_unit_doubled must fail it.
     - array_lsb and array_unit_step in correction_array's own configuration
     - yes: 0.38, 0.37 and 0.39 LSB at typ, slow and fast (README)
   * - D7
     - moderate
     - overshoot_before_trim was sampled 0.1 ns before the correction strobe while the sources ran
       about 0.3 ns longer, so it read lower than what the array removes.
     - overshoot_before_trim is read once the sources are off (on fallen and x no longer climbing),
       just before the array's fall, and the bench prints correction_mv (the x difference's step
       across the array's switching) and lsb_mv (that step over the settled code) beside it. A
       record whose array does not switch, switches the wrong way or switches while the ramp still
       runs gets no such figures, and the residual is still printed.
     - calibration bench; tests/test_calibration_run.py
     - yes: in the CI-style run on 4724f40 overshoot_before_trim reads 58.3, 45.7 and 74.2 mV
       (typical, slow, fast) beside an array step of 1.68, 1.87 and 1.81 mV a code
   * - D8
     - moderate
     - With the drawn detector (1.34 ns at slow, -40 C) C1's virtual-ground switch keeps about 4.6
       time constants, not 5.8, and the bench that shows C1's charge at the fall of p2e is missing.
     - benches/c1_settling.sp runs the first integrator in a first-order loop at +0.375 V after
       its calibration. It reads C1's time constant as 0.56 to 0.73 ns and about 1.1 time
       constants left at y1 = +170 mV (30 mV on C1), so the fix is still open: the time has to
       come from the phase budget or from a steeper ramp near the top of the range.
     - make c1_settling
     - the bench exists; the 5 time constants are not met (signoff/pending)
   * - D9
     - moderate
     - The drawn detector reads 1.45 ns at slow, 85 C against 1.5 (1.04 ns on the schematic):
       outn carries 7.4 fF against 3.5 fF on outp, trip_b 6.7 fF.
     - The detector is redrawn with a spare track between the preamp outputs (their coupling fell
       from 15.6 to 2.7 fF) and the outputs joined at the resistor ends next to the channel, and
       the second stage runs at 40 uA. It reads 1.34 ns (-40 C) and 1.42 ns (85 C) at slow,
       extracted, with the larger input pair, against the 1.2 ns aimed at. trip_b still carries
       9.7 fF.
     - detector_delay
     - yes, but 1.42 ns against the 1.2 ns aimed at (signoff/pending, detector_delay_stretch)
   * - D10
     - moderate
     - CI took 99 of its 120 minutes on one machine and 41 on another for the same run: CPU seconds
       move by 2.7 times between machines, so a slower machine or one with 2 cores refuses the
       landing.
     - The cost is counted in device-iterations (Newton iterations times MOS devices, summed over
       every ngspice run of the sign-off, duiramp/run_cost.py) against a budget of 2.0 billion
       for today's rows. Three levers were taken: bench lengths (supply ramp over 0.2 us and
       release at 0.3 us, runs that end after their records, cmfb_step from 92 to 56 clocks),
       devices that do no work each iteration (the calibration logic's drivers and the steered
       sources, 821 to 787 MOS devices a modulator), and a 1 ns step ceiling, which saves 11 to 15%
       of the iterations a clock but stops the calibration bench at the fast corner and was not
       kept.
     - the README's simulation-time table
     - partly: the table exists; the CI-style run on ed7c27e took 2.86 billion
       device-iterations against 2.0 and 70 minutes on 8 cores (signoff/pending,
       simulation_budget)
   * - D11
     - moderate
     - Block benches that no row judged were never run, and bias_op had rotted on the extracted
       core (it named an inner device of the drawn detector).
     - Every block bench has a project row on its main figure at the three corners (bias_op,
       quantizer_decide, bootstrap_track, phase_timing, ramp_timing, cosim_logic, source_ramp,
       cmfb_unit and source_shared in signoff/duiramp.toml; array_lsb, detector_step, source_current and
       sink_current in the drawn cells' configurations). bias_op reads the detector's supply
       current instead of its tail device.
     - the block rows
     - yes: in the CI-style run on 5d71675 every block row ran at the three corners and all are
       met
   * - D12
     - serious
     - At the slow corner the first integrator's conversion residual followed y1 (+6.2 to -12.7 mV).
       The model's 700 fF decks hid it.
     - Model decks on the integrator's own load; fast-speed current 25% higher, C3's switches to
       vcmx 12 um; C1's switches into x as transmission gates with half-size dummies.
     - residual_conversion, _modulator, _sine, sndr_fast_residual, model_tracking
     - partly: whole modulator met (2.76, 2.22 mV, 67.6 dB at slow); first-order loop and
       model_tracking missed at slow (signoff/pending)
