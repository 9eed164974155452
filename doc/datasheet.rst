Duiramp datasheet
=================

Duiramp is a second-order, single-bit, fully differential delta-sigma modulator for the
optical-power monitor of a transceiver, on IHP SG13G2 sg13_lv devices. Both integrators are
comparator-based switched-capacitor (CBSC) stages, so the modulator has no op-amp. A cascoded
current source ramps each integrator output from a preset level, a zero-crossing detector stops it
at virtual ground, and a 6-bit capacitor array then removes the overshoot that the detector's delay
leaves. A start-up calibration finds each array code from the sign of the residual that the
integrator's own detector sees, at reset release and after every change of speed.

The modulator runs at OSR 64 in two speeds. The fast speed samples at 40 MHz with a 312.5 kHz band,
the slow speed at 10 MHz with a 78.125 kHz band, and the pin ``speed`` scales only the charge
currents (4:1).

Block diagram
-------------

::

                 phi1: sample        phi2: transfer                     phi1: transfer
     inp/inn --[bootstrap]--C1--+--x1--[detector]--+  +--C3--+--x2--[detector]--+
     vrefp/n --[DAC switches]-'  |                  |  |       |                 |
                                 +--C2--y1----------+--+  C5-DAC+--C4--y2---------+--[quantizer]--> dout
                                        | sources, array,            | sources, array,
                                        | CMFB, ramp_control         | CMFB, ramp_control
                                        +-- sign1, timeout1 --+   +-- sign2, timeout2
                                                              v   v
                              clk --> [phase_generator]   [overshoot_calibration] --> codes, cal, short

The loop is a CIFB with NTF = (1 - z^-1)^2:

* y1[n] = y1[n-1] + a1 (u[n] - v[n] Vref)
* y2[n+1] = y2[n] + a2 (y1[n] - a1 v[n] Vref)
* v[n+1] = sign(y2[n+1])

with a1 = b1 = a2 = 0.25 (C1 = C3 = 200 fF, C2 = C4 = 800 fF) and the second DAC at 0.0625 (C5 =
50 fF).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - analog input
     - +-0.4 V differential full scale about vcm
   * - vrefp, vrefn
     - analog input
     - 0.4 V differential reference about vcm
   * - vcm
     - analog input
     - VDD/2
   * - ibias
     - analog input
     - 10 uA into the die
   * - clk
     - digital input
     - 40 or 10 MHz, 50% duty
   * - speed
     - digital input
     - 1 selects the fast speed; changed at the same clock edge as the clock frequency
   * - rst_n
     - digital input
     - low resets the integrators and the calibration
   * - dout
     - digital output
     - bitstream, valid at the rising edge of clk
   * - cal_done
     - digital output
     - both integrator codes settled
   * - cal_error
     - digital output
     - a code stayed at 0 or 63 for eight clocks

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - clock, fast speed
     -
     - 40
     -
     - MHz
   * - clock, slow speed
     -
     - 10
     -
     - MHz
   * - input, differential
     - -0.4
     -
     - 0.4
     - V
   * - bias current into ibias
     -
     - 10
     -
     - uA

The corners of every result below are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs
passives) and fast (ff, 1.32 V, 85 C, bcs passives). The detector delay row is taken at the slow
corner at -40 and at 85 C.

Results
-------

Each row is held by ``signoff run`` to the specification's limit. The first integrator's
detector, charge sources and correction array are simulated from their extracted layout wherever
they appear (both integrators use them); every other cell is the schematic with estimated wire
loads. Model rows take their parameters from block simulations of those same netlists at the
corner. A row that is not met stands in signoff/pending with its reason.

.. results: written by python3 -m duiramp.results_table

