# Duiramp

Duiramp is a second-order, single-bit, fully differential delta-sigma modulator on IHP SG13G2
(sg13_lv devices) for an optical-power monitor. Both integrators are comparator-based
switched-capacitor (CBSC) stages: a cascoded current source ramps each output from a preset level, a
zero-crossing detector stops it at virtual ground, and a 6-bit capacitor array then removes the
overshoot that the detector's delay leaves. A start-up calibration finds each array code from the
sign of the residual that the integrator's own detector sees. The modulator runs at OSR 64 in two
speeds, 40 MHz and 10 MHz, selected by `speed`, which scales only the charge currents.

## Block diagram

```
             phi1: sample          phi2: transfer                      phi1: transfer
 inp/inn --[bootstrap]--C1--+--x1--[detector]--+  +--C3--+--x2--[detector]--+
 vrefp/n --[DAC switches]-'  |                  |  |       |                 |
                             +--C2--y1----------+--+  C5-DAC+--C4--y2---------+--[quantizer]--> v, dout
                                    | sources, array,            | sources, array,
                                    | CMFB, ramp_control         | CMFB, ramp_control
                                    +-- sign1, timeout1 --+   +-- sign2, timeout2
                                                          v   v
                          clk --> [phase_generator]   [overshoot_calibration] --> codes, cal, short
```

Each integrator (cells/cbsc_integrator.spice) holds C2 and Cx, the detector, a p-type source on
the positive output and an n-type sink on the negative one, a correction array on each output,
the switched-capacitor CMFB, ramp_control and a StrongARM latch for its residual sign.

## Key parameters

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| technology | | IHP SG13G2, sg13_lv | | |
| supply | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| clock, fast / slow speed | | 40 / 10 | | MHz |
| oversampling ratio | | 64 | | |
| full scale (differential) | | +-0.4 | | V |
| bias current into ibias | | 10 | | uA |

## Results

The results below are written by duiramp/results_table.py from one run. The first
integrator's detector, charge sources
and correction array are simulated from their extracted layout, fingers merged into the drawn
PCells, in both integrators (source "extracted core"); every other cell is the schematic with
estimated wire loads. signoff marks such rows "met on the schematic" because the bench still holds
schematic cells. Every row not met stands in signoff/pending with its reason.

<!-- results: written by python3 -m duiramp.results_table -->
Figures from the CI-style run of `make test` on 4be5ac8 (clean clone, empty HOME, 8 cores), which ended SIGNOFF FAIL on the planted fault charge_leg_narrow.

| row | limit | figure | source | bench | status |
|---|---|---|---|---|---|
| sndr_fast | >= 60 dB | 68.1 (typ), 68.8 (slow), 67.3 (fast) | model, block parameters simulated at the corner | model_fast | met; model figure; at the slow corner the model leaves out the first integrator's residual in conversion, which sndr_fast_residual reads from the whole modulator on transistors |
| sndr_slow | >= 60 dB | 67.6 (typ), 67.6 (slow), 66.3 (fast) | model, block parameters simulated at the corner | model_slow | met |
| sndr_fast_stretch | >= 66 dB (stretch) | 68.1 (typ), 68.8 (slow), 67.3 (fast) | model, block parameters simulated at the corner | model_fast | met (stretch); model figure; at the slow corner the model leaves out the first integrator's residual in conversion, which sndr_fast_residual reads from the whole modulator on transistors |
| residual_overshoot | <= 3 mV | 0.451 (typ), 1.15 (slow), 0.109 (fast) | extracted core, schematic rest | calibration | met |
| overshoot_before_trim | reported | 62.3 (typ), 49.5 (slow), 75.5 (fast) | extracted core, schematic rest | calibration | reported |
| calibration_clocks | <= 128 clocks | 29 (typ), 30 (slow), 29 (fast) | extracted core, schematic rest | calibration | met |
| detector_delay | <= 1.5 ns | 1.34 (slow temp=-40), 1.42 (slow temp=85) | extracted core, schematic rest | detector_delay | met |
| detector_delay_stretch | <= 1 ns (stretch) | 1.34 (slow temp=-40), 1.42 (slow temp=85) | extracted core, schematic rest | detector_delay | missed (stretch) |
| detector_noise | <= 200 uV | 104 (typ), 80.3 (slow), 127 (fast) | extracted detector, .noise estimate | detector_noise | met |
| power_fast | <= 1.2 mW | 0.96 (typ) | extracted core, schematic rest | modulator_fast | met |
| power_slow | <= 0.6 mW | 0.6 (typ) | extracted core, schematic rest | modulator_slow | met |
| function_typ | <= 10 mV | 0.578 (typ) | extracted core, schematic rest | modulator_fast | met |
| function | <= 10 mV | 0.578 (typ), 0.783 (slow), 0.964 (fast) | extracted core, schematic rest | modulator_fast | met |
| function_mismatch | <= 10 mV | 5.2 (slow sample 1), 2.31 (slow sample 2), 4.04 (fast sample 1), 0.191 (fast sample 2) | extracted core, schematic rest | modulator_fast | met |
| cmfb_settling | <= 64 clocks | none | extracted core, schematic rest | cmfb_step | pending |
| startup | <= 8 us | 1.19 (typ), 1.21 (slow), 1.21 (fast) | extracted core, schematic rest | modulator_fast | met |
| model_tracking | <= 3 mV | 2.24 (typ), 3.09 (slow), 2.8 (fast) | extracted core against the model | tracking | pending |
| logic_bench | <= 0 failures | 0 (typ) | RTL, Verilator | logic_bench | met |
| logic_reset | <= 0 outputs | 0 (typ) | RTL, Icarus | logic_reset | met |
| logic_setup_slack | >= 0 ns | 6.04 (typ) | routed netlist | logic_flow | met |
| logic_hold_slack | >= 0 ns | 0.03 (typ) | routed netlist | logic_flow | met |
| logic_violations | <= 0 violations | 0 (typ) | routed netlist | logic_flow | met |
| residual_conversion_sine | <= 3 mV | 2.22 (slow) | extracted core, schematic rest | modulator_sine | met |
| sndr_fast_residual | >= 60 dB | 67.6 (slow) | extracted core, schematic rest | modulator_sine | met |
| residual_mismatch | <= 3 mV | 1.33 (slow sample 1), 0.921 (slow sample 2), 1.34 (fast sample 1), 0.611 (fast sample 2) | extracted core, schematic rest | calibration | met |
| residual_conversion | <= 3 mV | 1.96 (typ), 3.73 (slow), 0.431 (fast) | extracted core against the model | tracking | pending |
| residual_conversion_modulator | <= 3 mV | 1.62 (typ), 2.76 (slow), 2.2 (fast) | extracted core, schematic rest | modulator_fast | met |
| detector_offset | <= 2 mV | 1.8 (typ, sigma of 16 samples), 1.83 (slow, sigma of 16 samples), 1.85 (fast, sigma of 16 samples) | extracted core, schematic rest | detector_offset | met |
| bias_charge_current | >= 36.4 uA | 54.1 (typ), 49.5 (slow), 57.9 (fast) | schematic | bias_op | met |
| source_ramp_slope | >= 44.7 mV/ns | 68.8 (typ), 58.2 (slow), 79.7 (fast) | extracted core, schematic rest | source_ramp | met |
| source_bias_shift | <= 5 mV | 0.0145 (typ), 0.0186 (slow), 0.0114 (fast) | schematic | source_shared | met |
| bias_startup | <= 1000 ns | 712 (typ), 807 (slow), 636 (fast) | schematic | bias_op | met |
| quantizer_decision | <= 3 ns | 0.606 (typ), 2.52 (slow), 0.39 (fast) | schematic | quantizer_decide | met |
| bootstrap_resistance | <= 1000 ohm | 555 (typ), 823 (slow), 477 (fast) | schematic | bootstrap_track | met |
| phase_nonoverlap | >= 0.1 ns | 0.197 (typ), 0.315 (slow), 0.14 (fast) | schematic | phase_timing | met |
| ramp_trip_to_off | <= 0.3 ns | 0.116 (typ), 0.188 (slow), 0.0797 (fast) | schematic | ramp_timing | met |
| cmfb_loop_gain | >= 0.2 and <= 0.8 | 0.458 (typ), 0.435 (slow), 0.496 (fast) | schematic | cmfb_unit | met |
| logic_cosim_done | <= 128 clocks | 34 (typ), 34 (slow), 34 (fast) | RTL in Icarus behind kit gates | cosim_logic | met |
| detector_step | <= 1.5 ns | 1.4 (typ), 1.47 (slow), 1.42 (fast) | extracted layout of the cell | detector_step | met |
| source_current | >= 36.4 uA | 53.9 (typ), 49.5 (slow), 57.5 (fast) | extracted layout of the cell | source_current | met |
| sink_current | >= 36.4 uA | 54.4 (typ), 49.1 (slow), 59.7 (fast) | extracted layout of the cell | sink_current | met |
| array_lsb | <= 1 LSB | 0.378 (typ), 0.367 (slow), 0.39 (fast) | extracted layout of the cell | array_lsb | met |
| array_unit_step | >= 1.75 and <= 3 mV | 2.2 (typ), 1.94 (slow), 2.47 (fast) | extracted layout of the cell | array_lsb | met |
<!-- end of results -->

