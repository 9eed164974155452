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

Figures from the schematic (cells with estimated wire loads, no layout), all from the CI-style run
of `make test` (`signoff run signoff/duiramp.toml`, clean clone, empty HOME) on commit bb62527,
whose circuits and decks are those of this tree. A row with no figure has not been measured; every
such row and every row not met stands in signoff/pending with its reason.

| row | limit | figure | source | run |
|---|---|---|---|---|
| sndr_fast | >= 60 dB | none: the model is not built | model | |
| sndr_slow | >= 60 dB | none: the model is not built | model | |
| sndr_fast_stretch | >= 66 dB (stretch) | none | model | |
| residual_overshoot | <= 3 mV | 0.15 (typ), 1.25 (slow), 0.69 (fast) | schematic | calibration |
| overshoot_before_trim | reported | 52.5 (typ), 48.7 (slow), 65.5 (fast) mV | schematic | calibration |
| calibration_clocks | <= 128 | 28 at each corner | schematic | calibration |
| detector_delay | <= 1.5 ns | 0.96 (slow, -40 C), 1.04 (slow, 85 C) | schematic | detector_delay |
| detector_delay_stretch | <= 1.0 ns (stretch) | 1.04 at slow, 85 C: missed | schematic | detector_delay |
| detector_noise | <= 200 uV | 139 (typ), 108 (slow), 168 (fast) | schematic, .noise estimate | detector_noise |
| power_fast | <= 1.2 mW | 0.588 | schematic | modulator_fast |
| power_slow | <= 0.6 mW | 0.414 | schematic | modulator_slow |
| function_typ | <= 10 mV | 0.39 | schematic | modulator_fast |
| function | <= 10 mV | 0.39 (typ), 16.0 (slow): missed, 0.77 (fast) | schematic | modulator_fast |
| function_mismatch | <= 10 mV | slow 4.08 and 18.7: missed; fast 0.58, and sample 2 stopped on 'timestep too small' | schematic | modulator_fast |
| cmfb_settling | <= 64 clocks | 6 (typ), 15 (slow), 5 (fast), after a kick of 112 to 125 mV | schematic | cmfb_step |
| startup | <= 8 us | 2.06 (typ), none at slow: the common mode has not settled by the end of the record, 1.89 (fast) | schematic | modulator_fast |
| model_tracking | <= 3 mV rms | none: model and layout not built | extracted | |
| logic_bench, logic_reset | 0 | none: not built | logic | |
| logic_setup_slack, logic_hold_slack, logic_violations | >= 0 ns, 0 | none: not built | flow | |

The function figure at the slow corner is missed because the second integrator's x nodes have no
common-mode path during calibration: they sit far below vcmx, the detector starves, and the loop
runs overloaded for many clocks after cal_done; at the end of the record the first integrator's
output common mode still moves by more than the 10 mV band, so no start-up time is printed there. The fix (a
common-mode reset of the x nodes at calibration entry and exit) is not built yet. The runs draw
0.478 mW at the slow corner and 0.745 mW at the fast corner, and cal_done rises at 1.99 us (typ),
1.94 us (slow) and 1.86 us (fast). The power figures leave out the calibration logic, which runs
in Icarus through d_cosim; the kit buffers behind it are counted. modulator_slow at typical reads
a DC error of 0.58 mV and is ready at 4.35 us. The fast corner's second mismatch sample stopped on 'timestep too small' at 3.17
us, in conversion (review finding R8 in doc/design_review.rst).

The cmfb_step figures come from a kick of 0.48 V through 50 fF, which moved vbpc by 112 to 125 mV,
short of the 150 mV that the row names; a larger kick has not been run yet (listed in
signoff/pending). At the slow corner the kick fell while the common mode was still settling from
reset (0.75 V ten clocks after release), and the common mode settles 36 mV above vcm there
(0.575 V); at typical and fast it settles within 5 mV of vcm.

The calibration bench counts 7 timeouts at the slow corner, all within the first ten transfers
after reset release, and none at typical or fast. Its trip-to-source-off time is 0.07 to 0.09 ns
(ramp_control's on output; the sources' own turn-off adds 0.07 to 0.14 ns in source_ramp).

![calibration at typical](doc/plots/calibration_typ.png)

The plot (schematic, typical, from a `make calibration` run on the same circuits as the table,
drawn by duiramp/calibration_plot.py)
shows the first integrator's code walking down from 32 and freezing at 26 after four reversals
counted from clock 24, and the residual at the end of each transfer.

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
| crossing_detector | cells/crossing_detector.spice | benches/detector_delay.sp, benches/detector_noise.sp |
| charge_source_p, charge_source_n | cells/charge_source_p.spice, cells/charge_source_n.spice | benches/source_ramp.sp |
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
by `make calibration_second`), benches/cmfb_step.sp, benches/modulator_fast.sp and
benches/modulator_slow.sp, and their figures are computed from the waveforms by the Python
modules in duiramp/.