Figures from the CI-style run of `make test` on 4be5ac8 (clean clone, empty HOME, 8 cores), which ended SIGNOFF FAIL on the planted fault charge_leg_narrow.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - source
     - bench
     - status
   * - sndr_fast
     - >= 60 dB
     - 68.1 (typ), 68.8 (slow), 67.3 (fast)
     - model, block parameters simulated at the corner
     - model_fast
     - met; model figure; at the slow corner the model leaves out the first integrator's residual in conversion, which sndr_fast_residual reads from the whole modulator on transistors
   * - sndr_slow
     - >= 60 dB
     - 67.6 (typ), 67.6 (slow), 66.3 (fast)
     - model, block parameters simulated at the corner
     - model_slow
     - met
   * - sndr_fast_stretch
     - >= 66 dB (stretch)
     - 68.1 (typ), 68.8 (slow), 67.3 (fast)
     - model, block parameters simulated at the corner
     - model_fast
     - met (stretch); model figure; at the slow corner the model leaves out the first integrator's residual in conversion, which sndr_fast_residual reads from the whole modulator on transistors
   * - residual_overshoot
     - <= 3 mV
     - 0.451 (typ), 1.15 (slow), 0.109 (fast)
     - extracted core, schematic rest
     - calibration
     - met
   * - overshoot_before_trim
     - reported
     - 62.3 (typ), 49.5 (slow), 75.5 (fast)
     - extracted core, schematic rest
     - calibration
     - reported
   * - calibration_clocks
     - <= 128 clocks
     - 29 (typ), 30 (slow), 29 (fast)
     - extracted core, schematic rest
     - calibration
     - met
   * - detector_delay
     - <= 1.5 ns
     - 1.34 (slow temp=-40), 1.42 (slow temp=85)
     - extracted core, schematic rest
     - detector_delay
     - met
   * - detector_delay_stretch
     - <= 1 ns (stretch)
     - 1.34 (slow temp=-40), 1.42 (slow temp=85)
     - extracted core, schematic rest
     - detector_delay
     - missed (stretch)
   * - detector_noise
     - <= 200 uV
     - 104 (typ), 80.3 (slow), 127 (fast)
     - extracted detector, .noise estimate
     - detector_noise
     - met
   * - power_fast
     - <= 1.2 mW
     - 0.96 (typ)
     - extracted core, schematic rest
     - modulator_fast
     - met
   * - power_slow
     - <= 0.6 mW
     - 0.6 (typ)
     - extracted core, schematic rest
     - modulator_slow
     - met
   * - function_typ
     - <= 10 mV
     - 0.578 (typ)
     - extracted core, schematic rest
     - modulator_fast
     - met
   * - function
     - <= 10 mV
     - 0.578 (typ), 0.783 (slow), 0.964 (fast)
     - extracted core, schematic rest
     - modulator_fast
     - met
   * - function_mismatch
     - <= 10 mV
     - 5.2 (slow sample 1), 2.31 (slow sample 2), 4.04 (fast sample 1), 0.191 (fast sample 2)
     - extracted core, schematic rest
     - modulator_fast
     - met
   * - cmfb_settling
     - <= 64 clocks
     - none
     - extracted core, schematic rest
     - cmfb_step
     - pending
   * - startup
     - <= 8 us
     - 1.19 (typ), 1.21 (slow), 1.21 (fast)
     - extracted core, schematic rest
     - modulator_fast
     - met
   * - model_tracking
     - <= 3 mV
     - 2.24 (typ), 3.09 (slow), 2.8 (fast)
     - extracted core against the model
     - tracking
     - pending
   * - logic_bench
     - <= 0 failures
     - 0 (typ)
     - RTL, Verilator
     - logic_bench
     - met
   * - logic_reset
     - <= 0 outputs
     - 0 (typ)
     - RTL, Icarus
     - logic_reset
     - met
   * - logic_setup_slack
     - >= 0 ns
     - 6.04 (typ)
     - routed netlist
     - logic_flow
     - met
   * - logic_hold_slack
     - >= 0 ns
     - 0.03 (typ)
     - routed netlist
     - logic_flow
     - met
   * - logic_violations
     - <= 0 violations
     - 0 (typ)
     - routed netlist
     - logic_flow
     - met
   * - residual_conversion_sine
     - <= 3 mV
     - 2.22 (slow)
     - extracted core, schematic rest
     - modulator_sine
     - met
   * - sndr_fast_residual
     - >= 60 dB
     - 67.6 (slow)
     - extracted core, schematic rest
     - modulator_sine
     - met
   * - residual_mismatch
     - <= 3 mV
     - 1.33 (slow sample 1), 0.921 (slow sample 2), 1.34 (fast sample 1), 0.611 (fast sample 2)
     - extracted core, schematic rest
     - calibration
     - met
   * - residual_conversion
     - <= 3 mV
     - 1.96 (typ), 3.73 (slow), 0.431 (fast)
     - extracted core against the model
     - tracking
     - pending
   * - residual_conversion_modulator
     - <= 3 mV
     - 1.62 (typ), 2.76 (slow), 2.2 (fast)
     - extracted core, schematic rest
     - modulator_fast
     - met
   * - detector_offset
     - <= 2 mV
     - 1.8 (typ, sigma of 16 samples), 1.83 (slow, sigma of 16 samples), 1.85 (fast, sigma of 16 samples)
     - extracted core, schematic rest
     - detector_offset
     - met
   * - bias_charge_current
     - >= 36.4 uA
     - 54.1 (typ), 49.5 (slow), 57.9 (fast)
     - schematic
     - bias_op
     - met
   * - source_ramp_slope
     - >= 44.7 mV/ns
     - 68.8 (typ), 58.2 (slow), 79.7 (fast)
     - extracted core, schematic rest
     - source_ramp
     - met
   * - source_bias_shift
     - <= 5 mV
     - 0.0145 (typ), 0.0186 (slow), 0.0114 (fast)
     - schematic
     - source_shared
     - met
   * - bias_startup
     - <= 1000 ns
     - 712 (typ), 807 (slow), 636 (fast)
     - schematic
     - bias_op
     - met
   * - quantizer_decision
     - <= 3 ns
     - 0.606 (typ), 2.52 (slow), 0.39 (fast)
     - schematic
     - quantizer_decide
     - met
   * - bootstrap_resistance
     - <= 1000 ohm
     - 555 (typ), 823 (slow), 477 (fast)
     - schematic
     - bootstrap_track
     - met
   * - phase_nonoverlap
     - >= 0.1 ns
     - 0.197 (typ), 0.315 (slow), 0.14 (fast)
     - schematic
     - phase_timing
     - met
   * - ramp_trip_to_off
     - <= 0.3 ns
     - 0.116 (typ), 0.188 (slow), 0.0797 (fast)
     - schematic
     - ramp_timing
     - met
   * - cmfb_loop_gain
     - >= 0.2 and <= 0.8
     - 0.458 (typ), 0.435 (slow), 0.496 (fast)
     - schematic
     - cmfb_unit
     - met
   * - logic_cosim_done
     - <= 128 clocks
     - 34 (typ), 34 (slow), 34 (fast)
     - RTL in Icarus behind kit gates
     - cosim_logic
     - met
   * - detector_step
     - <= 1.5 ns
     - 1.4 (typ), 1.47 (slow), 1.42 (fast)
     - extracted layout of the cell
     - detector_step
     - met
   * - source_current
     - >= 36.4 uA
     - 53.9 (typ), 49.5 (slow), 57.5 (fast)
     - extracted layout of the cell
     - source_current
     - met
   * - sink_current
     - >= 36.4 uA
     - 54.4 (typ), 49.1 (slow), 59.7 (fast)
     - extracted layout of the cell
     - sink_current
     - met
   * - array_lsb
     - <= 1 LSB
     - 0.378 (typ), 0.367 (slow), 0.39 (fast)
     - extracted layout of the cell
     - array_lsb
     - met
   * - array_unit_step
     - >= 1.75 and <= 3 mV
     - 2.2 (typ), 1.94 (slow), 2.47 (fast)
     - extracted layout of the cell
     - array_lsb
     - met

