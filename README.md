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

Figures from the schematic (cells with estimated wire loads, no layout). The block and calibration
figures come from the CI-style run of `make test` (`signoff run signoff/duiramp.toml`) on the
commit that added them. The whole-modulator figures come from full runs of `make modulator_fast`
(`CORNER=typ`, `slow`, `fast`) outside CI on the same circuits, because CI stops those runs at 10
minutes (see Simulation time). A row with no figure has not been measured; every such row and every
row not met in CI stands in signoff/pending with its reason.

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
| power_fast | <= 1.2 mW | 0.588 outside CI; none in CI | schematic | modulator_fast, full run |
| power_slow | <= 0.6 mW | none: the run is stopped in CI | schematic | modulator_slow |
| function_typ | <= 10 mV | 2.11 outside CI; none in CI | schematic | modulator_fast, full run |
| function | <= 10 mV | 2.11 (typ), 14.27 (slow): missed, 0.19 (fast), outside CI | schematic | modulator_fast, full runs |
| function_mismatch | <= 10 mV | none | schematic | modulator_fast |
| cmfb_settling | <= 64 clocks | 5 (typ), 14 (slow), 6 (fast), after a kick of 112 to 125 mV | schematic | cmfb_step |
| startup | <= 8 us | 1.99 (typ), 2.84 (slow), 1.91 (fast) outside CI | schematic | modulator_fast, full runs |
| model_tracking | <= 3 mV rms | none: model and layout not built | extracted | |
| logic_bench, logic_reset | 0 | none: not built | logic | |
| logic_setup_slack, logic_hold_slack, logic_violations | >= 0 ns, 0 | none: not built | flow | |

The function figure at the slow corner is missed because the second integrator's x nodes have no
common-mode path during calibration: they sit far below vcmx, the detector starves, and the loop
runs overloaded for many clocks after cal_done. The fix (a common-mode reset of the x nodes at
calibration entry and exit) is not built yet. The full runs draw 0.476 mW at the slow corner and
0.737 mW at the fast corner, and cal_done rises at 1.91 us (typ) and 1.86 us (slow and fast).

The cmfb_step figures come from a kick of 0.48 V through 50 fF, which moved vbpc by 112 to 125 mV,
short of the 150 mV that the row names; a larger kick has not been run yet (listed in
signoff/pending). At the slow corner the kick fell while the common mode was still settling from
reset (0.75 V ten clocks after release), and the common mode settles 33 mV above vcm there
(0.573 V); at typical and fast it settles within 5 mV of vcm.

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
| cal_done | output | digital | both integrator codes settled |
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
benches/calibration.sp, benches/cmfb_step.sp, benches/modulator_fast.sp and
benches/modulator_slow.sp, and their figures are computed from the waveforms by the Python
modules in duiramp/. No layout exists yet.

## Running

The sign-off tool `signoff` must be on the PATH, with ngspice 45, Icarus Verilog 13 and the IHP
SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS means that the design is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending. The planted fault
(tests/faults/array_strap_swapped.patch) is caught at every corner of residual_overshoot (52.3,
19.2 and 62.2 mV at typ, slow and fast).

```
./setup.sh      # make, pytest and numpy; builds the RTL for co-simulation
make test       # unit tests, then signoff run signoff/duiramp.toml
```

`make modulator_fast` runs the whole modulator at typical alone (`CORNER=slow` or `fast` for the
others), and `make BENCH` does the same for any bench.

## Simulation time

The whole-circuit transients are the project's bottleneck. Each whole-circuit bench prints
cpu_s_per_clock from ngspice's rusage, and the decks run trapezoidal integration with KLU and a
0.25 ns step ceiling (doc/design_notes.rst gives each setting's effect). The CPU figures move with
the machine's load; the iteration counts do not.

| bench | run | clocks | Newton iterations a clock | CPU s a clock | budget |
|---|---|---|---|---|---|
| modulator_fast, typ | full run outside CI, 8 to 10 runs sharing 8 cores | 216 | 2566 | 23.4 | 2100 iterations, 15 s |
| modulator_fast, slow | the same | 216 | 2472 | 21.0 | |
| modulator_fast, fast | the same | 216 | 2555 | 21.7 | |
| calibration, slow | CI-style run | 72 | 2030 | 10.2 | 1600 iterations, 8 s |
| calibration, typ | CI-style run | 72 | 2037 | 10.4 | |
| calibration, fast | CI-style run | 72 | 1999 | 10.3 | |
| cmfb_step, typ | CI-style run | 104 | 2121 | 10.5 | |
| cmfb_step, slow | CI-style run | 104 | 2122 | 10.4 | |
| cmfb_step, fast | CI-style run | 104 | 2074 | 10.2 | |

An earlier CI-style run of the same decks gave 8.8 to 9.0 s a clock for the calibration bench, and
with 8 runs sharing the 8 cores it took 16.5 s a clock at the slow corner (`make calibration
CORNER=slow`), so the same deck varies by a factor of two with the load. A full
whole-modulator run takes 75 to 85 CPU minutes. CI has eight of them (three corners, four mismatch
samples and the slow speed), which do not fit its time, so it stops each at 10 minutes and their
rows stand in signoff/pending; the missed budget is listed there as well. The previous gear setting
took 3458 iterations a clock at typical. The CI-style run of the table (clean clone, empty HOME,
`.ci/run`, 201 CPU minutes) took 42 minutes on 8 cores: 30 for the specification rows and 11 for
the planted fault.