The figures below come from the run of the table unless another is named.

Two rows of the table hold only in their benches' conditions, and each stands in signoff/pending:

- residual_overshoot is read at the first integrator's detector input in calibration mode at zero
  input (doc/datasheet.rst, Results). In conversion the first integrator meets 3 mV in the whole
  modulator at every corner (residual_conversion_modulator 1.62, 2.76 and 2.20 mV at typical, slow
  and fast; residual_conversion_sine 2.22 mV at slow, 2.57 mV with the deck's present chgtol),
  but the tracking bench's first-order loop
  still reads more than 3 mV at slow (residual_conversion). The second integrator's residual in
  conversion (x2_end_max_mv in modulator_fast: 6.41, 5.71 and 3.43 mV) is judged by no row.
- power_fast and power_slow leave out the calibration logic, which the benches keep in Icarus (the
  kit buffers behind it are counted). With it power_slow fails.

The fast-speed charge current is 50 uA a source (the bias replica at 6.25 uA), and C3's switches to
vcmx are 12 um, so that at 1.08 V the first integrator's ramps trip early enough in the window for
the array's step. C1's switches into x are transmission gates, each NMOS with a half-size dummy on
x, so that C1 joins x early in the ramp at 1.08 V after a large DAC step (doc/design_notes.rst).
With the first integrator's residual as modulator_sine's transistors leave it, the model's loop
reads 67.6 dB at the slow corner in the fast speed (sndr_fast_residual). Since that run the deck
uses chgtol = 5e-14, with which signoff sim reads 64.9 dB and 2.57 mV.

cmfb_settling gave no value at the slow corner: after the kick y1's common mode ends 10.1 mV above
vcm over the last 16 clocks, just outside the 10 mV band. Typical and fast settle in 4 clocks
(-0.3 and +3.9 mV). In modulator_fast the common mode is ready at 1.19 us (typical), 1.21 us (slow)
and 1.21 us (fast); of the four mismatch samples only the first slow one printed ready_us, the
others ending with y2's common mode 8.2 to 22.4 mV from vcm (no row judges start-up under
mismatch; signoff/pending). The bias lines stay quiet while the sources switch: at the slow corner
vcas_p averages 0.3379 V and vcas_n 0.7862 V through conversion with 2.9 and 1.5 mV of swing within
a clock. At slow the p source ramps at 49.5 mV/ns at the bottom of the range and 45.2 at the top,
the n sink at 48.1 and 51.7. The modulator_fast runs draw 0.776 mW at the slow corner and 1.19 mW
at the fast corner. Through calibration x1's common mode ranged from 0.458 to 0.716 V at the slow
corner (vcmx 0.675 V), which is not yet traced (signoff/pending). modulator_slow keeps a 32-clock
record, enough for power and the common mode (y1 5.2 mV below vcm at typical, ready at 3.75 us)
but not for the DC error. power_slow reads 0.5997 mW, just inside 0.6, because the detector draws 162 uA
at typical against 103 uA before its sign stage (bias_op's idet_ua, doc/design_notes.rst).

signoff notes that source_shared's operating point converged only through ngspice's transient
fallback (gmin and source stepping fail); its figures are taken after eight clocks of switching,
and we have not checked the start for a floating node. source_shared, bias_op and the block rows
run the bias and gates from the schematic.

Benches that no row judges, run with `signoff sim` on commit 3fa5a7a (calibration_second on
b1834ef, the same circuit; extracted core, up to eight runs sharing the cores). These runs predate
the steered charge sources and the present CMFB switches and have not been repeated on them:

| bench | corner | residual_mv | code | overshoot before trim, mV | timeouts | cal_error |
|---|---|---|---|---|---|---|
| calibration_slow_speed (10 MHz, speed low) | typ | 1.43 | 14 | 23.9 | 0 | low |
| calibration_slow_speed | slow | 0.85 | 12 | 23.5 | 0 | low |
| calibration_slow_speed | fast | 0.48 | 18 | 32.3 | 0 | low |
| calibration (crossings) | ss, 1.32 V, -40 C, wcs MIM and rppd | 1.79 | 28 | 60.1 | 2 | |
| calibration (crossings) | ff, 1.08 V, 85 C, bcs MIM and rppd | 1.46 | 48 | 76.1 | 0 | |
| calibration_second (second integrator) | typ | 2.44 | 36 | 67.1 | 0 | |
| calibration_second | slow | 1.27 | 33 | 64.9 | 8 | |
| calibration_second | fast | 2.07 | 42 | 79.6 | 0 | |

Every search took 28 clocks. cal_error's highest level over the slow-speed runs was 0.19, 0.34 and
0.09 V (typ, slow, fast), below half the supply. The slow-speed bench costs 18.0 to 18.9 CPU s a
clock, 72 clocks, at a 0.25 ns step ceiling.

### Calibration and offset under mismatch

The sign latch now reads a sign stage behind the preamp, with a gain of 17 (fast) to 46 (slow) from
x to the latch inputs, and the search ends half a step above the lower code of its final pair. The
calibration benches read the residual at the latch inputs over the gain of a copy of the detector
held at vcmx, so residual_mv is taken against the detector's own balance point; x_residual_mv is
the x difference itself and static_offset_mv the detector's offset, which calibration cannot see.
`signoff sim signoff/duiramp.toml calibration --corner slow,fast` on c3e0632 (extracted core, the
nominal run and residual_mismatch's two fixed-seed samples a corner) read:

| corner | run | code | residual_mv | x_residual_mv | static_offset_mv | gain | timeouts |
|---|---|---|---|---|---|---|---|
| slow | nominal | 22.5 | 2.14 | 1.03 | -1.06 | 46.0 | 5 |
| slow | samples 1 and 2 | 21.5 to 22.5 | 1.86 to 2.51 | 1.33 to 2.76 | -4.47 to -0.48 | 45.1 to 46.1 | 6 to 7 |
| fast | nominal | 36.5 | 0.54 | 0.39 | -0.90 | 16.9 | 0 |
| fast | samples 1 and 2 | 33.5 to 38.5 | 0.75 to 1.04 | 1.07 to 3.73 | -4.33 to 0.03 | 16.6 to 17.0 | 0 |

The old search and latch read up to 4.71 mV in three samples a corner (b42e3c1). At the slow corner
the nominal run's five timeouts fall in the entry clocks and in clocks 6 to 8 after the release,
where the code holds at 30, long before it settles; we have not traced them yet.

The calibration half of the mismatch sweep (`signoff sim sweeps/duiramp_long.toml calibration
--corner typ,slow,fast --samples 3` on 5ea7d31, the circuit of 3aa34e5) read these residuals against
the balance point, in mV: typ 1.76, 1.34 and 0.65; slow 2.51, 1.86 and 1.40; fast 0.75, 1.04 and
0.23. Every sample is within 3 mV. The x differences themselves read up to 5.77 mV (typ sample 1,
static offset -6.98 mV), which is the detector's offset and moves only the modulator's offset. The
modulator_fast half of the sweep has not been run on this detector.

detector_offset runs benches/detector_offset.sp with 16 fixed-seed draws a corner. Its sigma was
1.80, 1.83 and 1.85 mV (typ, slow, fast) on the extracted detector in `signoff sim` runs on the
detector's own branch (0eb8dfe), of which the preamp's balance point alone gives 1.66, 1.75 and
1.57 mV.

### Speed change, C1 settling, crossings and trim drift

These runs were made with `signoff sim` on the extracted core at commits 82e755c to 4f57b7b, whose
detector and array are those of f5fce81 (the detector before its sign stage, the array before unit
cells and the half step). They have not been repeated on this tree.

`make speed_change` at typical: the modulator calibrates at 10 MHz (codes 14 and 14), converts +0.2 V
for ten slow clocks (y1 up to 151 mV), and the speed and the clock change to 40 MHz at the rising
edge at 4.85 us. cal_done falls three fast clocks later and rises again 40 fast clocks after the
change, with codes 34 and 34, no timeout in the search and no cal_error. The residuals after the
recalibration read 1.48 and 1.64 mV (x difference, over the two frozen calibration clocks each
integrator has before the exit), and the DC error over the 128 clocks after cal_done is 0.96 mV.
The state held through the four waiting clocks (y1 about 90 mV, y2 about 60 mV) does not run away.
The first fast transfers fail: for about three clocks the charge current has not reached its fast
value (25 to 50 mV/ns differential against about 90 settled) and both integrators time out
(y2 down to -305 mV) while cal_done is still high. Recalibration clears that state, but the
bitstream of those clocks is flagged valid (signoff/pending).

`make c1_settling` at the slow corner (code 25, 40 clocks at +0.375 V): C1's time constant reads
0.56 ns from the settling tail after the correction and 0.73 ns from its lag behind the x ramp,
against the 0.37 ns that the switch's 1.8 kOhm gives. At y1 = +170 mV the correction comes 0.60 ns
before the fall of p2e, about 1.1 time constants, and leaves 30.4 mV on C1; after a timeout
(y1 = +284 mV) only 0.23 ns is left. Five time constants are kept only up to y1 of about +11 mV.
The p source ramps at 36 to 38 mV/ns a side at the top of the range, below the 44.7 of the phase
budget, so the correction comes late. A wider switch alone would need 4.6 times less resistance;
the time has to come from the phase budget (signoff/pending).

`make crossings` (ss with bcs passives and ff with wcs at their extreme temperatures; ss at 1.32 V,
ff at 1.08 V): every row is met at the four crossings.

| row (limit) | ss, -40 C | ss, 85 C | ff, -40 C | ff, 85 C |
|---|---|---|---|---|
| residual_overshoot (3 mV at most) | 1.13 | 1.65 | 1.42 | 1.49 |
| calibration_clocks (128 at most) | 28 | 28 | 28 | 28 |
| overshoot_before_trim (mV) | 55.4 | 67.0 | 50.1 | 60.4 |
| detector_delay (1.5 ns at most) | 1.21 | 1.36 | 1.25 | 1.36 |
| source_ramp_slope (44.7 mV/ns at least) | 56.4 | 58.6 | 48.3 | 50.4 |
| bias_charge_current (36.4 uA at least) | 40.6 | 42.2 | 41.3 | 43.2 |
| bias_startup (1000 ns at most) | 759 | 707 | 737 | 687 |
| quantizer_decision (3 ns at most) | 0.63 | 0.60 | 0.68 | 0.60 |
| bootstrap_resistance (1000 ohm at most) | 486 | 545 | 603 | 643 |
| phase_nonoverlap (0.1 ns at least) | 0.180 | 0.197 | 0.203 | 0.204 |
| ramp_trip_to_off (0.3 ns at most) | 0.108 | 0.118 | 0.118 | 0.118 |
| cmfb_loop_gain (0.2 to 0.8) | 0.517 | 0.507 | 0.412 | 0.433 |
| logic_cosim_done (128 clocks at most) | 34 | 34 | 34 | 34 |
| array_lsb, dnl_lsb (1 LSB at most) | 0.52 | 0.48 | 0.23 | 0.21 |

`make trim_drift`: the search at the slow corner at -40 C ends at code 23 with 2.66 mV. Forced into
the same integrator at 85 C, code 23 corrects 39.6 mV of a 54.8 mV overshoot and leaves 15.3 mV
(14.3 mV mean), five times the residual row's 3 mV. The same code forced at -40 C reads 2.09 mV, and
the search's own code at 85 C is 34 (0.53 mV). A trim therefore holds only near the temperature at
which it was found; the modulator recalibrates at reset and on a speed change, and a tracking mode
is not built.

![calibration at typical](doc/plots/calibration_typ.png)

The plot (schematic, typical, from a `make calibration` run on commit bb62527, before the drawn
core and the calibration loads of this tree, drawn by duiramp/calibration_plot.py) shows the first
integrator's code walking down from 32 and freezing at 26 after four reversals counted from clock
24, and the residual at the end of each transfer.

## Signals

| signal | direction | domain | description |
|---|---|---|---|
| vdd, vss | supply | | 1.08 to 1.32 V |
| inp, inn | input | analog | +-0.4 V differential full scale about vcm |
| vrefp, vrefn | input | analog | 0.4 V differential reference about vcm, from the bench |
| vcm | input | analog | VDD/2, from the bench |
| ibias | input | analog | 10 uA into the die |
| clk | input | digital | 40 or 10 MHz, 50% duty |
| speed | input | digital | 1 selects fast; changed at the same clock edge as the clock frequency |
| rst_n | input | digital | low resets the integrators and the calibration |
| dout | output | digital | bitstream, valid at the rising edge of clk |
| cal_done | output | digital | both integrator codes settled, four clocks after conversion started from reset |
| cal_error | output | digital | a code stayed at 0 or 63 |

## Cells

| cell | file | bench |
|---|---|---|
| bootstrap_switch | cells/bootstrap_switch.spice | benches/bootstrap_track.sp |
| crossing_detector | cells/crossing_detector.spice | benches/detector_delay.sp, benches/detector_noise.sp, benches/detector_offset.sp |
| charge_source_p, charge_source_n | cells/charge_source_p.spice, cells/charge_source_n.spice | benches/source_ramp.sp, benches/source_shared.sp |
| correction_array | cells/correction_array.spice | benches/array_lsb.sp |
| quantizer | cells/quantizer.spice | benches/quantizer_decide.sp |
| common_mode_feedback | cells/common_mode_feedback.spice | benches/cmfb_unit.sp |
| ramp_control | cells/ramp_control.spice | benches/ramp_timing.sp |
| phase_generator | cells/phase_generator.spice | benches/phase_timing.sp |
| bias | cells/bias.spice | benches/bias_op.sp |
| overshoot_calibration | rtl/overshoot_calibration.sv, rtl/code_search.sv | benches/cosim_logic.sp |

The parents are cells/cbsc_integrator.spice, cells/input_stage.spice (C1 and its switches),
cells/coupling_stage.spice (C3 and C5), cells/calibration_logic.spice (the RTL through d_cosim
behind kit buffers) and cells/duiramp.spice; the decks include them. The whole-circuit benches are
benches/calibration.sp, benches/calibration_second.sp (the second integrator's calibration, run
by `make calibration_second`), benches/cmfb_step.sp, benches/tracking.sp (the first integrator
calibrated and then converting a sine), benches/modulator_fast.sp and benches/modulator_slow.sp,
and their figures are computed from the waveforms by the Python
modules in duiramp/.

## Model

duiramp/model.py steps both integrators clock by clock from charge conservation at their x nodes.
Each transfer ramps the outputs from the measured preset levels through the measured level
crossings of the p source and n sink, so the slope follows the output level as the integrator's
own load and the sources' output resistance set it. The detector trips after its measured delay at
the x slope of that transfer, with the .noise estimate of its input noise turned into jitter by the
slope, and the sources stop after the measured turn-off. The array then removes its code times the
measured step, as far as that step is made when y is read: a trip close to the end of the window
leaves part of it unmade. What is left on x enters the next transfer. A ramp that has not tripped
by the end of its window stops there and is counted as a timeout. kT/C of C1, C3 and C5 is drawn
each clock, and the quantizer has its measured offset. The model runs the same search as the logic
before it converts.

duiramp/block_parameters.py measures the parameters with small decks at the corner through the
corner's header and cell netlist (the drawn cells extracted):

| deck | parameters |
|---|---|
| detector_delay | delay at three x slopes: 40, 52 and 64 mV/ns differential in the fast speed, 10, 13 and 16 in the slow |
| detector_noise, detector_input | input-referred noise (.noise estimate to 1 GHz), input capacitance |
| bias_levels | operating levels of the bias lines, which hold the integrator deck's lines through its first reset |
| integrator | the first integrator's own cells at the speed's clock: preset levels, level crossings and slopes from a transfer that runs through the range, ramp start, and the timing of the array's step |
| quantizer | offset, from a slow ramp over 32 clocks |
| phases | ramp window of each transfer phase |

The turn-off and the array's step are the one fitted pair. They come from four transfers of the
integrator deck that trip near mid-range, at either bit and at codes 0 and 32, as the least-squares
pair with which the model's own step ends those transfers where the transistors end them, so they
also hold what C1 and the detector's recovery move after the trip.

The capacitors come from the cells' cap_cmim sizes, scaled to the corner's MIM. model_fast and
model_slow (duiramp/model_bench.py) measure the blocks, run the model at -6 dBFS over 2^14 samples
with the tone on bin 31, and print sndr_db with every parameter and the SNDR with one term taken
out at a time. duiramp/spectrum.py takes the SNDR over fs/128 through a periodic Hann window,
because the shaped noise near fs/2 is not periodic in the record and leaks into the band without
one. It refuses a truncated or non-binary stream and one whose tone is in antiphase with the
input. A stream that holds no tone at all, such as a loop stuck at one level, reads -200 dB.

The tracking bench (duiramp/tracking_run.py, benches/tracking.sp) runs the first integrator, its
drawn cells extracted, through its calibration with the logic co-simulated and then in a
first-order loop closed by the quantizer on y1, with a -6 dBFS sine. For each of 100 conversion
clocks the model steps once from the transistors' y1 and x1 residual with the same input, bit and
code (the code that the logic found), and the rms of its error is model_tracking. The bench prints
the model's own code beside it (model_code), and the largest x difference left at the end of a
transfer (x_end_max_mv), which the row residual_conversion holds to 3 mV.

In the whole modulator the first integrator's transfers are larger than in that first-order loop,
and the residual with them. modulator_fast prints the x difference of each integrator 2% of a
period before its transfer phase ends, over its 128 conversion clocks (x1_end_max_mv, held to 3 mV
by residual_conversion_modulator, and x2_end_max_mv), with the mean and the largest value for each
feedback bit. The modulator_sine bench (duiramp/sine_run.py, benches/modulator_sine.sp) runs the
whole modulator, drawn cells extracted and logic co-simulated, with a -6 dBFS sine over 100
conversion clocks at the slow corner, and reads the first integrator's transfers as the tracking
bench does (x_end_max_mv, row residual_conversion_sine). duiramp/residual_loop.py then fits the x
difference at the end of each transfer as a cubic in the input for each feedback bit, and runs the
model's loop with its first integrator ending every transfer there, charge conservation at x
carrying it into y1 (C1/C2 of it stays in the integrator), with the model's own second integrator,
kT/C and detector noise. Its SNDR at -6 dBFS is sndr_residual_db (row sndr_fast_residual, at least
60 dB), printed beside the same loop with the residual taken out. The fit from the tracking bench
is not used for this, since the first-order loop's smaller transfers leave a residual of another
shape.

`make model_records` draws the spectrum, SNDR against level and the calibration walk from the
typical parameters (doc/plots/), and `make delay_plot` the detector delay at the three corners.
Both need matplotlib, which setup.sh does not install. The planted fault
tests/faults/charge_leg_narrow.patch draws the lower half of the fast-speed leg of the bias's
charge reference 3.25 um wide instead of 4 um, less current that the block rows still accept (at
3 um, since C1's switches became transmission gates, the model's integrator deck stops at the slow
corner and gives no value, which signoff does not count as a catch). At 1.08 V the first integrator's ramps then trip too late to leave time for the array's
step, and sndr_fast fails at the slow corner on the model.

## Calibration logic

The calibration logic (rtl/overshoot_calibration.sv, rtl/code_search.sv) has three benches of its
own besides the co-simulation. Each is a `make` target that signoff/duiramp.toml runs once, with no
process corner. The logic rows above come from the same CI-style run as the rest of the table.

| bench | target | tool | what it checks |
|---|---|---|---|
| benches/logic/calibration_tb.sv | `make logic_bench` | Verilator 5 | every code at its correction, the edge that moves it, and short_int, cal, cal_done and cal_error each clock, against a model of the search |
| benches/logic/reset_tb.sv | `make logic_reset` | Icarus | no output bit unknown from reset on, with unknown signs and timeouts during and after reset |
| benches/logic/flow/ | `make logic_flow` | ORFS, OpenROAD | routed at 25 ns with a 5% derate; worst slack at the slow and fast Liberty corners, one corner loaded at a time; detailed-route DRC and antenna counts |

The testbench closes the loop as the integrators do. Each integrator has its own overshoot (from
-3 to 140 mV) and LSB (1.9 to 2.2 mV), codes are counted in half steps, and its sign latch reports
overshoot - code x LSB just after
its own edge (rising for the first integrator, falling for the second), or 0 with a timeout. The
model walks the same search transfer by transfer, and the bench expects:

- each code to start at 32 in calibration clock 1 (the entry, shorted) and to take the sign of
  transfer t in transfer t + 1, with signs used from transfer 3 and reversals and end-stop clocks
  counted from transfer 24;
- the search to end on its fourth counted reversal on the lower code of its final pair with the half
  step set (the code it holds when the last sign was positive, one below otherwise), or on its
  eighth counted clock against 0 or 63 with cal_error from two clocks later and no half step;
- the exit short two clocks after the later search's last transfer, cal falling after it and
  cal_done four clocks later;
- after a change of speed, the entry seven rising edges after the edge that the change follows (two
  synchroniser clocks, one to register the change and four waiting clocks), with cal_done low and
  no short while it waits.

Its cases are the search at both speeds, timeouts before and inside the counted clocks, a code
pinned at 63 and one at 0, a restart after a finished calibration and one during a search, and a
second speed change while the restart waits. A run builds in about 12 s and simulates in
milliseconds. The planted fault tests/faults/reversal_count_off_by_one.patch (the search ends on
its fifth reversal) gave 243 failures in a scratch copy.

The flow script (duiramp/logic_flow.py) rebuilds build/logic_flow from the RTL on every run, on
two OpenROAD threads, in about 2.5 minutes of wall time and 3 CPU minutes. The flow repairs setup
at the slow corner and hold at the fast one (CORNERS = slow fast). The block holds 58 registers
in 6142 um2 at 46% utilisation. The worst setup path is a code of the first integrator, launched on
the falling edge, against the 5 ns that the SDC reserves before the rising edge. The worst hold
path is the fast corner's, against a hold uncertainty of 0.1 ns.

## Layout

The first integrator's crossing_detector, charge_source_p, charge_source_n and correction_array are
drawn by layout/draw_cells.py (`make layout` writes the GDS to build/layout/). Every bench of
signoff/duiramp.toml simulates these four cells from their capacitance-only extraction, in both
integrators, with each device's fingers merged back into the PCells that the script drew
(layout/merge_fingers.py, `make merged`; doc/design_notes.rst, "Fingers of the extracted core").
Each cell has its own configuration, signoff/CELL.toml, with DRC, LVS, Magic's extraction as it
stands and one block row at the three corners:

| cell | area, um2 | block row | bench |
|---|---|---|---|
| crossing_detector | 15053 | detector_step, 1.5 ns at most | benches/detector_step.sp |
| charge_source_p | 598 | source_current, 36.4 uA at least | benches/source_current.sp |
| charge_source_n | 525 | sink_current, 36.4 uA at least | benches/sink_current.sp |
| correction_array | 7260 | array_lsb (dnl_lsb over every code), 1 LSB at most; array_unit_step, 1.75 to 3 mV | benches/array_lsb.sp |

![detector](doc/layout_crossing_detector.png) ![array](doc/layout_correction_array.png)

![p source](doc/layout_charge_source_p.png) ![n sink](doc/layout_charge_source_n.png)

The detector holds its sign stage left of the input pair, which is drawn ABBA BAAB with dummies,
and a spare track runs between the preamp outputs (2.7 fF between them against 15.6 fF in the first
drawing). Extracted, it reads 1.34 and 1.42 ns at slow, -40 and 85 C, in detector_delay, and
detector_step 1.40, 1.47 and 1.42 ns (typ, slow, fast) in its own configuration, in the CI-style
run on 3aa34e5.

The array is drawn from equal unit cells (each unit two 1.145 um MIMs in series, bit k 2^k units
sharing one mid node, and a half-step unit of four MIMs in series). Two rows of 33 columns are
mirrored about the output bus, b5 outermost, then b4, b3 and b2, with b0, b1 and the half step in
the middle, and a ring of dummy units around them. array_lsb counts every code from 0 to 63 and
prints the worst step as dnl_lsb: 0.378, 0.367 and 0.390 LSB at typ, slow and fast on the
extracted array (`signoff run signoff/correction_array.toml` on 9662cad), set by the step from 31
to 32, where b5 is 0.6% low per unit and b0 and b1 are 4 to 5% off through their joins.

The planted layout fault tests/faults/detector_pair_drain_swapped.patch wires the input pair's
drains to the wrong outputs in the script; LVS of crossing_detector catches it. The fault
tests/faults/array_unit_doubled.patch draws every unit MIM at twice the area; array_unit_step in
correction_array's own configuration catches it (3.18 to 3.96 mV a step). The calibration bench does
not, because the search finds a lower code (1.19 mV at typ, 0.57 mV at slow with the patch).

## Running

The sign-off tool `signoff` must be on the PATH, with ngspice 45, Icarus Verilog 13, Verilator 5,
OpenROAD and yosys, OpenROAD-flow-scripts under $FLOW_HOME, the IHP
SG13G2 kit under $PDK_ROOT and a Python with the klayout module named by $PYTHON_EXE. Only a last line of SIGNOFF PASS means that the design is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending. Five planted faults
are [[fault]] entries, each a patch in tests/faults/:

| fault | slip | row that must catch it |
|---|---|---|
| array_strap_swapped | the positive output's array strapped like the negative one's | residual_overshoot |
| charge_leg_narrow | the bias's fast-speed charge leg drawn 3.25 um wide instead of 4 um | sndr_fast (model) |
| reversal_count_off_by_one | the search ends on its fifth reversal | logic_bench |
| detector_pair_drain_swapped | two input-pair drains wired to the wrong output in the layout script | crossing_detector's LVS |
| array_unit_doubled | every unit MIM of the correction array drawn at twice its area | array_unit_step (correction_array's configuration) |

```
./setup.sh      # make, pytest and numpy; checks the tools and the flow; builds the RTL for co-simulation
make test       # unit tests, the layout, then signoff run on each drawn cell and on signoff/duiramp.toml
```

`make modulator_fast` runs the whole modulator at typical alone (`CORNER=slow` or `fast` for the
others), and `make BENCH` does the same for any bench. Runs that no row judges:

| target | what it runs |
|---|---|
| calibration_slow_speed | the calibration bench at 10 MHz with speed low (design review case 11) |
| calibration_second | the second integrator's calibration |
| speed_change | the whole modulator from the slow speed with +0.2 V in, changed to the fast speed at a clock edge, recalibrated and converting (cases 4 and 12), about 1.1 CPU hours |
| c1_settling | the first integrator in a first-order loop at +0.375 V after its calibration, C1's right plate against x at the fall of p2e (finding D8), slow corner |
| trim_drift | the calibration bench at the slow corner at -40 C, then its code forced into benches/calibration_forced.sp at 85 C |
| crossings | each block's shortest bench and the calibration bench at the four crossings of sweeps/duiramp_crossings.toml (case 3) |
| mismatch_sweep | three fixed-seed samples of modulator_fast and the calibration bench at every corner, about nine CPU hours |

## Simulation time

The whole-circuit transients are the project's bottleneck, and their CPU seconds move by about 2.7
times between machines of the same kind. We therefore count a run's cost in device-iterations:
ngspice's Newton iterations over the run ("Total iterations", from `rusage all` in every deck)
times the MOS devices in its netlist. `python3 -m duiramp.run_cost build/signoff` prints the table
below from the output folder of `make test`; it fails on any run whose log lacks the count.

The fast-speed decks run trapezoidal integration with KLU and a 0.1 ns step ceiling, which the
stops of review finding R8 need, and modulator_slow runs at 0.2 ns (doc/design_notes.rst, "Why a
long step across the detector's flip stops the run"). The whole-modulator decks and cmfb_step run
chgtol = 5e-14, while the calibration benches keep ngspice's 1e-14 for their residual.

The table is the CI-style run of `make test` on commit 4be5ac8 (clean clone, empty HOME, 8 cores;
for about 40 of its minutes one other ngspice run shared the machine), every ngspice run of every
configuration and the array-strap fault's reruns. The charge-leg fault's reruns are left out:
their integrator decks include a file of the temporary copy in which signoff applied the patch,
which no longer exists, so run_cost cannot count their devices. ngspice's CPU seconds a
device-iteration were about 1.5 times those of the run on 5d71675 on this machine that day.

| run | iterations | MOS devices | device-iterations (millions) | CPU s | us per device-iteration |
|---|---|---|---|---|---|
| charge_source_n/spec/sink_current/fast | 2630 | 99 | 0.3 | 1 | 5.00 |
| charge_source_n/spec/sink_current/slow | 2645 | 99 | 0.3 | 2 | 7.50 |
| charge_source_n/spec/sink_current/typ | 2630 | 99 | 0.3 | 2 | 5.79 |
| charge_source_p/spec/source_current/fast | 2636 | 91 | 0.2 | 2 | 7.66 |
| charge_source_p/spec/source_current/slow | 2641 | 91 | 0.2 | 2 | 6.46 |
| charge_source_p/spec/source_current/typ | 2629 | 91 | 0.2 | 2 | 8.18 |
| correction_array/faults/array_unit_doubled/run/spec/array_lsb/fast | 27174 | 154 | 4.2 | 24 | 5.70 |
| correction_array/faults/array_unit_doubled/run/spec/array_lsb/slow | 26280 | 154 | 4.0 | 27 | 6.77 |
| correction_array/faults/array_unit_doubled/run/spec/array_lsb/typ | 26486 | 154 | 4.1 | 23 | 5.70 |
| correction_array/spec/array_lsb/fast | 27115 | 154 | 4.2 | 24 | 5.73 |
| correction_array/spec/array_lsb/slow | 26257 | 154 | 4.0 | 25 | 6.26 |
| correction_array/spec/array_lsb/typ | 26489 | 154 | 4.1 | 28 | 6.75 |
| crossing_detector/spec/detector_step/fast | 5979 | 195 | 1.2 | 7 | 6.35 |
| crossing_detector/spec/detector_step/slow | 6334 | 195 | 1.2 | 6 | 4.77 |
| crossing_detector/spec/detector_step/typ | 6379 | 195 | 1.2 | 5 | 4.41 |
| duiramp/faults/array_strap_swapped/run/spec/calibration/fast | 146844 | 596 | 87.5 | 695 | 7.94 |
| duiramp/faults/array_strap_swapped/run/spec/calibration/slow | 149414 | 596 | 89.1 | 704 | 7.90 |
| duiramp/faults/array_strap_swapped/run/spec/calibration/typ | 148021 | 596 | 88.2 | 729 | 8.26 |
| duiramp/spec/bias_op/fast | 7174 | 96 | 0.7 | 7 | 10.16 |
| duiramp/spec/bias_op/slow | 7724 | 96 | 0.7 | 7 | 9.65 |
| duiramp/spec/bias_op/typ | 7431 | 96 | 0.7 | 4 | 5.70 |
| duiramp/spec/bootstrap_track/fast | 21093 | 44 | 0.9 | 4 | 4.66 |
| duiramp/spec/bootstrap_track/slow | 21276 | 44 | 0.9 | 8 | 8.03 |
| duiramp/spec/bootstrap_track/typ | 21137 | 44 | 0.9 | 7 | 7.81 |
| duiramp/spec/calibration/fast | 153563 | 596 | 91.5 | 624 | 6.82 |
| duiramp/spec/calibration/fast_sample_1 | 155578 | 596 | 92.7 | 676 | 7.29 |
| duiramp/spec/calibration/fast_sample_2 | 154347 | 596 | 92.0 | 670 | 7.28 |
| duiramp/spec/calibration/slow | 155888 | 596 | 92.9 | 679 | 7.31 |
| duiramp/spec/calibration/slow_sample_1 | 156555 | 596 | 93.3 | 724 | 7.76 |
| duiramp/spec/calibration/slow_sample_2 | 156225 | 596 | 93.1 | 668 | 7.18 |
| duiramp/spec/calibration/typ | 156424 | 596 | 93.2 | 659 | 7.07 |
| duiramp/spec/cmfb_step/fast | 82868 | 576 | 47.7 | 352 | 7.37 |
| duiramp/spec/cmfb_step/slow | 80595 | 576 | 46.4 | 329 | 7.09 |
| duiramp/spec/cmfb_step/typ | 82246 | 576 | 47.4 | 335 | 7.08 |
| duiramp/spec/cmfb_unit/fast | 83053 | 27 | 2.2 | 14 | 6.30 |
| duiramp/spec/cmfb_unit/slow | 83788 | 27 | 2.3 | 17 | 7.67 |
| duiramp/spec/cmfb_unit/typ | 82295 | 27 | 2.2 | 16 | 7.40 |
| duiramp/spec/cosim_logic/fast | 32000 | 48 | 1.5 | 13 | 8.40 |
| duiramp/spec/cosim_logic/slow | 31891 | 48 | 1.5 | 12 | 7.55 |
| duiramp/spec/cosim_logic/typ | 31456 | 48 | 1.5 | 11 | 7.08 |
| duiramp/spec/detector_delay/slow_temp_-40 | 5812 | 121 | 0.7 | 4 | 5.26 |
| duiramp/spec/detector_delay/slow_temp_85 | 5715 | 121 | 0.7 | 3 | 4.95 |
| duiramp/spec/detector_noise/fast | 1981 | 113 | 0.2 | 1 | 4.92 |
| duiramp/spec/detector_noise/slow | 2856 | 113 | 0.3 | 2 | 4.94 |
| duiramp/spec/detector_noise/typ | 1337 | 113 | 0.2 | 1 | 8.92 |
| duiramp/spec/detector_offset/fast_sample_1 | 22816 | 113 | 2.6 | 17 | 6.56 |
| duiramp/spec/detector_offset/fast_sample_10 | 22918 | 113 | 2.6 | 15 | 5.60 |
| duiramp/spec/detector_offset/fast_sample_11 | 22922 | 113 | 2.6 | 22 | 8.38 |
| duiramp/spec/detector_offset/fast_sample_12 | 22804 | 113 | 2.6 | 16 | 6.25 |
| duiramp/spec/detector_offset/fast_sample_13 | 22864 | 113 | 2.6 | 15 | 5.63 |
| duiramp/spec/detector_offset/fast_sample_14 | 22870 | 113 | 2.6 | 21 | 8.21 |
| duiramp/spec/detector_offset/fast_sample_15 | 22799 | 113 | 2.6 | 23 | 8.93 |
| duiramp/spec/detector_offset/fast_sample_16 | 22923 | 113 | 2.6 | 22 | 8.49 |
| duiramp/spec/detector_offset/fast_sample_2 | 22768 | 113 | 2.6 | 22 | 8.64 |
| duiramp/spec/detector_offset/fast_sample_3 | 22867 | 113 | 2.6 | 16 | 6.31 |
| duiramp/spec/detector_offset/fast_sample_4 | 22886 | 113 | 2.6 | 18 | 6.80 |
| duiramp/spec/detector_offset/fast_sample_5 | 22872 | 113 | 2.6 | 14 | 5.32 |
| duiramp/spec/detector_offset/fast_sample_6 | 22842 | 113 | 2.6 | 16 | 6.07 |
| duiramp/spec/detector_offset/fast_sample_7 | 22820 | 113 | 2.6 | 19 | 7.52 |
| duiramp/spec/detector_offset/fast_sample_8 | 22872 | 113 | 2.6 | 15 | 5.76 |
| duiramp/spec/detector_offset/fast_sample_9 | 22800 | 113 | 2.6 | 23 | 8.94 |
| duiramp/spec/detector_offset/slow_sample_1 | 21681 | 113 | 2.4 | 15 | 6.28 |
| duiramp/spec/detector_offset/slow_sample_10 | 21501 | 113 | 2.4 | 14 | 5.78 |
| duiramp/spec/detector_offset/slow_sample_11 | 21904 | 113 | 2.5 | 12 | 5.04 |
| duiramp/spec/detector_offset/slow_sample_12 | 21815 | 113 | 2.5 | 18 | 7.16 |
| duiramp/spec/detector_offset/slow_sample_13 | 21784 | 113 | 2.5 | 22 | 8.93 |
| duiramp/spec/detector_offset/slow_sample_14 | 21603 | 113 | 2.4 | 17 | 7.02 |
| duiramp/spec/detector_offset/slow_sample_15 | 21708 | 113 | 2.5 | 19 | 7.85 |
| duiramp/spec/detector_offset/slow_sample_16 | 21521 | 113 | 2.4 | 14 | 5.59 |
| duiramp/spec/detector_offset/slow_sample_2 | 21594 | 113 | 2.4 | 13 | 5.36 |
| duiramp/spec/detector_offset/slow_sample_3 | 21677 | 113 | 2.4 | 19 | 7.86 |
| duiramp/spec/detector_offset/slow_sample_4 | 21661 | 113 | 2.4 | 14 | 5.71 |
| duiramp/spec/detector_offset/slow_sample_5 | 21844 | 113 | 2.5 | 17 | 6.94 |
| duiramp/spec/detector_offset/slow_sample_6 | 21926 | 113 | 2.5 | 13 | 5.22 |
| duiramp/spec/detector_offset/slow_sample_7 | 22065 | 113 | 2.5 | 14 | 5.46 |
| duiramp/spec/detector_offset/slow_sample_8 | 21905 | 113 | 2.5 | 13 | 5.27 |
| duiramp/spec/detector_offset/slow_sample_9 | 21979 | 113 | 2.5 | 17 | 6.90 |
| duiramp/spec/detector_offset/typ_sample_1 | 22421 | 113 | 2.5 | 13 | 5.14 |
| duiramp/spec/detector_offset/typ_sample_10 | 22241 | 113 | 2.5 | 15 | 5.96 |
| duiramp/spec/detector_offset/typ_sample_11 | 22212 | 113 | 2.5 | 14 | 5.65 |
| duiramp/spec/detector_offset/typ_sample_12 | 22264 | 113 | 2.5 | 14 | 5.69 |
| duiramp/spec/detector_offset/typ_sample_13 | 22477 | 113 | 2.5 | 15 | 5.85 |
| duiramp/spec/detector_offset/typ_sample_14 | 22374 | 113 | 2.5 | 16 | 6.18 |
| duiramp/spec/detector_offset/typ_sample_15 | 22244 | 113 | 2.5 | 16 | 6.33 |
| duiramp/spec/detector_offset/typ_sample_16 | 22277 | 113 | 2.5 | 13 | 5.23 |
| duiramp/spec/detector_offset/typ_sample_2 | 22377 | 113 | 2.5 | 12 | 4.92 |
| duiramp/spec/detector_offset/typ_sample_3 | 22222 | 113 | 2.5 | 12 | 4.87 |
| duiramp/spec/detector_offset/typ_sample_4 | 22116 | 113 | 2.5 | 12 | 4.78 |
| duiramp/spec/detector_offset/typ_sample_5 | 22231 | 113 | 2.5 | 13 | 5.14 |
| duiramp/spec/detector_offset/typ_sample_6 | 22243 | 113 | 2.5 | 13 | 5.13 |
| duiramp/spec/detector_offset/typ_sample_7 | 22270 | 113 | 2.5 | 14 | 5.74 |
| duiramp/spec/detector_offset/typ_sample_8 | 22573 | 113 | 2.6 | 13 | 5.24 |
| duiramp/spec/detector_offset/typ_sample_9 | 22263 | 113 | 2.5 | 19 | 7.57 |
| duiramp/spec/model_fast/fast/blocks/bias_levels | 145 | 24 | 0.0 | 0 | 4.83 |
| duiramp/spec/model_fast/fast/blocks/detector_delay | 7893 | 121 | 1.0 | 5 | 4.84 |
| duiramp/spec/model_fast/fast/blocks/detector_input | 566 | 113 | 0.1 | 0 | 4.27 |
| duiramp/spec/model_fast/fast/blocks/detector_noise | 1981 | 113 | 0.2 | 1 | 5.01 |
| duiramp/spec/model_fast/fast/blocks/integrator | 17918 | 516 | 9.2 | 58 | 6.29 |
| duiramp/spec/model_fast/fast/blocks/phases | 43578 | 76 | 3.3 | 15 | 4.61 |
| duiramp/spec/model_fast/fast/blocks/quantizer | 98545 | 31 | 3.1 | 15 | 4.99 |
| duiramp/spec/model_fast/slow/blocks/bias_levels | 367 | 24 | 0.0 | 0 | 4.58 |
| duiramp/spec/model_fast/slow/blocks/detector_delay | 7831 | 121 | 0.9 | 5 | 4.89 |
| duiramp/spec/model_fast/slow/blocks/detector_input | 814 | 113 | 0.1 | 0 | 4.39 |
| duiramp/spec/model_fast/slow/blocks/detector_noise | 2856 | 113 | 0.3 | 2 | 4.82 |
| duiramp/spec/model_fast/slow/blocks/integrator | 18802 | 516 | 9.7 | 66 | 6.76 |
| duiramp/spec/model_fast/slow/blocks/phases | 46063 | 76 | 3.5 | 16 | 4.54 |
| duiramp/spec/model_fast/slow/blocks/quantizer | 96521 | 31 | 3.0 | 15 | 4.93 |
| duiramp/spec/model_fast/typ/blocks/bias_levels | 147 | 24 | 0.0 | 0 | 4.83 |
| duiramp/spec/model_fast/typ/blocks/detector_delay | 7690 | 121 | 0.9 | 4 | 4.78 |
| duiramp/spec/model_fast/typ/blocks/detector_input | 396 | 113 | 0.0 | 0 | 4.23 |
| duiramp/spec/model_fast/typ/blocks/detector_noise | 1337 | 113 | 0.2 | 1 | 5.02 |
| duiramp/spec/model_fast/typ/blocks/integrator | 18187 | 516 | 9.4 | 69 | 7.34 |
| duiramp/spec/model_fast/typ/blocks/phases | 43050 | 76 | 3.3 | 17 | 5.31 |
| duiramp/spec/model_fast/typ/blocks/quantizer | 96993 | 31 | 3.0 | 14 | 4.80 |
| duiramp/spec/model_slow/fast/blocks/bias_levels | 146 | 24 | 0.0 | 0 | 4.88 |
| duiramp/spec/model_slow/fast/blocks/detector_delay | 11914 | 121 | 1.4 | 7 | 4.86 |
| duiramp/spec/model_slow/fast/blocks/detector_input | 566 | 113 | 0.1 | 0 | 4.24 |
| duiramp/spec/model_slow/fast/blocks/detector_noise | 1981 | 113 | 0.2 | 1 | 4.89 |
| duiramp/spec/model_slow/fast/blocks/integrator | 25429 | 516 | 13.1 | 87 | 6.61 |
| duiramp/spec/model_slow/fast/blocks/phases | 163576 | 76 | 12.4 | 67 | 5.40 |
| duiramp/spec/model_slow/fast/blocks/quantizer | 98545 | 31 | 3.1 | 19 | 6.17 |
| duiramp/spec/model_slow/slow/blocks/bias_levels | 255 | 24 | 0.0 | 0 | 9.49 |
| duiramp/spec/model_slow/slow/blocks/detector_delay | 11681 | 121 | 1.4 | 8 | 5.36 |
| duiramp/spec/model_slow/slow/blocks/detector_input | 814 | 113 | 0.1 | 1 | 7.78 |
| duiramp/spec/model_slow/slow/blocks/detector_noise | 2856 | 113 | 0.3 | 2 | 5.44 |
| duiramp/spec/model_slow/slow/blocks/integrator | 27226 | 516 | 14.0 | 100 | 7.10 |
| duiramp/spec/model_slow/slow/blocks/phases | 166070 | 76 | 12.6 | 71 | 5.60 |
| duiramp/spec/model_slow/slow/blocks/quantizer | 96521 | 31 | 3.0 | 16 | 5.24 |
| duiramp/spec/model_slow/typ/blocks/bias_levels | 146 | 24 | 0.0 | 0 | 4.93 |
| duiramp/spec/model_slow/typ/blocks/detector_delay | 11597 | 121 | 1.4 | 10 | 7.05 |
| duiramp/spec/model_slow/typ/blocks/detector_input | 396 | 113 | 0.0 | 0 | 4.30 |
| duiramp/spec/model_slow/typ/blocks/detector_noise | 1337 | 113 | 0.2 | 1 | 6.96 |
| duiramp/spec/model_slow/typ/blocks/integrator | 26192 | 516 | 13.5 | 97 | 7.17 |
| duiramp/spec/model_slow/typ/blocks/phases | 163043 | 76 | 12.4 | 66 | 5.35 |
| duiramp/spec/model_slow/typ/blocks/quantizer | 96993 | 31 | 3.0 | 14 | 4.64 |
| duiramp/spec/modulator_fast/fast | 354581 | 839 | 297.5 | 2323 | 7.81 |
| duiramp/spec/modulator_fast/fast_sample_1 | 354494 | 839 | 297.4 | 2429 | 8.17 |
| duiramp/spec/modulator_fast/fast_sample_2 | 350307 | 839 | 293.9 | 2371 | 8.07 |
| duiramp/spec/modulator_fast/slow | 328900 | 839 | 275.9 | 2237 | 8.11 |
| duiramp/spec/modulator_fast/slow_sample_1 | 331095 | 839 | 277.8 | 2142 | 7.71 |
| duiramp/spec/modulator_fast/slow_sample_2 | 334641 | 839 | 280.8 | 2275 | 8.10 |
| duiramp/spec/modulator_fast/typ | 348812 | 839 | 292.7 | 2346 | 8.02 |
| duiramp/spec/modulator_sine/slow/blocks/bias_levels | 367 | 24 | 0.0 | 0 | 4.54 |
| duiramp/spec/modulator_sine/slow/blocks/detector_delay | 7831 | 121 | 0.9 | 5 | 5.42 |
| duiramp/spec/modulator_sine/slow/blocks/detector_input | 814 | 113 | 0.1 | 0 | 4.96 |
| duiramp/spec/modulator_sine/slow/blocks/detector_noise | 2856 | 113 | 0.3 | 2 | 6.96 |
| duiramp/spec/modulator_sine/slow/blocks/integrator | 18802 | 516 | 9.7 | 74 | 7.64 |
| duiramp/spec/modulator_sine/slow/blocks/phases | 46063 | 76 | 3.5 | 18 | 5.23 |
| duiramp/spec/modulator_sine/slow/blocks/quantizer | 96521 | 31 | 3.0 | 15 | 4.87 |
| duiramp/spec/modulator_sine/slow/modulator_sine | 429159 | 839 | 360.1 | 3348 | 9.30 |
| duiramp/spec/modulator_slow/typ | 205571 | 839 | 172.5 | 1379 | 7.99 |
| duiramp/spec/phase_timing/fast | 44644 | 76 | 3.4 | 29 | 8.49 |
| duiramp/spec/phase_timing/slow | 36290 | 76 | 2.8 | 23 | 8.33 |
| duiramp/spec/phase_timing/typ | 41757 | 76 | 3.2 | 23 | 7.13 |
| duiramp/spec/quantizer_decide/fast | 285243 | 31 | 8.8 | 62 | 6.97 |
| duiramp/spec/quantizer_decide/slow | 279152 | 31 | 8.7 | 59 | 6.84 |
| duiramp/spec/quantizer_decide/typ | 280973 | 31 | 8.7 | 58 | 6.61 |
| duiramp/spec/ramp_timing/fast | 30116 | 64 | 1.9 | 15 | 7.91 |
| duiramp/spec/ramp_timing/slow | 30738 | 64 | 2.0 | 9 | 4.74 |
| duiramp/spec/ramp_timing/typ | 30345 | 64 | 1.9 | 16 | 8.49 |
| duiramp/spec/source_ramp/fast | 6489 | 50 | 0.3 | 3 | 8.70 |
| duiramp/spec/source_ramp/slow | 6441 | 50 | 0.3 | 2 | 5.87 |
| duiramp/spec/source_ramp/typ | 6409 | 50 | 0.3 | 3 | 8.86 |
| duiramp/spec/source_shared/fast | 102181 | 76 | 7.8 | 54 | 6.90 |
| duiramp/spec/source_shared/slow | 97951 | 76 | 7.4 | 46 | 6.14 |
| duiramp/spec/source_shared/typ | 100787 | 76 | 7.7 | 48 | 6.28 |
| duiramp/spec/tracking/fast/blocks/bias_levels | 145 | 24 | 0.0 | 0 | 4.76 |
| duiramp/spec/tracking/fast/blocks/detector_delay | 7893 | 121 | 1.0 | 7 | 7.44 |
| duiramp/spec/tracking/fast/blocks/detector_input | 566 | 113 | 0.1 | 0 | 4.23 |
| duiramp/spec/tracking/fast/blocks/detector_noise | 1981 | 113 | 0.2 | 1 | 5.14 |
| duiramp/spec/tracking/fast/blocks/integrator | 17918 | 516 | 9.2 | 67 | 7.29 |
| duiramp/spec/tracking/fast/blocks/phases | 43578 | 76 | 3.3 | 20 | 6.07 |
| duiramp/spec/tracking/fast/blocks/quantizer | 98545 | 31 | 3.1 | 17 | 5.69 |
| duiramp/spec/tracking/fast/tracking | 352470 | 591 | 208.3 | 1649 | 7.92 |
| duiramp/spec/tracking/slow/blocks/bias_levels | 367 | 24 | 0.0 | 0 | 5.97 |
| duiramp/spec/tracking/slow/blocks/detector_delay | 7831 | 121 | 0.9 | 6 | 6.05 |
| duiramp/spec/tracking/slow/blocks/detector_input | 814 | 113 | 0.1 | 0 | 4.59 |
| duiramp/spec/tracking/slow/blocks/detector_noise | 2856 | 113 | 0.3 | 2 | 4.91 |
| duiramp/spec/tracking/slow/blocks/integrator | 18802 | 516 | 9.7 | 80 | 8.29 |
| duiramp/spec/tracking/slow/blocks/phases | 46063 | 76 | 3.5 | 21 | 5.95 |
| duiramp/spec/tracking/slow/blocks/quantizer | 96521 | 31 | 3.0 | 18 | 6.13 |
| duiramp/spec/tracking/slow/tracking | 366766 | 591 | 216.8 | 1749 | 8.07 |
| duiramp/spec/tracking/typ/blocks/bias_levels | 147 | 24 | 0.0 | 0 | 4.82 |
| duiramp/spec/tracking/typ/blocks/detector_delay | 7690 | 121 | 0.9 | 5 | 5.16 |
| duiramp/spec/tracking/typ/blocks/detector_input | 396 | 113 | 0.0 | 0 | 4.28 |
| duiramp/spec/tracking/typ/blocks/detector_noise | 1337 | 113 | 0.2 | 1 | 5.32 |
| duiramp/spec/tracking/typ/blocks/integrator | 18187 | 516 | 9.4 | 61 | 6.55 |
| duiramp/spec/tracking/typ/blocks/phases | 43050 | 76 | 3.3 | 21 | 6.53 |
| duiramp/spec/tracking/typ/blocks/quantizer | 96993 | 31 | 3.0 | 15 | 5.08 |
| duiramp/spec/tracking/typ/tracking | 359170 | 591 | 212.3 | 1680 | 7.91 |
| all 190 runs | | | 4687.6 | 36630 | 7.81 |

The sum is 4.69 billion device-iterations, of which modulator_sine at 1e-14 takes 0.36 (0.23 at
the deck's present chgtol, signoff sim). The run took 136 minutes of wall time from `.ci/run` to its
last line, against 68 on 5d71675: modulator_sine, whose rows then came last, started 54 minutes in
and ran for an hour, and the faults took 23 minutes after it. Its rows now come first among the
project's; the wall time with that order is not measured. The budget table below is still that of
the run on 5d71675.

Against each line of the project's simulation budget, in the same run:

| item | budget | this run |
|---|---|---|
| whole sign-off before the model, device-iterations | at most 2.0 billion | 3.47 billion, missed |
| the model's rows and their fault, device-iterations | at most 0.4 billion more | 0.83 billion without the charge-leg fault's reruns, missed |
| any single run, device-iterations | at most 0.35 billion | 0.30 billion (modulator_fast, fast sample 2) |
| whole sign-off on 8 cores, wall time | at most 60 minutes | 68 minutes, missed |
| any single run, CPU | at most 40 minutes | 25.5 minutes (modulator_fast, fast sample 2) |
| modulator_fast at typical, Newton iterations a clock | at most 2100 | 1902 (349944 over 184 clocks) |
| modulator_fast at typical, CPU a clock | at most 15 s | 8.0 s |
| calibration bench at slow, Newton iterations a clock | at most 1600 | 2169 (156182 over 72 clocks), missed |
| calibration bench at typical, CPU a clock | at most 8 s | 5.9 s |

What has been done for the budget, each with its effect:

- Bench lengths. The whole-circuit decks ramp the supply over 0.2 us, release reset at 0.3 us and
  end after their records. A modulator_fast run at typical went from 398249 iterations on 821
  devices (327 million, `signoff sim` on 78233de) to 364704 on 787 (287 million). cmfb_step kicks
  at clock 30 and ends at 1.4 us (56 clocks instead of 92). The calibration bench keeps 1.8 us,
  which the planted fault needs (doc/design_notes.rst, "A planted fault that gave no figure").
- Devices that do no work each iteration. The calibration logic drives each output through one
  kit inverter from an inverting bridge (32 devices fewer), and the steered sources lost one device
  a cell: 821 to 787 MOS devices a modulator.
- The step ceiling. A 1 ns ceiling saves 11 to 15% of the iterations a clock, but the calibration
  bench then stops at the fast corner (R8), so the decks keep 0.1 ns and 0.2 ns.

Reaching 2.0 billion needs the modulator_fast runs to cost about 40% less, which only fewer
iterations a clock (the cause of R8 in the detector's flip) or a shorter record can give.