.. end of results

Notes on the rows above:

* residual_overshoot, residual_mismatch and overshoot_before_trim are read at the detector's
  input. The residual is the largest differential x voltage at the end of a transfer, against the
  detector's own balance point, on the first integrator in calibration mode at zero input over the
  16 clocks after its search settles. overshoot_before_trim is the x difference itself just before
  the array switches, once the sources are off. The overshoot at the integrator output is about
  twice as large (Ctot/C2).
* residual_conversion reads the first integrator's x difference at the end of each transfer in
  conversion, against zero, on the tracking bench (calibration with the logic co-simulated, then a
  -6 dBFS sine in a first-order loop). residual_conversion_modulator reads it in modulator_fast
  (whole modulator, -6 dBFS DC input, every corner) and residual_conversion_sine in modulator_sine
  (whole modulator, -6 dBFS sine, slow corner). C1's switches into x are transmission gates with
  half-size dummies, and the whole modulator meets 3 mV at every corner; at the slow corner the
  first-order loop, whose transfers are smaller and whose residual grows with the DAC's step
  otherwise, still misses it. modulator_fast also prints the second integrator's residual
  (x2_end_max_mv), which exceeds 3 mV at typical and at slow and which no row judges yet.
* sndr_fast and sndr_slow come from the model with its sources, turn-off and array step read on
  the first integrator's own cells at each corner. The model's block parameters leave out the
  first integrator's residual in conversion. sndr_fast_residual runs the model's loop with that
  residual as the transistors leave it in modulator_sine at the slow corner, a cubic in the input
  for each feedback bit carried into y1 by charge conservation at x (duiramp/residual_loop.py).