## Layout

The first integrator's crossing_detector, charge_source_p, charge_source_n and correction_array are
drawn by layout/draw_cells.py (`make layout` writes the GDS to build/layout/). Every bench of
signoff/duiramp.toml simulates these four cells from their capacitance-only extraction, in both
integrators. Each cell has its own configuration, signoff/CELL.toml, with DRC, LVS, extraction
and one block row at the three corners:

| cell | area, um2 | block row | bench |
|---|---|---|---|
| crossing_detector | 4251 | detector_step, 1.5 ns at most | benches/detector_step.sp |
| charge_source_p | 725 | source_current, 36.4 uA at least | benches/source_current.sp |
| charge_source_n | 525 | sink_current, 36.4 uA at least | benches/sink_current.sp |
| correction_array | 1794 | dnl_lsb, 1 LSB at most | benches/array_lsb.sp |

![detector](doc/layout_crossing_detector.png) ![array](doc/layout_correction_array.png)

![p source](doc/layout_charge_source_p.png) ![n sink](doc/layout_charge_source_n.png)

The planted layout fault tests/faults/detector_pair_drain_swapped.patch wires the input pair's
drains to the wrong outputs in the script; LVS of crossing_detector catches it.

## Running

The sign-off tool `signoff` must be on the PATH, with ngspice 45, Icarus Verilog 13, the IHP
SG13G2 kit under $PDK_ROOT and a Python with the klayout module named by $PYTHON_EXE. Only a last line of SIGNOFF PASS means that the design is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending. The planted fault
(tests/faults/array_strap_swapped.patch) is caught at every corner of residual_overshoot (52.3,
19.2 and 62.2 mV at typ, slow and fast).

```
./setup.sh      # make, pytest and numpy; builds the RTL for co-simulation
make test       # unit tests, the layout, then signoff run on each drawn cell and on signoff/duiramp.toml
```

`make modulator_fast` runs the whole modulator at typical alone (`CORNER=slow` or `fast` for the
others), and `make BENCH` does the same for any bench.

## Simulation time

The whole-circuit transients are the project's bottleneck. Each whole-circuit bench prints
cpu_s_per_clock from ngspice's rusage. The decks run trapezoidal integration with KLU and a 0.25
ns step ceiling (0.5 ns in modulator_slow); the whole-modulator decks and cmfb_step also run
chgtol = 5e-14, while the calibration bench keeps ngspice's 1e-14 for its residual
(doc/design_notes.rst gives each setting's effect). The CPU figures move with the machine's load;
the iteration counts do not. All figures below are from the CI-style run on bb62527, with up to
eight runs sharing the 8 cores.

| bench | clocks | Newton iterations a clock | CPU s a clock | budget |
|---|---|---|---|---|
| modulator_fast, typ | 216 | 1631 | 15.6 | 2100 iterations, 15 s |
| modulator_fast, slow | 216 | 1571 | 15.0 | |
| modulator_fast, fast | 216 | 1690 | 15.7 | |
| modulator_fast, the three mismatch samples that ran to their end | 216 | 1502 to 1673 | 14.6 to 15.8 | |
| modulator_slow, typ | 178 | 2235 | 21.0 | |
| calibration, typ | 72 | 2037 | 12.0 | 1600 iterations, 8 s |
| calibration, slow | 72 | 2030 | 11.8 | |
| calibration, fast | 72 | 1999 | 11.7 | |
| cmfb_step, typ | 104 | 1344 | 9.1 | |
| cmfb_step, slow | 104 | 1340 | 7.9 | |
| cmfb_step, fast | 104 | 1369 | 8.0 | |

A modulator_fast run takes 54 to 57 CPU minutes and modulator_slow 62, against 40 for one run; the
previous setting (chgtol 1e-14) took 2566 iterations and 23.4 s a clock at typical, and gear
before it 3458 iterations. CI runs eight whole-modulator transients (three corners and four
mismatch samples of modulator_fast, modulator_slow at typical), each given 90 minutes. The CI-style
run (clean clone, empty HOME, `.ci/run`, about 560 CPU minutes) took 85 minutes on 8 cores:
71 for the specification rows, most of it the whole-modulator runs, and 14 for the planted
fault, against a budget of 60. On a 2-core machine the same run would take about four times as
long, beyond CI's 120 minutes. The missed budget stands in signoff/pending.