* power_fast and power_slow: the calibration logic, which the benches keep in Icarus, is left
  out. With it power_slow fails.
* detector_delay is read at 52 mV/ns differential at x. In the modulator at the slow corner the x
  slope is lower, so the delay there is longer.

Curves
------

The model's curves are made by ``make model_records`` (duiramp/model_records.py) from the block
parameters that model_fast and model_slow measured at typical. The plots in doc/plots/ were drawn
from the parameters of the CI-style run on 5d71675.

.. image:: plots/model_spectrum.png

The spectrum at -6 dBFS in both speeds (model, typical, 2^14 samples, Hann window). The tone sits
on bin 31, so its second to fourth harmonics fall inside the band.

.. image:: plots/model_sndr_level.png

SNDR against input level (model, typical). It peaks at 67.9 dB (fast speed) and 67.6 dB (slow
speed) at -5 dBFS, and the loop overloads at 0 dBFS (38.4 and 38.2 dB).

.. image:: plots/model_calibration.png

The calibration walk of both integrators from mid-code (model, typical). The codes settle at 40.5 in
the fast speed and 13.5 in the slow speed, 28 clocks after reset release. The transistor bench
settles at 40.5 in the fast speed (calibration, typical, same run); calibration_slow_speed has not
been rerun on this circuit.

.. image:: plots/detector_delay_corners.png

The extracted detector's delay against the differential x slope at the three corners, from
model_fast's block deck (``make delay_plot``, run on 742b64e). The middle point of each curve is
the deck's drive of 52 mV/ns differential at x (about 50 mV/ns measured at the crossing), where it
reads 1.30 ns (typ), 1.34 ns (slow, -40 C) and 1.37 ns (fast, 85 C). The row itself is read by
detector_delay at the slow corner at -40 and at 85 C.

.. image:: layout_crossing_detector.png
.. image:: layout_correction_array.png
.. image:: layout_charge_source_p.png
.. image:: layout_charge_source_n.png

The drawn cells of the first integrator's core (layout/draw_cells.py, rendered by ``make
layout-images``): the crossing detector, the correction array, the p source and the n sink. Each
is DRC and LVS clean in its own configuration. The cells are not yet placed together as one core
layout.

Not met
-------

Every open item stands in signoff/pending with its reason, and the sign-off prints it. The rows
that the results table shows as pending are (figures from the run of the table):

* cmfb_settling: at the slow corner the common mode ends 10.1 mV above vcm after the kick, just
  outside the 10 mV band. Typical and fast settle in 4 clocks.
* model_tracking: 2.24 mV rms at typical, 3.09 mV at slow and 2.80 mV at fast against 3 mV, with
  the sources, turn-off and array step read on the first integrator's own cells.
* residual_conversion: 3.73 mV at the slow corner, 1.96 mV at typical and 0.43 mV at fast, on the
  tracking bench's first-order loop. At slow what is left grows with the DAC's step, largest on
  low-bit transfers at the top of the input; the whole modulator stays within 2.8 mV there
  (doc/design_notes.rst).

Two rows that the table shows as met are not met outside their benches' conditions, as the notes
beside the table say: residual_overshoot in conversion on the second integrator, and power_slow
with the calibration logic counted. Each stands in signoff/pending. power_slow reads 0.5997 mW because the detector draws
162 uA at typical against 103 uA before its sign stage (doc/design_notes.rst).

The runs that no row judges are in the README with their results: the speed change at typical,
C1's settling at the slow corner (about one time constant left at y1 = +170 mV, where five are
asked for), the four crossings of the ranges (every row met) and a trim found at -40 C and read at
85 C (15.3 mV). These, the mismatch sweep that has not been run on the present detector, and the
simulation time of the sign-off, which is over its budget, stand in signoff/pending.
