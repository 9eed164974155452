Design notes
============

Failures met while building the first transistor-level modulator, each with its cause and fix.
Figures name the bench and the corner of the schematic run that showed them.

Switches at mid-supply do not conduct at the slow corner
---------------------------------------------------------

A 1 um / 0.13 um transmission gate at VDD/2 measured 7 kOhm at typical but 167 kOhm at ss, 1.08 V,
-40 C (operating point, 1 mV across it). The cause is the threshold of sg13_lv devices at that
corner, about 0.56 V against 0.46 V at typical, so at 0.54 V neither device is on. Every switch of
the integrators was placed by its node voltage instead:

- nodes at mid-supply (input, y1 into C3, the C3 plate short, the output state reset) use the
  bootstrapped switch;
- the x nodes and the right plates sit at vcmx = 5/8 VDD, where a 4 um PMOS measures 4.5 kOhm at the
  slow corner;
- vrefp (VDD/2 + 0.2 V) uses a PMOS and vrefn (VDD/2 - 0.2 V) an NMOS.

In calibration both left plates of C1 and C5 rest on vrefn through the whole clock, which moves no
charge, as holding them on vcm would.

Inline comments
---------------

A comment written after a device as `* text` is read by ngspice as more nodes, and the instance
then names a subcircuit that does not exist. Inline comments use `$`.

Stale trip at the end of the preset
-----------------------------------

At the slow corner the detector's trip output takes 0.69 to 0.71 ns to fall after its input
swings from +80 mV to -300 mV (detector_delay, reset_ns), longer than the 0.6 ns preset. The first
ramp_control treated a trip still high when the preset ended as the end of the ramp, so such a
transfer would never start. ramp_control now arms itself once trip has been low in the phase: the
ramp waits for that, and only an armed trip stops it (ramp_timing, stale_ok).

Unknown states between the bridge thresholds
--------------------------------------------

With the adc_bridge thresholds at 0.45 and 0.55 VDD, a clock edge passed through an unknown state,
which Icarus counted as two edges, and the codes stepped twice a clock. Both thresholds are VDD/2.

Correction array drivers
------------------------

The first array set its direction with an XNOR against a polarity pin in every bit, 102
transistors an array, and switched in 0.52 ns at the slow corner (array_lsb). The direction is now
strapped by the strobe's wiring: the negative output's array takes corr and the positive output's
array takes its inverse, so each bit is a NAND and an inverter. The array switches in 0.35 ns at the
slow corner, with 42 transistors.

Systematic latch offset
-----------------------

An SR latch of NAND gates read straight from the StrongARM nodes loads the two nodes differently
with the held state, which gave -2.65 mV of offset without any mismatch (quantizer_decide). The
latch nodes now drive inverters into a NOR latch, and the offset is 0.1 mV, the bench's resolution.

Floating middle nodes of the series MIM units
---------------------------------------------

The array's units are two MIMs in series, whose middle node has no DC path. The operating point
then failed and turned silently into a transient one. An off minimum NMOS from each middle node to
its plate gives it a level by leakage.

Phase generator start-up
------------------------

The phase generator held a .nodeset because the operating point of phase_timing, which started
with its supply at full value, did not converge at the slow corner. The cell does not need it, and
it is gone. Each phase gate is a NAND of its own late clock and the other phase's complement. At DC
the two late clocks are complementary, so one gate is always forced, and the cross-coupled pair
holds state only in the few hundred picoseconds after a clock edge. At ss, 1.08 V, -40 C the
operating point reached the same state from a nodeset of the opposite state and from one at
mid-rail, with clk low and high. What failed was Newton from the all-zero guess (direct iteration,
gmin and source stepping, even on the clock buffers and phase loops alone); ngspice then fell back
to its transient operating point, which found the right state.

phase_timing now ramps its supply from 0 over 1 us with the clock running, as the whole-modulator
benches do, and reads every figure on the first two clocks after the ramp. Through the ramp every
phase was right from 0.55 V (typical), 0.66 V (slow) and 0.44 V (fast), p1 and p2 never
overlapped, and the preset pulses reached full swing from 0.62, 0.71 and 0.55 V. The first 1.06 us
of modulator_fast showed the same at every corner (scratch runs of the schematic). After the ramp
the timing figures agree with the old bench within 0.01 ps at every corner, with the same Newton
iterations a clock (1731, 1790 and 1626 at typical, slow and fast).

Two measurements changed with the longer deck. A time near 1 us keeps only 1 ps in a measure
result, so each interval is one trig-targ pair. ipg_ua is taken from the integrated supply charge:
the average measure had read 105.05, 95.77 and 122.52 uA where the charge of the same runs gives
103.00, 94.19 and 121.05 uA.

Time reversal in the co-simulation
----------------------------------

With 5 ps delays on the adc_bridge and the d_cosim outputs, ngspice sometimes rejected an analog
step after it had passed a clock event to Icarus, and went back about 2 ps. Icarus cannot undo an
event, so the shim stopped with "time reversal" (25 times in a 72-clock calibration run), which voids
the run. With 50 ps on both, a 0.7 us run of the calibration bench showed none. The codes still land
several nanoseconds before their correction.

CPU cost of the whole-circuit transients
----------------------------------------

The plan expected 2.4 to 4.8 CPU seconds a clock. The calibration bench (one integrator with its
phases, bias and logic) first ran at about 16 s a clock, and the whole modulator at about 30 to 40 s.
What was found, from ngspice's own counts (rusage) in scratch runs of the same decks at typical:

- a maximum step equal to the print step (100 ps) forced at least 250 points a clock; the benches
  now give a maximum step of 1 ns;
- XSPICE cuts trtol from 7 to 1 once a co-simulated block is present; xtrtol = 7 restores it and
  the calibration bench ran 1.75 times faster (415 s against 728 s for 0.6 us);
- ideal pulse sources in place of the first phase generator made the same bench 3 times faster;
  its delay cells and staggered gates forced picosecond steps for 2 ns after every edge. The
  rewritten phase generator uses RC delays and fewer gates, but each of its four events per edge
  still costs about 30 points;
- looser tolerances are not usable: with reltol = 1e-3 or chgtol = 1e-13 the detector trips were
  lost in the first integrator's transfers, while reltol = 1e-4 gave the expected residual of
  about 1 mV.

A whole-modulator run of about 216 clocks therefore takes about two and a half hours of CPU (44 s a
clock in a shortened scratch run of 112 clocks), more than CI can
give each of its thirteen runs. CI stopped them at 10 minutes, until trapezoidal integration and
the charge tolerance (both below) let them finish in CI.

rusage totaltime prints nothing
-------------------------------

In these decks `rusage totaltime` printed nothing after the transient, so the CPU figure was
missing. `rusage all` prints the "Total analysis time" line that the figures are taken from.

Planted fault not caught at the slow corner
-------------------------------------------

With the positive output's array strapped like the negative one's, the calibration bench first
stopped in its figure script at typical and fast: it demanded a correction strobe in each of the 16
settled clocks, and some of those transfers timed out. A transfer that times out has no strobe, so
the overshoot before trim is now taken over the strobes that exist, and the residual over all 16
transfer ends as before; the faulted runs then read 52 mV (typical) and 61 mV (fast). At the slow
corner the faulted transient itself stopped with "timestep too small" at 1.03 us, which signoff
counts as no catch.

The stop came where the detector's second stage flipped inside one long step of a linear ramp (the
step ceiling was 1 ns). With a ceiling of 0.25 ns the same faulted run at the slow corner ran to its
end and read a residual of 18.9 mV with gear and 19.2 mV with trapezoidal integration (scratch
copies of the bench's deck at ss, 1.08 V, -40 C), so calibration.sp now runs with a 0.25 ns
ceiling. The fault is judged by signoff at every corner in CI.

Where the time points of a whole-circuit run go
-----------------------------------------------

We wrote the raw time vector of scratch copies of the calibration bench (typical, 0.6 us, 24
clocks) and of the whole modulator (typical, 0.2 us supply ramp, rst_n at 0.25 us, 1.6 us or 64
clocks, cal_done at 1.01 us), and took ngspice's own counts (rusage). The run with every node saved
is the calibration bench at typical to 0.55 us.

- Points crowd after the clock edges. In the calibration bench, 41% of the points fall in the 2 ns
  after the falling edge (the first integrator's transfer starts) and 34% in the 2 ns after the
  rising edge; the detector trip 6 to 9 ns into the transfer takes 8%. In the whole modulator each
  edge brings about 170 points in 2 ns, in calibration and in conversion alike.
- Within such a burst the step stays at 5 to 15 ps for about 1.5 ns, because some node is always
  switching: clk_b and clk_t, the code buffers and array gates (calibration only), p1e and p1e_b,
  late1, p1 and p1_b, the CMFB and coupling-stage switches, pre1, p2e and p2e_b, the bootstrap
  boost nodes, the preset gates (preg, preg_b), ramp_control and the sign latch. No single node
  owns more than 3% of the points.
- About 70% of the CPU is the PSP103 evaluation, so a run costs roughly devices times Newton
  iterations; the whole modulator holds 822 sg13_lv devices.

Each change was tried on the same scratch decks. Iterations are ngspice's count; CPU seconds were
taken with up to eight runs sharing the eight cores, so they move with the load.

.. list-table::
   :header-rows: 1

   * - deck and setting
     - accepted points
     - rejected
     - iterations
     - CPU s
   * - calibration, gear, 1 ns step ceiling (the previous setting)
     - 9090
     - 3818
     - 48003
     - 286
   * - calibration, gear, 0.25 ns ceiling
     - 10172
     - 3770
     - 50102
     - 301
   * - calibration, trapezoidal, 1 ns
     - 6651
     - 2649
     - 37159
     - 225
   * - calibration, trapezoidal, 1 ns, itl4 = 30
     - 6651
     - 2649
     - 37159
     - 207
   * - calibration, trapezoidal, 0.25 ns, sign latch gated
     - 7802
     - 2529
     - 38465
     - 247
   * - the same with KLU
     - 7824
     - 2514
     - 38469
     - 220
   * - modulator, gear, 1 ns
     - 41057
     - 18872
     - 227853
     - 2140
   * - modulator, gear, 1 ns, sign latches gated
     - 40768
     - 18407
     - 225579
     - 2152
   * - modulator, trapezoidal, 1 ns, sign latches gated
     - 29213
     - 12467
     - 180220
     - 1696

- Trapezoidal integration at reltol 1e-4 takes 21% fewer iterations in the whole modulator and
  23% fewer in the calibration bench. The calibration bench's residuals moved from 0.29, 1.44 and
  0.92 mV (gear, typ, slow and fast) to 0.15, 1.25 and 0.69 mV, and the full modulator run at
  typical read 2.11 mV against 1.92 mV with gear, within the residue of a 128-clock record. The rejected points are all rejected on the truncation error:
  itl4 = 30 changed nothing. KLU gives the same iterations and halves the matrix factor time (17.8 s
  against 8.6 s), which is 11% of the run.
- Holding the sign latches in precharge outside calibration saved 1% of the points a conversion
  clock (729 against 722); it is kept for the power it saves.
- Array plates driven by one NAND stage, without the inverter, gave the same iterations (38478).
  It was not kept.
- With every phase generator output replaced by a smooth ideal source the calibration bench took
  28594 iterations, 26% fewer. Replacing only the preset pulses, only the eight phases, or only the
  clock buffers and late delays saved nothing (37589, 40637 and 39218), so the cost of the phase
  generator is spread over its stages and is not in one of them.

The whole-circuit decks now run trapezoidal integration with KLU and a 0.25 ns step ceiling. The
budget of the whole modulator (15 CPU seconds and 2100 iterations a clock) is not met by these
settings: the 64-clock trapezoidal run above averaged 2816 iterations a clock, supply ramp
included, and its conversion clocks still take about 515 points each.

Charge tolerance of the whole-circuit decks
-------------------------------------------

ngspice bounds each step by the truncation error of every charge, against reltol times the larger
of the charge and chgtol. The decks run reltol = 1e-4 for the charge held on the floating x nodes,
so a gate node of a few femtofarads is held to 1e-18 C, a tenth of the floor that ngspice's
defaults (reltol 1e-3, chgtol 1e-14) give it. xtrtol = 14 or 28, `.option newtrunc` and trapezoidal
damping (xmu 0.3 and 0.4) changed nothing or made the residual worse; chgtol is what moves the
count. Scratch copies of the calibration bench (72 clocks) and of modulator_fast (216 clocks), up
to eight runs sharing the 8 cores:

.. list-table::
   :header-rows: 1

   * - deck, corner
     - chgtol
     - iterations
     - CPU s
     - figures
   * - calibration, typ
     - 5e-15
     - 169300
     - 1088
     - code 26, residual 0.14 mV, settled transfers -0.05 to 0.02 mV
   * - calibration, typ
     - 1e-14 (ngspice's default)
     - 146633
     - 1004
     - code 26, residual 0.15 mV, settled transfers -0.07 to -0.04 mV
   * - calibration, typ
     - 2e-14
     - 122725
     - 695
     - code 26, residual 0.33 mV
   * - calibration, typ
     - 3e-14
     - 110530
     - 627
     - code 26, residual 0.23 mV, settled transfers up to 0.48 mV
   * - calibration, typ
     - 5e-14
     - 93883
     - 528
     - code 26, residual 0.23 mV
   * - calibration, typ
     - 1e-13
     - 75299
     - 555
     - code 26, residual 4.79 mV, settled transfers -1.4 to -5.7 mV
   * - calibration, slow
     - 3e-14 / 5e-14
     - 106044 / 94363
     - 684 / 633
     - codes 17 / 16, residual 1.39 / 1.60 mV (code 17 and 1.25 mV at 1e-14 in CI)
   * - calibration, fast
     - 3e-14 / 5e-14
     - 109555 / 93935
     - 704 / 621
     - codes 30 / 29, residual 3.07 / 3.64 mV (code 32 and 0.69 mV at 1e-14 in CI)
   * - modulator_fast, typ
     - 1e-14 (previous full run)
     - 554197
     - 5057
     - DC error 2.11 mV, 0.588 mW, ready 1.99 us
   * - modulator_fast, typ
     - 5e-14
     - 352297
     - 3215
     - DC error 0.39 mV, 0.588 mW, ready 2.06 us
   * - modulator_fast, typ
     - 1e-13
     - 283090
     - 2564
     - DC error 0.39 mV, 0.593 mW, ready 1.97 us

The calibration residual is read transfer by transfer and is as sensitive to the time steps as
anything in the design: at 1e-13 the settled transfers scatter by several millivolts at one code,
and at the fast corner 3e-14 and 5e-14 both read more than the 3 mV limit and held codes two and
three steps from CI's, so the looser setting shifts the residual itself by several millivolts
there, not only the code the search ends on. The calibration bench
therefore keeps 1e-14. The whole modulator's figures are a mean over 128 clocks, a power and a
start-up time; at 5e-14 they stay within the record's own residue of the run at 1e-14, with 36%
fewer iterations (1631 a clock), and benches/whole_circuit_options.inc sets it for modulator_fast,
modulator_slow and cmfb_step. 1e-13 would save another fifth, but at that setting the calibration
bench's settled transfers scatter by more than the residual limit, so it is not used.

modulator_slow stops on 'timestep too small'
--------------------------------------------

At the slow speed 0.25 ns steps give at least 400 points a clock; in a shortened scratch run (0.2
us supply ramp, 40 clocks at typical) two thirds of the 600 points a clock were such steps, and the
bursts after the two clock edges took about 90 each. With a 1 ns ceiling the deck stopped at 3.22
us (chgtol 1e-14) and at 13.2 us (5e-14), and with 0.25 ns at 16.2 us (5e-14). A rerun of the first
stop with every node saved shows the step cut once and growing back (38, 75, 150, 301 ps) while the
first integrator's detector stage2 fell from 1.11 to 0.63 V; the next step failed to converge down
to 1e-21 s. With a 0.5 ns ceiling the deck ran to its end at typical (397913 iterations, 2235 a
clock, 0.414 mW), so modulator_slow uses 0.5 ns. Nothing in the circuit was changed: the stop
depends on where the steps fall, and it can come back with any change.

A whole-modulator figure script that lost every figure
------------------------------------------------------

At the slow corner the output common mode still moves by more than 10 mV at the end of the
record, because the loop overloads after cal_done (review finding R9). duiramp.modulator_run then
raised and printed nothing, so the DC error and power of that run were lost with the start-up
time. It now leaves out ready_us alone and says why on stderr; the startup row fails there for
want of its figure.

Calibration loads and the x common mode
---------------------------------------

In calibration the second integrator's C3 and C5 used to stay on vcmx, so x2 had no common-mode
path and was about 15% lighter than in conversion (review findings R3 and R9). Three changes mend
it:

- Both integrators' x nodes are pulled to vcmx (8 um PMOS, about 2.2 kOhm at ss, -40 C) while the
  state is shorted, at calibration entry and exit.
- C3 and C5 switch onto x2 in calibration as in conversion. C5's left plates rest on vrefn, and
  C3's are parked on vcmx, so neither moves charge from y1, while both load x2 as in conversion and
  carry its common mode to vcmx every clock. A calibration-only stand-in for C3 (the same MIM and
  switch to vcmx) gives y1 the load that C3 gives it in conversion.
- cal_done rises four clocks after calibration ends and the loop starts from its reset state.

A first version left C3's left plates on y1 through both phases in calibration. It gave the same
loads and a stronger common-mode path, but x2's transfer then pulled y1 through C3, and y1 pulled
x1 through C2, so the first integrator's detector saw x1 move in its hold phase. We dropped it for
the parked plates. Its calibration figures (scratch signoff sim runs, schematic, trapezoidal) were
residuals of 1.53, 1.05 and 1.31 mV for the first integrator and 0.75, 0.59 and 1.56 mV for the
second (typical, slow, fast), 28 or 29 clocks each.

With the parked plates and the drawn core simulated from its extraction, the first integrator
calibrates to residuals of 1.06, 2.58 and 0.39 mV at codes 40, 32 and 46 in 28 clocks (typical,
slow, fast; signoff run on 2bfbe86). The overshoot before trim rose to 71.8, 66.7 and 84.4 mV from
52.5, 48.7 and 65.5 mV on the schematic, because the drawn detector is slower; the codes moved up
with it. The slow corner's 2.58 mV is close to the limit, which is design review row 17.

benches/calibration_second.sp runs the second integrator's calibration: both integrators and the
quantizer's load, with the first integrator's timeout into the logic tied high. modulator_fast and
modulator_slow print the x common modes through calibration (x1_cm_cal_min_v and so on).

C1 into the virtual ground
--------------------------

C1 reached x1 through a 4 um PMOS at vcmx, 0.78 ns with C1 at the slow corner, and a transfer to
the top of y1's range ends its correction about 1.8 ns before p2e falls (review finding R2). The
switch is now 10 um (1.8 kOhm, 0.31 ns), so 5.8 time constants remain. C3 and C5 got the same
switch resistance per capacitance. The extra gate load on p2e_b and on C3's switch driver is about
20 fF, within the phase drivers' 130 fF. The bench that shows the settled charge at a full-scale
input is not built yet.

The drawn core
--------------

We draw the first integrator's detector, charge sources and correction array with one klayout.db
script (layout/draw_cells.py, make layout). Devices are the kit's PCells in two rows, and every
terminal goes by a straight Metal3 riser to its own Metal2 track in a channel between the rows.
The detector's input pair is drawn as ABBA ABBA quarters and its loads as ABBA halves of each
rppd, each group with shorted dummies. The array has one column per bit, each bit two equal MIM
squares, with a shorted dummy column at each end. Each source's device and cascode sit side by
side with the gate track beside them. Each cell passes the kit's DRC deck and LVS in its own
configuration (signoff/CELL.toml), with one block row at the three corners on the extracted
netlist. The cells' wire estimates are gone, because LVS refuses ideal elements; the estimates of
wires between blocks (detector outputs, trip, strobe) moved into cbsc_integrator.

We met three problems:

- The kit's cap_cmim PCell at 1.305 um draws TopMetal1 narrower than TM1.a allows. Each MIM gets
  a TopMetal1 cover at least 1.64 um wide.
- The array's output riser first ran beside the bit-0 bleeder's plate riser. The 0.67 fF of
  coupling made the code-1 step 3.4 mV and dnl_lsb 11.4. The output now goes down past the dummy
  column, and dnl_lsb is 0.17 to 0.55 LSB.
- The first detector layout gave 3.4 ns on detector_step against 0.91 ns from the schematic.
  Zeroing net capacitances in the extracted netlist showed the 10 uA second stage and the
  preamplifier outputs as the cause; stage2's wiring alone cost 0.43 ns, and the schematic had no
  estimate there. Keeping consecutive inverting stages off neighbouring tracks and doubling the
  riser pitch of stage2 and stage3 gave 1.35 to 1.41 ns on detector_step. The locked
  detector_delay bench still reads 1.53 ns at slow, 85 C against 1.5 (scratch run on the extracted
  detector). A compact second stage with local straps is the next step.

The CMFB kick and the common-mode error at the slow corner
----------------------------------------------------------

The old cmfb_step kicked vbpc at 0.55 us, the last instant of a hold phase, where vbpc moved by
228 mV (slow) and 212 mV (fast). kick_mv was read 5 ns later, after the share phase had begun and
the refresh capacitors had taken part of the kick back, so it showed 112 to 125 mV. The kick now
falls 7 ns into the hold phase of clock 40, while vbpc floats and the common mode has settled at
every corner, and kick_mv is read in the same hold phase. vbpc carries 60 to 66 fF of its own in
hold, so 0.36 V through 50 fF moves it by 155.8, 160.4 and 164.5 mV (fast, typical, slow).
duiramp.cmfb_run rejects a kick under 150 mV and prints cm_error_mv. A 2.6 us run at fast stopped on
'timestep too small' at 2.357 us inside a transfer; the record ends at 2.3 us, 21 clocks after the
slowest settling.

At the slow corner the output common mode settles 37 mV above vcm, because the CMFB switches barely
conduct at mid-supply. At ss, 1.08 V, -40 C a 0.3/0.6 um transmission gate has 618 kOhm at 0.54 V
(17 kOhm at typical), so the share time constant on the 20 fF refresh capacitors is about 12 ns in
a 12 ns phase. The bottom plates follow the outputs while the preset holds them near the rails and
stop following as they converge on mid-supply. Of the 35.6 mV error at the end of the share phase,
the bottom plates lag the output common mode by 26.2 mV and the top plates sit 18.2 mV above vbpc;
the refresh-capacitor voltage gives -5.3 mV and vbpc sits 3.5 mV below vbref. Only the last term is
the loop's finite gain. At fast the two lag terms are zero and the error is -3.6 mV. With all sixteen
switches eight times wider the slow corner settles 7.2 mV above vcm in 5 clocks (scratch run), but
that doubles the load on the phase drivers and multiplies the channel charge by eight, so it is not
taken. Sharing in the hold phase would balance exactly at any switch speed but divides the held
output by about 3% while the next stage samples it. PMOS bulks tied to the plate cut the PMOS
resistance at 0.54 V from 1045 to 122 kOhm (slow, .op), but the NMOS stays at 1.5 MOhm; not yet
simulated in the bench. The error stays open.

cmfb_step before and after the new kick (scratch signoff sim runs, schematic, trapezoidal):

.. list-table::
   :header-rows: 1

   * - corner
     - settle_clocks
     - kick_mv
     - cm_peak_mv
     - common-mode error, mV
   * - typ, old kick
     - 6
     - 124.9
     - 191.4
     - -0.8
   * - typ
     - 5
     - 160.4
     - 161.9
     - +0.08
   * - slow, old kick
     - 15
     - 125.0
     - 247.8
     - +35.5
   * - slow
     - 16
     - 164.5
     - 190.3
     - +37.1
   * - fast, old kick
     - 5
     - 112.0
     - 200.6
     - -3.6
   * - fast
     - 6
     - 155.8
     - 158.4
     - -3.7

Stops with a 0.25 ns step ceiling
---------------------------------

With the calibration loads above, every whole-circuit run at a 0.25 ns ceiling stopped on
'timestep too small' (scratch signoff sim runs, schematic): modulator_fast at 1.221 us (slow,
trapezoidal), 3.510 us (typical, trapezoidal), 1.586 us (slow, gear) and 1.183 us (typical, gear),
and calibration_second at 0.506 us (fast, trapezoidal). The stops are repeatable: a rerun of the
same deck stops at the same time with the same iteration count.

Reruns with every node saved show the same picture at each stop. The steps sit at the 0.25 ns
ceiling while a detector's stage2 starts to fall (by 0.15 to 0.3 V a step), stage3 and trip_b
switch within the last accepted step, and ramp_control's on and done_b alternate by 0.2 mV from
step to step. The next step is cut eight times over down to 3e-22 s, and ngspice names no node. The
charge on these small nodes is far below the truncation-error floor (chgtol), so nothing holds the
step back before the flip.

What we tried on the stopping decks, each run past the stop:

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - 2 fF wire estimates on stage2, mirror and stage3, 1 fF on trip_b (earlier circuit, the
       modulator_slow stop at 3.221 us)
     - stopped earlier, at 1.774 us
   * - rshunt = 1e12 (gear, typical stop at 1.183 us)
     - stopped at 1.407 us
   * - itl4 = 40 (both kinds of stop)
     - the same stops with the same iteration counts
   * - gear instead of trapezoidal (slow stop at 1.221 us, calibration_second stop at 0.506 us)
     - ran through, but stopped elsewhere in full runs
   * - chgtol 1e-14 (gear, typical stop)
     - ran through, 103427 iterations to 1.45 us
   * - 0.1 ns ceiling, gear (typical stop)
     - ran through, 81135 iterations to 1.45 us
   * - 0.1 ns ceiling, trapezoidal (typical stop, slow stop, calibration_second stop)
     - all ran through; 67653 iterations to 1.45 us on the typical deck

The fast-speed decks (modulator_fast, calibration, calibration_second, cmfb_step) therefore run
trapezoidal integration with a 0.1 ns ceiling. modulator_slow keeps 0.25 ns, because 0.1 ns on a
100 ns clock costs more than the run's time allows, so the stops are not ruled out there. This is
a simulator setting chosen on these runs, not a cure in the circuit (review finding R8).

Fingers of the extracted core
-----------------------------

Magic writes every gate finger of a drawn transistor as a device of its own, so each integrator's
drawn core simulated as 368 MOS devices (107 in the detector, 69 and 76 in the sources, 58 in each
array) against 113 in its schematic. The whole modulator held 1331, and PSP103 evaluations are 90%
of a whole-modulator run's CPU (matrix load 5355 of 5913 s in modulator_fast at typical, signoff
run on 2bfbe86).

Split so, each finger is also a different device to the kit's model card, which divides the outer
fringe capacitance by the PCell's finger count (cfrw = 2e-16/ng). A scratch .ac deck at ss, 85 C (vgs 0.5
V, vds 0.6 V) on the detector's input-pair geometry gave 78.1 fF of gate capacitance for eight
5 um fingers as eight devices, 70.2 fF for the four 10 um, two-finger PCells that the layout draws
(m = 4), and 64.2 fF for one eight-finger device; the drain current agreed to six digits in all
three. The finger-by-finger netlist therefore over-states every multi-finger device's gate
capacitance against the kit's own model of the drawn PCells.

layout/merge_fingers.py (make merged) now merges Magic's fingers back into the PCells that
draw_cells.py placed, from the PCell list the draw script writes beside each GDS: one instance of
the PCell's w and ng with m = the number of PCells, the drawn diffusion areas and perimeters summed
and divided by m. Fingers of a kit standard cell, which has no record, become one instance, as in
the kit's cell netlist; dummies with all four terminals on one net are dropped. Wire capacitance is
unchanged. signoff/duiramp.toml simulates the merged netlists (extracted key), while each cell's own
configuration keeps Magic's. The cell counts drop to 16, 7, 6 and 42, and the modulator to 821.

detector_delay at slow (scratch signoff sim runs, extracted detector):

.. list-table::
   :header-rows: 1

   * - netlist
     - -40 C, ns
     - 85 C, ns
   * - Magic's fingers
     - 1.418
     - 1.527
   * - one device of all fingers for each PCell group (first version of the script)
     - 1.322
     - 1.429
   * - the drawn PCells (m = PCell count)
     - 1.344
     - 1.451

The first version ignored the PCell boundaries and under-stated the input pair's fringe
capacitance; it is not used.

Wider CMFB switches
-------------------

The CMFB's sixteen switches were minimum size (0.3/0.6 um), 618 kOhm at mid-supply at the slow
corner, so the refresh capacitors lagged the outputs (see "The CMFB kick and the common-mode error
at the slow corner"). In modulator_fast at slow (signoff run on 2bfbe86) the output common mode then
scattered from clock to clock by up to 10.5 mV about its final value, so no start-up time was
printed. cmfb_step with every switch scaled (scratch signoff sim runs on the extracted core,
trapezoidal, 0.1 ns):

.. list-table::
   :header-rows: 1

   * - switches
     - settle_clocks typ / slow / fast
     - cm_error_mv typ / slow / fast
   * - 0.3/0.6 um (signoff run on 2bfbe86)
     - 5 / 12 / 5
     - -5.8 / +19.0 / -11.3
   * - 0.6/1.2 um
     - 5 / 10 / 5
     - -7.8 / +21.6 / -15.3
   * - 1.2/2.4 um
     - 5 / 5 / 4
     - -12.6 / +6.2 / -19.7
   * - 2.4/4.8 um (slow only)
     - - / 5 / -
     - - / +4.7 / -

The switches are now 1.2/2.4 um (155 kOhm at mid-supply at slow, 3 ns on 20 fF in a 12 ns
phase). The lag at the slow corner is gone, and the error at typical and fast is now the switches'
channel charge, which moves the common mode down by 13 and 20 mV. That error stays open.

modulator_slow stops again at 0.25 ns
-------------------------------------

In the signoff run on d6f09b1 (merged fingers, CMFB switches four times wider) modulator_slow
stopped on 'timestep too small' at 7.235 us at typical, in conversion, after 340836 iterations
(4734 a clock on average, against 2398 in the full run on 2bfbe86). Every modulator_fast run
(0.1 ns ceiling) of the
same signoff run ran through. Scratch `signoff sim` reruns of the deck on the same circuit, three
sharing the machine with the signoff run:

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - 0.2 ns ceiling, trapezoidal
     - ran through: 0.422 mW, DC error 0.39 mV, ready at 4.85 us; 2673 iterations and 25.2 CPU s a
       clock, 76 CPU minutes
   * - gear, 0.25 ns
     - ran through: 0.431 mW, DC error 1.15 mV, ready at 4.55 us; 2981 iterations and 28.3 CPU s
       a clock, 86 CPU minutes
   * - chgtol 1e-14, 0.25 ns
     - ran through: 0.434 mW, DC error 1.54 mV, ready at 4.55 us; 3406 iterations and 33.0 CPU s
       a clock, 100 CPU minutes

modulator_slow now caps its step at 0.2 ns, the cheapest setting that ran through. As with the
0.1 ns of the fast-speed decks, this is a setting shown on one full run, not a cure in the circuit.

A first bench for C1's settling
-------------------------------

Design review R2 asks for C1's right plate against x as p2e falls, at a full-scale input. A first
bench held the first integrator in conversion with its code at 32, its feedback tied to one sign,
a full-scale DC input, and a state short every fourth clock to restart y1 from zero (scratch
signoff sim run at slow). The integrator overloaded: x's common mode fell to 0.3 V, y1 reached
-0.45 V within one transfer, and C1's plate sat up to 274 mV off x as p2e fell. The figure therefore said nothing about C1's switch, and the bench
was dropped. Cause: with the feedback held at one sign, each transfer adds 0.2 V to y1, so the
loop leaves its range within two clocks and the ramps no longer complete. A variant inside the
closed loop is next (signoff/pending, c1_settling_bench).

Overshoot before trim, read before the array switches
-----------------------------------------------------

untrimmed_mv used to be the x difference 0.1 ns before the correction strobe (corr) crossed
mid-supply. It was expected to read low, on the assumption that the sources still ran for about
0.3 ns after that instant. A `signoff sim` run of the calibration bench at typical (extracted core,
on f982f58, whose decks write the simulator's own time points) shows a different order in every
settled transfer:

- trip rises, and on falls 0.068 ns later (0.082 ns on the same points resampled to 100 ps);
- as on falls the cascode gates swing, and the x difference rises by a further 9 mV in 90 ps,
  twice as fast as the ramp, then relaxes;
- corr crosses mid-supply 0.27 ns after on, with a 0.45 ns rise (10 to 90%);
- the array's fall runs from about 0.12 to 0.34 ns after that crossing, 95 mV in all, and the x
  difference then recovers by about 30 mV with a 0.2 ns time constant, to -0.35 mV at the end of
  the transfer.

The old reading therefore came after the sources had stopped, and read 67.9 mV on this run, which
still held part of the turn-off jump. The array's fast fall (2.5 mV a code) overstates the step
that it leaves once the outputs have settled. We have not traced the recovery. Its share, about a
third, is close to C3's share of the output node, which C3's switch holds back from a fast step.

untrimmed_mv is now the x difference just before the array's fall, which is found as the steepest
drop after trip. The script refuses a transfer in which on has not fallen by then, or in which x
still rises at more than a tenth of the ramp's slope. correction_mv is the step from that point to
the end of the transfer (the settled code times the settled step), and lsb_mv is that step per
code. The figures of that run:

.. list-table::
   :header-rows: 1

   * - figure
     - typical
   * - code
     - 38
   * - residual_mv
     - 0.35
   * - untrimmed_mv (old reading, same run)
     - 64.0 (67.9)
   * - correction_mv
     - 64.3
   * - lsb_mv
     - 1.69
   * - trip_to_off_ns
     - 0.068

The step per code agrees with the search's last reversals, whose transfers end at about 1.3 mV at
code 37 and -0.4 mV at code 38. It is 1.69 mV, not the 2.2 mV of VDD C_unit / 700 fF that the array's
range was sized on, so the range at typical is about 106 mV against 64 mV of overshoot. The new
reading still holds the part of the turn-off jump that has not relaxed when the array switches,
about 2 mV at typical (a single-pole estimate with the recovery's time constant). The slow and fast
corners, calibration_second and calibration_slow_speed have not been run with the new script.

Output common mode against vcm in the whole modulator
-----------------------------------------------------

With the common mode judged against vcm, modulator_fast prints no ready_us at slow or at typical
(`signoff sim` runs on 78233de, extracted core, figures from the modulator_run of 76631c9).
Figures over the 128-clock record:

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - typical
   * - y1_cm_error_mv, y2_cm_error_mv
     - -2.3, -0.02
     - -26.3, -23.2
   * - y1_cm_scatter_mv, y2_cm_scatter_mv
     - 13.1, 17.4
     - 5.9, 2.4
   * - vcas_p_mean_v, vcas_n_mean_v
     - 0.400, 0.721
     - 0.610, 0.642
   * - vcas_p_swing_mv, vcas_n_swing_mv
     - 9.7, 9.1
     - 9.3, 9.3
   * - p_slope_bottom_mv_ns, p_slope_top_mv_ns
     - 45.7, 38.9
     - 45.0, 46.8
   * - n_slope_bottom_mv_ns, n_slope_top_mv_ns
     - 39.5, 44.4
     - 47.9, 49.9

At typical both outputs sit about 25 mV below vcm, twice the 12.6 mV that cmfb_step reads there,
so the CMFB switches' channel charge does not account for all of it; we have not traced the rest.
At slow the means are close to vcm but the scatter leaves the band. There the p source's slope at
the bottom window varies from 38 to 49 mV/ns from ramp to ramp and follows the CMFB state (vbpc1 at
the ramp's start, correlation -0.96 over the record), so the p current moves with every CMFB
update. No fix is in this change.

Why a long step across the detector's flip stops the run
--------------------------------------------------------

The calibration bench with its step ceiling raised from 0.1 ns to 1 ns ran through at typical and
slow, but stopped at the fast corner on 'timestep too small' at 0.9575 us (scratch signoff sim
runs on the extracted core with the steered sources). We reran the stopping deck with every node
saved from 0.90 us. The ramp runs at the 1 ns ceiling, because the x nodes and the outputs move in
straight lines and the detector's inner nodes carry less charge than chgtol. In the last accepted
step (0.71 ns) stage2 fell from 1.28 to 0.98 V. The next attempt, 0.71 ns across stage3, trip and
on, failed to converge, and so did every retry after it, cut by eight each time down to 1e-20 s.

The same deck stopped at 0.9576 us instead of 1.55 us took the same 11802 accepted points, and from
the same last point it took one 66 ps step that converged. A 66 ps step converges there, but after
the failed 0.71 ns attempt retries of 89 ps, 11 ps and less do not. The PSP devices are OSDI
models, and ngspice loads an OSDI device at the last Newton iterate; the built-in models predict
their terminal voltages from the accepted points when a time point starts. After a failed attempt
every retry therefore starts from the diverged iterate of the attempt before it. The trigger is in
the circuit (a regenerative flip inside one long step, invisible to the truncation error), the
stop is in the simulator, and no circuit node lacks a DC path.

A step ceiling short enough for Newton to follow the flip is therefore the cure we keep: 0.1 ns in
the fast-speed decks and 0.2 ns in modulator_slow. Raising it to 1 ns would save 11 to 15% of the
iterations a clock on the same circuit (1929 against 2174 at typical, 1845 against 2170 at slow).

Charge sources that take no charge from their bias lines
--------------------------------------------------------

Each charge source was switched at its cascode gate, which swung between the far supply and vcas.
Every turn-on pulled the cascode gate node (about 11 fF of extracted wiring and 25 to 35 fF of
gate) to vcas, and that charge, 20 to 27 fC a source, came out of the vcas line. With two sources
and two sinks on one bias cell the replicas left their design point: vcas_p sat about 40 mV above
its quiet level and vcas_n about 30 mV below, and the current followed.

The new bench source_shared shows it without the whole modulator. The four sources share one bias
cell and are preset and switched as in the two integrators for eight clocks at 40 MHz. A stand-in
for the detector stops each pair at a differential output of -0.1 V and +0.4 V on alternate clocks.
The bench prints the mean shift of each line over the last two clocks from its quiet level, its
largest swing within a clock, and the slopes in the windows at VDD/2 -+ 0.09 V that modulator_run
uses. It costs about 96000 Newton iterations on 44 MOS devices.

The cascode gates are now static and the current is steered below the cascode:

- In the p source a PMOS passes the current to the output while on_b is low, and an NMOS on the
  same gate dumps it to vss while on_b is high. The n sink is the mirror image on on.
- The current device and its cascode conduct at all times, so neither vg nor vcas gives or takes
  charge when the source switches. One gate drives both switches, so one of them always conducts
  and the steer node never leaves the cascode without a path.
- The output switches are sized for their drop at the far end of the range. In a scratch DC run
  of the schematic at the slow corner the p switch drops 43 mV at VDD/2 + 0.22 V and the cascode
  keeps 0.16 V across it.
- The dummy that gave back the gate charge of the p current device is gone, since that device no
  longer switches.

The figures below are from `signoff sim signoff/duiramp.toml source_shared` at each corner, with
both sources simulated from their extracted layout and the bias cell and gates from the schematic.
Before is the tree at 36b9303, with the cascode-gate switching. After is the tree at 55b383c.

.. list-table::
   :header-rows: 1

   * - figure
     - typ before
     - typ after
     - slow before
     - slow after
     - fast before
     - fast after
   * - vcas_p_shift_mv
     - +40.1
     - +0.02
     - +41.9
     - +0.03
     - +35.8
     - +0.01
   * - vcas_n_shift_mv
     - -31.5
     - -0.01
     - -35.9
     - -0.01
     - -27.5
     - -0.00
   * - vcas_p_swing_mv, vcas_n_swing_mv
     - 10.8, 9.7
     - 3.3, 2.0
     - 10.9, 9.5
     - 3.0, 1.7
     - 10.3, 9.8
     - 3.6, 2.3
   * - slope_p_bottom_mv_ns, slope_p_top_mv_ns
     - 48.7, 47.8
     - 53.8, 52.3
     - 40.3, 39.4
     - 44.1, 43.6
     - 56.9, 55.9
     - 63.2, 61.5
   * - slope_n_bottom_mv_ns, slope_n_top_mv_ns
     - 55.3, 56.5
     - 54.0, 55.2
     - 44.1, 44.8
     - 44.1, 44.4
     - 68.3, 70.0
     - 65.6, 67.4

The before shifts at the slow corner match what modulator_fast read through conversion there (+42
and -36 mV), so the bench stands in for the modulator on this effect. We take the swing that
remains to come from the steer node, which moves by the output level at every switching, through
the cascode's overlap capacitance. It returns within the clock. The p slope now matches the n slope at every
corner, and bottom and top differ by 3% at most.

The row source_bias_shift holds the larger of the two shifts to 5 mV. A scratch DC run of the
schematic sources at the slow corner moved the p current by 0.19% for each millivolt on vcas_p and
the n current by 0.15% for each millivolt on vcas_n. 5 mV is then about 1%, inside the 2.6% that the
p source has above its 36.4 uA row at that corner.

source_ramp on the extracted sources, before (36b9303) and after (55b383c):

- slope_p_mv_ns reads 48.4, 29.0 and 56.2 before and 53.1, 43.9 and 62.4 after (typ, slow,
  fast). slope_n_mv_ns reads 55.2, 44.7 and 67.5 before and 54.7, 44.3 and 66.5 after.
- The spike on the p gate at turn-on fell from 16 to 25 mV to under 2 mV, and the common-mode
  drift over the first 0.4 V of the ramp from -23 to -45 mV to -1.3 to -12.9 mV.
- Turn-off is now timed from the earlier of the two enable edges, because the p source stops on
  on_b, which leads on. It reads 0.061, 0.098 and 0.043 ns after, against 0.100, 0.150 and 0.075 ns
  from the fall of on before.
- In the integrator the p source now stops on on_b. ramp_timing prints that edge as
  trip_to_off_b_ns, 0.188 ns at the slow corner (signoff sim on c96a087, schematic ramp_control),
  within the phase budget's 0.3 ns, while its row reads the fall of on (0.119 ns).
- The preset figures did not move: preset_err_mv 1.53, 8.19 and 1.76 after against 1.52, 10.1 and
  1.75, and the preset steps within 0.2 mV.

The new row source_ramp_slope asks the p slope for a ramp of at most 8.5 ns over VDD/4 + 0.11 V,
44.7 mV/ns at 1.08 V. The slow corner reads 43.9, so the ramp there takes 8.66 ns, 0.16 ns of the
phase budget's 1.1 ns margin. The row stands in signoff/pending, since more charge current has to
come from the bias.

Each source now draws its current at all times instead of only while it ramps. We have not rerun
the whole modulator. At most that adds 160 uA at the fast speed (0.19 mW at 1.2 V) and 40 uA at the
slow speed (0.05 mW), against the 0.609 and 0.422 mW that modulator_fast and modulator_slow read at
typical in the README's run and the limits of 1.2 and 0.6 mW.

CMFB top-plate switches with their wells on the plates
------------------------------------------------------

With all sixteen CMFB switches at 1.2/2.4 um, cmfb_step settled 12.6 mV below vcm at typical and
19.7 mV below at fast (see "Wider CMFB switches"). The top-plate switches, between the refresh
capacitors and vbref or vbpc, work 0.37 to 0.59 V below VDD. There the NMOS conducts only at the
slow corner, and a PMOS with its well on VDD loses much of its overdrive to the body effect (see
"The CMFB kick and the common-mode error at the slow corner"), so the gates had to be wide, and
their channel charge grew with the width.

The eight top-plate switches (xm5 to xm8, xm13 to xm16) are now a 3.6 um PMOS with its bulk tied to
its own plate and a minimum 0.3 um NMOS. Without the body effect the pair measures 46 kOhm at vbref
at the slow corner (operating point, 5 mV across it), about 1 ns on the plate, and 1.4 kOhm at
typical. The two PMOS of a plate share one n-well, which we estimate at 4 fF on each plate (xw4,
xw5). The bottom-plate switches at mid-supply keep 1.2/2.4 um. In hold vbpc rises above the plate by
at most 70 mV, and by 220 mV with the kick of cmfb_step, too little to open a junction.

cmfb_step after the change (`signoff sim` runs on ee31ee7, extracted core with the CMFB from its
schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - settle_clocks
     - kick_mv
     - cm_peak_mv
     - cm_error_mv
   * - typ
     - 6
     - 167.2
     - 146.7
     - -7.5
   * - slow
     - 5
     - 171.6
     - 138.6
     - +3.5
   * - fast
     - 6
     - 162.7
     - 151.8
     - -6.9

Of the 25 transfers after the kick, the one closest to the band edge is 8.3 mV below vcm at typical.
To see what the remaining error is made of, we reran the same deck with the CMFB plates and vbref
saved (scratch ngspice runs, same circuit) and split the common mode at the end of each transfer,
over the last ten clocks, into the terms below. Each term is given with the sign it takes in the
common mode, and the last three rows add up to the first.

.. list-table::
   :header-rows: 1

   * - term, mV
     - typ
     - slow
     - fast
   * - output common mode against vcm
     - -7.6
     - +4.6
     - -7.1
   * - refresh capacitor voltage against vbref - vcm, before the share
     - -0.02
     - +0.62
     - -0.01
   * - plates against their nodes, bottom to the outputs and top to vbpc
     - 0.00
     - +0.86
     - 0.00
   * - refresh capacitor voltage against vbref - vcm, at the end of the transfer
     - -4.2
     - +4.2
     - +3.5
   * - vbpc against vbref
     - -3.4
     - -0.5
     - -10.5

The refresh switches' charge no longer shows: the refreshed capacitors hold vbref - vcm to within
0.02 mV at typical and fast and 0.6 mV at slow, where the plates still lag by 0.9 mV. What remains
is the charge that vbpc gains or loses each clock outside the share, which the refresh capacitors
pay back as a change of their voltage, and the gate offset that the p source needs to match the n
sink. The first holds the share switches' charge left on vbpc as they open and the coupling of the p
source's own switching; we have not split it further. Both are offsets on vbpc that loop gain does
not divide.

The bench is also shorter. In the same `signoff sim` runs the common mode comes back from reset
within 10 mV of vcm by clock 17 (fast), 19 (typical) and 25 (slow), so the kick now falls at clock
30 instead of 40, and the record ends at 1.4 us instead of 2.3 us. That leaves 25 transfers after
the kick, which covers 6 clocks of settling, the 16 that duiramp.cmfb_run asks for and 3 to spare.
The run takes 56 clocks instead of 92, about 340 CPU seconds at 6.0 to 6.1 s a clock.

The common mode at the slow speed
---------------------------------

Design review D2 found y1's common mode 45 mV below vcm in modulator_slow at the fast corner with
the old switches. We ran cmfb_step at the slow speed as a scratch deck (10 MHz, speed tied low,
supply ramp and reset over 0.8 and 1.2 us, kick 7 ns into the hold phase of clock 30, record to
5.6 us, 0.25 ns step ceiling), with the new switches and the same nodes saved. Over the last 16
transfers the common mode sits 10.0 mV below vcm at typical, 1.3 mV below at slow and 10.9 mV below
at fast, so duiramp.cmfb_run gives no figure at typical and fast (5 clocks at slow). The split at
the end of the transfer, with the fast speed beside it:

.. list-table::
   :header-rows: 1

   * - term, mV
     - typ, fast speed
     - typ, slow speed
     - fast, fast speed
     - fast, slow speed
   * - output common mode against vcm
     - -7.6
     - -10.2
     - -7.1
     - -10.9
   * - refresh capacitor voltage against vbref - vcm, at the end of the transfer
     - -4.2
     - -5.0
     - +3.5
     - +4.8
   * - vbpc against vbref
     - -3.4
     - -5.1
     - -10.5
     - -15.7
   * - vbpc change over the hold, with the output common mode's change over the hold
     - 0.47 with 1.23
     - 0.16 with 0.31
     - 0.68 with 1.93
     - 0.47 with 1.23

The hold is four times longer at the slow speed, but vbpc moves over it only with the outputs,
through the sense capacitors (0.35 to 0.52 of their change). Any leakage of the floating vbpc stays
below 0.05 mV a hold and is not the cause. The capacitors, and so the share per clock, are the same
at both speeds, and the capacitor term grows by only 0.8 and 1.3 mV. Most of the difference is the
gate offset, which grows by 1.7 mV at typical and 5.2 mV at fast.

At the fast corner the gate offset follows the p source's mismatch against the n sink. With the
source's gate held at vbref and its output at mid-supply (operating point, extracted sources,
schematic bias), the p source delivers 4.3% less than the n sink at the fast speed and 8.0% less at
the slow speed, and its current moves by 5.9 and 2.0 uA for 10 mV of gate voltage. That asks for 3.5
and 5.0 mV of gate offset. While the p source ramps, vbpc sits 2.0 mV (fast speed) and 6.5 mV (slow
speed) below vbref, and the source's turn-off at the end of its ramp steps vbpc down by another 6.9
and 7.9 mV before the transfer ends. At typical the static mismatch is smaller (1.2% and 3.3%), and
vbpc sits 4.7 and 4.2 mV above vbref while the source ramps.

A mend therefore belongs to the p source against the n sink at the slow speed, not to the CMFB
switches. modulator_slow was not rerun with the new switches. These runs used the sources that
were switched at their cascode gates. The steered sources (see "Charge sources that take no charge
from their bias lines") have no turn-off step on vbpc and a different p-to-n ratio, and the slow-speed
deck has not been run on them.

The CMFB and calibration with the steered sources
-------------------------------------------------

The two changes above were made apart, the CMFB switches on the sources switched at their cascode
gates. On the tree that holds both (`signoff sim` runs of cmfb_step and calibration on 4724f40,
extracted core with the schematic CMFB) cmfb_step reads:

.. list-table::
   :header-rows: 1

   * - corner
     - settle_clocks
     - kick_mv
     - cm_error_mv
   * - typ
     - 4
     - 164.6
     - +0.08
   * - slow
     - 4
     - 168.9
     - +9.2
   * - fast
     - 4
     - 160.2
     - +4.7

The error has moved up by 7.6 mV at typical, 5.7 mV at slow and 11.6 mV at fast, so the steered p
source now delivers more than the n sink with its gate at vbref, and the CMFB raises vbpc to hold it
back. At slow the common mode settles only 0.8 mV inside the band. Centring it means trimming the p
source's replica against the n sink's, which we have not done yet.

The calibration bench on the same tree:

.. list-table::
   :header-rows: 1

   * - corner
     - residual_mv
     - code
     - untrimmed_mv
     - lsb_mv
     - timeouts
   * - typ
     - 1.28
     - 34
     - 58.3
     - 1.68
     - 0
   * - slow
     - 2.66
     - 23
     - 45.7
     - 1.87
     - 6
   * - fast
     - 0.28
     - 41
     - 74.2
     - 1.81
     - 0

The overshoot before trim is lower than with the old sources (67.9 mV at typical). We have not
split the drop between the sources' turn-off, which is now a steered current rather than a cascode
gate pulled to the rail, and the slopes. The residual at slow rose from 1.46 to 2.66 mV, still
within one array step of zero, which is what the search's last reversal can leave. All searches
settled in 28 or 29 clocks.

The output common mode's scatter at the slow corner
---------------------------------------------------

With the steered sources and the new CMFB switches, modulator_fast in the CI-style run on 4724f40
(extracted core) still prints no ready_us at the slow corner. The bias lines are quiet now: through
conversion vcas_p averages 0.3585 V and vcas_n 0.7574 V against bias_op's quiet 0.359 and 0.757 V,
with 2.8 and 1.4 mV of swing within a clock. The mean of y1's common mode is 0.5 mV below vcm, but
it scatters from clock to clock between -12.5 and +14.5 mV about vcm (5.6 mV rms), so it never
stays in the 10 mV band.

We fitted y1's common mode at the end of each of the 128 transfers of the record against the
transfer's differential step, by least squares in a scratch script (not in the repository) on that
run's waveforms. At slow it follows the step: 3.6 mV - 22 mV/V times the step - 44 mV/V times its size, with
2.7 mV rms left (correlation -0.80 with the step). The ramps of a long transfer run longer, and over
a ramp the two outputs do not move at the same rate: the p source's slope falls from 45.6 mV/ns at
the bottom of the range to 36.5 at the top, while the n sink's rises from 39.7 to 44.1. At 1.08 V
the current devices run out of drain-source voltage at the far end of the range, and the CMFB,
which updates once a clock from the mean, cannot follow a disturbance that changes sign with the
signal. At typical the same fit gives -19 and +20 mV/V with 1.4 mV rms left (scatter -11.4 to +3.6
mV about vcm, ready at 4.11 us), at fast -27 and +33 mV/V (ready at 1.16 us).

The cure belongs to the sources' output resistance at the slow corner (a longer cascode or more
headroom across it), not to the CMFB. startup stays open in signoff/pending.

A planted fault that gave no figure
-----------------------------------

array_strap_swapped straps the positive output's array like the negative one's, so the correction
moves the common mode and leaves the overshoot. Two changes had left the fault with no figure to
judge. First, once calibration_run read the overshoot before trim from the strobed transfers, a
record with no strobe in its settled clocks stopped the script, and residual_overshoot got no value
at all (CI on a73c84b). The array's own figures (untrimmed_mv, correction_mv, lsb_mv) are now left
out with the reason on their own, and the residual is printed: 35.5 mV at typical on the faulty
tree. Second, the shortened calibration deck ended at 1.55 us, and with the fault the search at
the slow corner wandered until clock 38 and was frozen for only 12 clocks (CI-style run on 4724f40,
where typical and fast read 42.1 and 33.2 mV). The deck now runs to 1.8 us, which costs ten clocks
a run.

source_shared without a detector stand-in
------------------------------------------

source_shared first ended each ramp with a behavioural comparator on the output difference, in
place of the detector. The enables are now timed (5 ns and 10 ns ramps on alternate clocks), and
the figures moved by at most 0.006 mV: bias_shift_mv reads 0.022, 0.026 and 0.017 mV (typ, slow,
fast; `signoff sim` runs on 519e12c, extracted sources, schematic bias). The operating point still
needs ngspice's transient fallback with either deck, which we have not traced.

Hold repair of the routed calibration logic
-------------------------------------------

The first run of the calibration logic through the stock flow stopped in clock-tree synthesis with
RSZ-0060 (maximum buffer count). The SDC applied its 0.25 ns clock uncertainty to hold as well as
setup, and the flow was given a hold margin of 0.1 ns, so 59 endpoints missed hold at the fast
corner and the repair inserted 101 delay cells before it gave up. The two searches' registers and
the synchronisers are short register-to-register paths, which that margin turns into hold misses.
With the margin at 0.03 ns alone the flow finished, with 71 delay cells. The SDC now gives 0.25 ns
of uncertainty for setup and 0.1 ns for hold, with the flow margin at 0.03 ns. The routed block then
needs two delay cells (in the reset and speed synchronisers), and timing reads 0.030 ns of hold
slack at the fast corner and 0.208 ns at the slow one, with the 5% derate.

The Verilator testbench found no fault in the RTL. The search, its timeout and end-stop rules, the
restarts and the sign-to-code edges of both integrators agree with its model in every case.

The model does not track the first integrator
---------------------------------------------

The tracking bench runs the first integrator in a first-order loop, its quantizer deciding the sign
of y1 at the fall of p2e, with a -6 dBFS sine at the input and the code frozen at the model's own
trim. For each of 100 clocks the model steps once from the transistors' y1 and x1 residual, with
the same sampled input, bit and code. At typical (`signoff sim`, code 48) it reads 46.1 mV rms
against 3 mV, with a mean of 46.1 mV, so the error is a steady offset of the model's y1 and not
scatter.

We read the integrator's own transfers from the bench's record and compared them with the model's
terms:

.. list-table::
   :header-rows: 1

   * - term (x difference)
     - integrator
     - model
   * - overshoot before correction
     - 64.2 mV
     - 97.9 mV
   * - x slope at the crossing
     - 41.5 mV/ns
     - 50 mV/ns
   * - overshoot over slope (delay and turn-off)
     - 1.55 ns
     - 1.97 ns
   * - correction a code
     - 1.79 mV
     - 2.04 mV

Both the ramp and the array are measured by the model's decks on 700 fF outputs, while each
output of the integrator carries C2 in series with the x node, C3, the array and the CMFB. The
integrator's slope is 17% and its array step 12% below the model's, which fits a heavier load. The
model's delay and turn-off add up to 1.97 ns (1.30 and 0.67 ns) against 1.55 ns in the integrator.
The turn-off, read from the outputs' movement after a trip that reaches ramp_control through two
inverters, is the likelier term, since ramp_trip_to_off holds it within 0.3 ns. With the model's
overshoot 34 mV high and its correction 12 mV high, its residual sits 22 mV above the
integrator's, which is 47 mV of y1. The cure is in the block parameters: the slopes and the LSB
taken on the integrator's real output load, and the turn-off measured from trip to the sources'
enables as the calibration bench reads it. model_tracking stays open in signoff/pending.

The model's decks then changed in two ways: the ramp follows the sources' measured level crossings
from the ramp start, so their turn-on is no longer read as a slow slope at the bottom of the range,
and the turn-off is read from a ramp tripped near mid-range. The model's own trim moved from code 48
to 34, where the calibration bench settles at about 35. With those decks the tracking bench read
2.61 mV rms at typical (mean +2.50 mV), 71.9 mV at slow and 9.2 mV at fast (`signoff sim` on the
merged tree, codes 34, 34 and 38). At slow the transistors timed out on four transfers with y1
from -0.20 to +0.30 V and the model did not, so the error reaches 380 mV on those clocks. At fast
the model sits a steady 9.2 mV below the integrator. The slopes and the LSB are still taken on
700 fF outputs rather than on the integrator's own output load, which is the next change to try.

The model's decks on the integrator's own load
----------------------------------------------

The sources deck and the array deck are gone from the model's parameters. One deck
(duiramp/block_parameters.py, INTEGRATOR) runs the first integrator's own cells as
benches/tracking.sp instantiates them, with levels in place of the logic, the quantizer and the sine,
and reads the ramp, the turn-off and the array step on the integrator's real output load.

- The whole circuit's operating point does not converge, and from a supply ramp the bias lines'
  picofarads take microseconds. Switches hold the bias lines and the CMFB gate on the bias's own
  operating levels (a 24-device deck) through the first reset and then open.
- One transfer at code 32 after the reset brings the x nodes' common mode down from vcmx (0.675 V)
  towards where conversion holds it (0.647 V on the tracking bench at slow). It reads 0.663 to
  0.653 V over the transfers that follow. The ramp depends on it: with the bias lines released at
  10 ns, vcmx sagged to 0.63 V and the ramp ran later than on the tracking bench.
- The ramp tables come from one transfer that runs through the range, as far as both outputs ramp
  before its trip or its phase ends. That transfer takes one step of the input, as conversion does.
  Two steps at code 0 start x lower and ramp faster at the top, and with such a table the slow
  record of the tracking bench, judged again offline, read 19.6 mV rms instead of 7.1. At the slow speed one step trips
  early in the 45 ns window, so a step at code 0 comes first there.
- Four transfers tripped near mid-range, at either bit and at codes 0 and 32, give the turn-off and
  the array step as the least-squares pair with which the model's own step, through the detector
  delay table, ends each of them where the transistors read y. At the slow corner x crosses zero
  up to 17 mV of y away from where the charge balances, since C1 joins x late, and after the trip
  C1 and the detector's recovery still move y. The turn-off so comes out at -0.44 ns at slow.
- The array's step comes about 1.1 ns after the trip at slow (0.66 at typical, 0.45 at fast). A trip
  in the last nanosecond before y is read leaves the step unmade, which the tracking bench showed at
  slow as y1 80 mV above the model on every transfer with a target above 0.11 V. The model now
  applies the step in proportion to how much of it is made by the read, 2% of a period before the
  transfer phase ends (correction_made in duiramp/model.py).
- The ramp window starts at the shortest preset-to-ramp delay of those transfers. After an
  overshoot left uncorrected at code 0 the detector falls back late and arms the ramp up to 0.3 ns
  later, which the trimmed loop does not see.

The deck costs 9.3 to 9.8 million device-iterations at the fast speed and 13.2 to 14.1 million at the
slow speed (512 MOS devices). On the integrator's load the slopes at slow run from 38 to 33 mV/ns (p)
and 36 to 41 mV/ns (n) over the range, against 44 on 700 fF, and the array step is 1.69 mV against
1.94.

.. list-table::
   :header-rows: 1

   * - corner
     - model_tracking before
     - after
     - model code before
     - after
     - logic's code
   * - slow
     - 50.2 mV
     - 7.13 mV
     - 35.5
     - 20.5
     - 23.5
   * - typical
     - 12.0 mV
     - 1.67 mV
     - 34.5
     - 32.5
     - 32.5
   * - fast
     - 2.33 mV
     - 2.02 mV
     - 36.5
     - 35.5
     - 37.5

At slow the errors left are about -10 mV on transfers with targets below -0.08 V and +10 to +20 mV
on those between +0.08 and +0.11 V, where the trip comes close to the read. The model's offset does
not yet depend on the level at which x crosses zero.

The model's SNDR at the fast speed then falls to 46.3 dB at the slow corner (67.5 dB at typical and
65.6 dB at fast), so sndr_fast is missed there. In the modulator y1 reaches 0.29 V, and at 1.08 V the
sources cannot carry the outputs that far and still leave the array's step time before the read.
With the window 5 ns longer the same parameters read 67.5 dB, and without the step's timing 54.9
dB. The transistors show the same on the tracking bench, so the earlier 67.7 dB was the model's
optimism at 700 fF. The slow speed reads 68.0, 67.9 and 66.3 dB (slow, typical, fast).

Spectrum of the model without a window
--------------------------------------

The first SNDR code took the bitstream's spectrum without a window, since the tone is coherent. An
ideal loop then read anywhere from 45 to 70 dB at -6 dBFS, depending on a DC offset of 1 mV or
input noise of 0.1 mV, with the excess spread flat over the band. The shaped quantization noise is
not periodic in the record, and the leakage of the rectangular window from near fs/2 fills the
band. The spectrum now goes through a periodic Hann window, the tone is read from its bin and the
two beside it, and the bin next to DC is left out with DC. The ideal loop reads 68.5 to 70.7 dB
over four tones and small offsets, and the test takes the mean of four tones (69.5 to 70.5 dB).

Detector input capacitance and k
--------------------------------

The model's decks measure the detector's differential input capacitance at its balance point
(ac at 10 MHz, loaded by the sign latch and ramp_control): 150 fF at typical, against the 22 fF
that the x node has left for it besides the 568 fF MIM and the 8 fF wire estimate in the first
integrator. The preamp's input pair (40 um by 0.25 um) and its Miller capacitance at a gain of 5
make up most of it. With it, k = 2 C2 / (C1 + C2 + Cx) is about 0.93 rather than 1, so the x node
sees 7% less of each output step than the architecture assumes. Overshoot and correction scale
alike, so calibration is unaffected, but the detector's pre-roll and the x-node overshoot shrink
by the same 7%. The circuits are unchanged; the model uses the measured value.

A planted fault that kills the model's loop
-------------------------------------------

The charge-leg fault (the fast-speed leg of the bias's charge reference drawn at a third of its
width) takes about 43% off the fast-speed current. At typical and fast the model's ramps time out
and its SNDR falls to 36.0 and 43.4 dB. At slow every ramp times out, the bitstream holds nothing
on the tone's bin, and the spectrum code refused the record, so model_fast stopped there with an
error, which is no catch. A stream that holds no tone is a valid result of a dead loop, so the bench
now prints it as -200 dB, the floor that stands for minus infinity, with its reason on stderr. The
source deck's first ramp also runs to 30 ns (120 ns in the slow speed), so that a source at half its
current still crosses every level. Narrower slips were not caught everywhere: the leg at 2 um read
66.7 dB at fast and at 1.5 um 67.3 dB, because the fast corner keeps the most current.

Since the fast-speed leg grew to 5 uA (four 1 um units), a leg drawn 1 um wide takes about half of
the current (source_current at typical, 53.9 to 25.6 uA), and the model's integrator deck stops,
since the outputs share too little of the ramp to read its tables. signoff does not count a run
that gives no value as a catch, so the fault now draws the leg 3 um wide, as it was before it grew:
53.9 to 45.0 uA, which source_current still accepts, and model_fast reads 44.5 dB at the slow
corner (67.5 and 67.7 dB at typical and fast; signoff sim with the patch applied to 5d71675). At
2 um it read 65.9 dB at fast and stopped at typical and slow (on a tree with C1's switches as
transmission gates).

Residual under mismatch
-----------------------

Three fixed-seed calibration samples a corner read up to 4.71 mV against 3. Two terms were left in
the residual. The sign latch read the preamp directly, so its 5.5 mV rms offset stayed at x divided
by a gain of about 5. The search also froze on whichever code of its final pair the fourth reversal
fell on, up to one LSB (2.4 mV at 1.32 V) away from the balance. The figure held the detector's
static offset as well, which only moves the modulator's offset and which calibration cannot see.

- The search now ends on the lower code of its final pair, whose sign is known to be positive, and
  adds a half-LSB unit (rtl/code_search.sv, bh in the array). The residual left by the search is
  within half an LSB.
- The calibration benches read the residual at the sign latch's inputs, divided by the gain of a
  copy of the detector held at vcmx (benches/detector_gain.inc), so it is taken against the
  detector's own balance point. The x difference and the static offset are printed apart
  (x_residual_mv, static_offset_mv).
- With the half step and the old detector the calibration bench read 0.35 mV at typical on the
  schematic (code 24.5), and 1.45 and 1.65 mV in two fixed-seed samples, where the latch offset
  over the preamp gain of 5.1 is most of the figure (`signoff sim ... calibration --corner typ
  --schematic` with a scratch array holding the half unit).

Correction array from unit cells
--------------------------------

The array is now 63 equal units and a half step, each unit two MIMs in series, drawn as two rows
of 33 columns about a TopMetal1 output bus with a ring of dummies. Four things failed on the way.

- Units of two 1.305 um MIMs stepped 2.63 mV at typical, against 2.21 mV for the scaled array
  before (array_lsb, extracted, typical). The drawn unit couples about 0.65 fF from the output to
  its mid node besides its 1.38 fF in series, and the array loaded the output with 133 fF instead
  of 95 fF. We went to the smallest MIM that the kit allows. 1.14 um failed MIM.f (at least
  1.30 um2 a device), so the unit MIM is 1.145 um, which steps 2.20 mV at typical and loads the
  output with 113 fF.
- layout/merge_fingers.py refused the extraction. The half step's three bleeders all have plateh
  as their source, and bleeder() wrote their drains as undrawn, so one extracted device matched
  two records. bleeder() now records the mid node that it bleeds.
- hm2's bleeder found no free riser in the driver row under the half step, where the units'
  risers come down. It sits under b4's columns, which costs hm2 about 23 um of Metal2 track. The
  extracted half step still reads 0.52 to 0.55 LSB.
- The first counted deck read a flat output on the negative strap. Its plates follow the code only
  between strobes, so with the strobe held high they all stayed low. That array now has a strobe
  line of its own, held idle while the codes are counted.

The worst step is the one from 31 to 32, 0.62 of the mean at typical (dnl_lsb 0.37 to 0.39 over
the corners). Per unit, b5 comes out 0.6% below the mean, b0 4% below and b1 5% above. b1, b3
and b4 have their Metal4 joins under the bus, where they couple the output to their mid nodes.
Moving every join out beside the bus made it worse (dnl_lsb 0.46 at typical, the same deck on the
merged extraction), since b5 then stood further below the rest, so we kept the joins under the
bus. b5's shortfall comes from its 68 um join and the end columns, and balancing the joins is
still open.

Sign stage and the detector's offset
------------------------------------

The sign latch read the preamp outputs directly, so its 5.5 mV rms offset reached x over a gain of
only 4 to 5. A second resistively loaded pair now takes the preamp outputs and feeds the latch
alone, and the trip path still starts from the preamp outputs (pren, prep). The subcircuit keeps its
ports, with outp and outn now the sign stage's outputs. We met these on the way:

- A larger pair slows the trip path. With the sign stage (16 um by 0.25 um), the input pair
  doubled to 80 um by 0.25 um and the preamp loads 2 um wide, the schematic's delay at slow, 85 C
  went from 1.04 to 1.26 ns (detector_delay). The sign stage's gates took 0.09 ns of it, the pair
  0.11 ns and the wider rppd 0.03 ns. A drawn step between (8 um by 0.25 um sign pair, 90 uA in
  the preamp) read 1.51 ns extracted. The second stage's tail went from 20 to 40 uA, since stage2
  slews into its wiring, which brought that cell to 1.28 ns. The sign pair is now 8 um by 0.5 um,
  which halves its gate-drain overlap on the preamp outputs against 16 um by 0.25 um, and the
  preamp runs at 80 uA to leave room in the power rows. The drawn cell reads 1.34 and 1.42 ns at
  slow, -40 and 85 C.
- The preamp gain falls to 4.3 at the fast corner (hot, bcs resistors), against 7.1 at slow. With
  a 21 kohm sign load the gain to the latch was only 13 there, and the offset bench read 2.23 mV
  rms over 16 draws on the schematic, of which 1.46 mV came after the preamp. The sign loads are
  now 31 kohm.
- The first layout put the sign stage at the far right, so pren and prep ran across the whole
  cell on neighbouring tracks: 15.6 fF between them, which counts twice for a differential
  signal. The sign stage now sits left of the pair and a spare track separates pren from prep
  (2.7 fF).
- ABBA ABBA with a dummy at each end put only A quarters (pren) beside the dummies, 11.5 fF of
  pren to vss against 5.2 fF on prep. The pair is drawn ABBA BAAB, which keeps the common
  centroid and gives each half one quarter beside a dummy.
- The outputs of the preamp loads are at the lower ends of the resistors, beside the channel.
  Before, outn came down a riser the length of its resistor.
- The larger pair raises the detector's differential input capacitance from 150 to 252 fF at
  typical (the model's input deck on the extracted cell). The model reads the measured value, but
  k and the x-node overshoot shrink further than the 7% noted above, and the whole-circuit rows
  have not been rerun on this cell.

C1 does not settle before p2e falls at the slow corner
------------------------------------------------------

benches/c1_settling.sp runs the extracted first integrator in a first-order loop at 15/16 of full
scale (+0.375 V), with the code that the co-simulated logic found (25 at the slow corner), and reads
C1's right plates against x at the fall of p2e (`make c1_settling`, 40 conversion transfers).
Finding D8 expected about 4.6 time constants after the last correction. The run shows far fewer:

- C1's time constant is 0.56 ns from the settling tail after the strobe and 0.73 ns from the
  plates' lag behind the x ramp, against the 1.8 kOhm (about 0.37 ns) that input_stage's comment
  gives for the 10 um PMOS.
- The correction comes later as y1 rises, because the p source slows at the top of its range
  (36 to 38 mV/ns a side in this run). A transfer to y1 = +0.17 V strobes 0.60 ns before p2e
  falls, about one time constant, and leaves 30 mV on C1. A transfer to y1 = -1 mV keeps 2.97 ns.
- The transfer that a -1 bit sends from y1 = -14 mV towards +0.19 V crosses zero 1.46 ns before
  p2e falls and times out: it gets no correction, ends at +0.28 V, and the transfer after it
  strobes 0.23 ns before the fall.
- Fitting the strobe time against y1, only transfers ending below about y1 = +11 mV keep five
  time constants.

The charge left on C1 is discarded at the next p1e, so it is an input error of that size in that
clock, and it depends on the signal. A wider switch cannot close it on its own. Five time
constants inside the 0.60 ns would need a time constant of 0.12 ns, about 4.6 times less
resistance. The phase budget has to give the time back instead. Bringing the p source to the
44.7 mV/ns that the budget assumes would give the +0.17 V transfer about 1.3 ns more. A shorter
detector delay helps too, since it reads about 1.5 ns at this run's x slope. The switch has not
been resized.

A trim found cold does not hold hot
-----------------------------------

`make trim_drift` runs the calibration bench at the slow corner at -40 C and forces the code it
settles on into benches/calibration_forced.sp, the same integrator with the logic taken out, at the
slow corner at 85 C. At -40 C the search settled on code 23 with 2.66 mV of residual (45.7 mV of
overshoot before trim, 1.87 mV a code). At 85 C the same code leaves 15.3 mV (14.3 mV on average
over the 16 transfers): the overshoot before trim has grown to 54.8 mV and the array's step has
fallen to 1.72 mV a code, so code 23 corrects only 39.6 mV. The search run at 85 C itself settles
on code 34 with 0.53 mV of residual. The forced deck itself reads 2.09 mV with code 23 at -40 C, against the search's
2.66 mV, so the 12.6 mV between the two temperatures is the drift and not the deck.

The calibration runs only after reset and after a change of speed, so a die that warms after
start-up keeps its cold code. A recalibration when the temperature has moved, or a search that
keeps running in the background on idle transfers, would close it. The specification's 3 mV row
is judged on a fresh calibration at each corner, which this case does not reach.

The first fast clocks after a change of speed time out
------------------------------------------------------

benches/speed_change.sp (`make speed_change`, typical, extracted core) calibrates in the slow
speed, converts +0.2 V for 10 slow clocks (y1 up to 151 mV at the ends of its transfers), and
changes speed and clock to 40 MHz at one rising edge. The sequence works as the architecture
describes: cal_done falls 3 fast clocks after the change, cal rises with it, the integrators hold
their state through the four waiting clocks (y1 near 90 mV, y2 near 60 mV, about 5 mV of x residual
a transfer at code 32), the short at entry clears them, and the search ends 40 clocks after the
change on codes 34 and 34 (14 and 14 in the slow speed), with residuals of 1.48 and 1.64 mV, no
timeout in the search and no cal_error. The 128-clock record after it reads 0.96 mV of DC error.

The three fast clocks before cal_done falls are not clean. The charge current takes about three
clocks to reach its fast-speed value once speed rises: the first fast transfer of each integrator
ramps at 25 to 50 mV/ns differential against about 90 mV/ns three clocks later. That transfer
times out in both integrators (y2 ends at -305 mV), while cal_done still marks the bits as valid.
The calibration does not see it, because cal rises only after these clocks and the short at entry
clears the state. Either cal_done has to fall at the first edge that sees speed change, with the
bits of the clocks before it counted as invalid by the host, or the bias has to switch its charge
current within the first phase. The circuit and the RTL are unchanged.

Slow-speed power after the sign stage
-------------------------------------

The detector with its sign stage, larger preamp tail and 40 uA second stage draws 162 uA at
typical against 103 uA before (bias_op, idet_ua). With two detectors that is 0.14 mW more, and
modulator_slow at typical reads 0.598 mW against the 0.6 mW row in the CI-style run on 3aa34e5.
That figure leaves out the calibration logic, which the benches keep in Icarus, and with it
power_slow fails.

We looked at gating the sign stage off outside calibration. Its gates load the preamp outputs with
more capacitance when it conducts (about 20 fF by hand, two thirds of the 8 um by 0.5 um pair's
gate oxide, not simulated), so the trip path would be slower in calibration than in
conversion, and the overshoot that calibration trims would not be the one in conversion. The sign
stage therefore stays on. Two changes would lower the slow speed's power without touching the
drawn cell: a detector bias that drops at the slow speed, where a transfer has four times the
time, or a preset ladder at half its current in the slow speed. Neither is built.

The first integrator's residual follows the output at the slow corner
---------------------------------------------------------------------

A whole-modulator run at the slow corner with a -6 dBFS sine (fast speed, extracted core, logic
co-simulated, made outside the project's benches) left the first integrator's x difference at the
end of its conversion transfers between +6.2 mV at y1 = -171 mV and -12.7 mV at y1 = +100 mV. The
calibration bench reads the residual at zero input, where y1 stays near zero, so no row saw it.
The tracking bench now calibrates with the logic co-simulated and prints the x difference at the
end of each conversion transfer, and the row residual_conversion holds its largest value to 3 mV.
The first mend below was taken back; its parts run apart led to the one that went in, at the end of
this section.

We traced the fault in scratch copies of benches/c1_settling.sp at the slow corner (calibration,
then a +0.375 V DC input in a first-order loop) with zero-volt sources in series with the p source,
C2, C1's right-plate switch and C3's left-plate switch:

- The p source delivered 32 to 33 uA late in the ramp, against 37.4 uA on the source_current bench.
  The output carried about 480 fF at the start of a ramp and 960 fF after 4 ns.
- C3's current rose from -4 to +8.4 uA over those 4 ns while its right plate reached vcmx through
  its 4.5 kOhm switch. C1's right plate started 113 mV away from x1p, because the preset pulls x1p
  down to 0.47 V, where C1's PMOS switch hardly conducts, and C1 joined x gradually as x1p rose.
- The p slope therefore fell along each ramp, from 47 to 50 mV/ns 2 ns after the start to 33 mV/ns
  before the trip. The slope at the crossing depends on how long the ramp has run, so on the output
  level, while the correction is one code.
- A transfer to y1 = +0.26 V ramped for 9.45 ns and tripped 0.85 ns before p2e fell. The correction
  was not over when C1 was released, and x read +24 to +30 mV at the fall of p2e in every conversion
  transfer. The loop never gave a -1 bit, and y1 crept upwards.

The changes, each tried on the scratch copies or on the tracking bench at the slow corner:

- Transmission gates (an NMOS on p2e beside each PMOS) for C1's switches and C3's switches to vcmx
  left the slope along the ramp as it was (44.7 to 33.8 mV/ns) and x at +36 mV. Not kept.
- A fast-speed charge current 25% higher (the bias replica at 6.25 uA instead of 5 uA) ramped to
  y1 = +0.14 to +0.18 V in 7.2 to 7.8 ns, tripped 2.5 to 3.1 ns before p2e fell, and left x at
  -2.7 to -2.8 mV. On the tracking bench the timeouts were gone, but x still ran from +3.9 mV at
  y1 = -0.12 V to -10.4 mV at y1 = +0.10 V.
- C1's switches into x as bootstrapped switches, on top of the current: x from +3.5 mV at
  y1 = -0.14 V to -2.4 mV at y1 = +0.10 V.
- C3's switches to vcmx three times wider (12 um), on top of both: x flat within 1 mV over the
  range, but at +7.3 to +8.2 mV, because the stand-in that loads y1 in calibration still had its
  4 um switch, so the search trimmed a different load. The stand-in's switch was widened to match,
  and the last three changes together went into 588a05a.

The current came from the bias, which added 5 uA instead of 3.75 uA at the fast speed in both the
charge reference and the p cascode's gate line, with the slow speed's current unchanged. No drawn
cell changed. The extra leg first came as four fingers in the charge reference too, and at the
slow corner ngspice's operating point of source_ramp then settled with vpresetn at 0 V and vcmx at
0.43 V. The upper half in two wider fingers gave the same width and a correct operating point.

With the current alone (signoff sim on the working tree before 588a05a):

- bias_op: 49.5, 54.1 and 57.9 uA a source at the fast speed (slow, typical, fast corners).
- source_ramp: slope_p_mv_ns 58.2, 68.8 and 79.7 on 700 fF, so source_ramp_slope is now met at slow.
- calibration: residual_mv 0.75, 0.75 and 0.88 mV at codes 27.5, 38.5 and 43.5, untrimmed_mv 48.4,
  60.5 and 75.3 mV.
- c1_settling at slow: 1.87 mV left on C1 at y1 = +0.16 V and 4.2 time constants between the
  strobe and the fall of p2e, against 30.4 mV and 1.1 before. No transfer went unstrobed.

With all three changes (signoff sim on the working tree before 588a05a; slow, typical, fast):

- tracking: x_end_max_mv 4.26, 1.44 and 0.62 mV, so residual_conversion is met at typical and
  fast only. At slow x runs from -2.0 to -3.2 mV over y1 from -0.14 to +0.10 V and reaches
  -4.3 mV at y1 = +0.14 V. The calibration bench puts the detector's static offset at -2.0 mV
  there (static_offset_mv), and the search trims against the detector's balance point, so x
  settles near that offset and not at zero. The rest still grows at the top of the range.
  In the slow run the x slope over the last nanosecond before the crossing stays within 40.7 to
  41.5 mV/ns over the range (a scratch script on its waveforms), and the outputs ramp at 44.5 to
  47.3 (p) and 47.9 to 49.5 mV/ns (n) there, where the model's sources deck reads 57 to 59 mV/ns
  on 700 fF. model_tracking reads 30.1, 8.4 and 3.7 mV at codes 38.5, 41.5 and 44.5, where the
  model's own search picks 44.5, 42.5 and 44.5.
- calibration: residual_mv 0.47, 0.41 and 0.09 mV at codes 38.5, 41.5 and 44.5.
- c1_settling at slow: at most 0.26 mV on C1 at the fall of p2e (y1 = +0.18 V), the strobe at least
  1.67 ns before it, and no settling tail above 50 uV to fit. c1_settling_run now prints no time
  constant in that case instead of stopping.
- cmfb_step at slow: settled in 4 clocks, 7.9 mV above vcm.

The tracking bench now runs the logic's search before its 100 clocks, so the model is judged at the
transistors' own code. At the model's own code the residual row would read the model's code error.

The CI-style run on 588a05a (clean clone, empty HOME) confirmed these figures and met startup,
source_ramp_slope and cmfb_settling at the slow corner, but it ended SIGNOFF FAIL. The DC error of
modulator_fast rose at every corner (2.69, 5.02 and 1.92 mV at typical, slow and fast, against
0.96, 2.11 and 1.73 on 3aa34e5), function_mismatch read 10.2 and 10.4 mV at the two slow samples
(5.98 and 1.87 before, limit 10), and cmfb_step at the fast corner no longer stayed in its 10 mV
band (9.3 mV on average, 4 clocks before). In that run's typical waveforms (a scratch script) x1
at the end of the first integrator's transfers averaged -2.0 mV (-2.8 to -1.2 mV), where the
whole-modulator runs outside the project's benches left -0.9 to -0.1 mV on the circuit before the
mend at the same +0.2 V input. The
DC error follows that offset, since x1 at the end of a transfer enters C1's next charge as an input
error, but why the trim left x1 further from zero in conversion is not traced. The mend broke rows
that held, so the bias and the cells are back as they were, and residual_conversion stands in
signoff/pending.

We then ran the mend's parts apart, each with signoff sim on a copy of 6a22013 with only those
cells changed (the current is the bias change above, the bootstrap C1's switches into x, and C3
the 12 um switches to vcmx with their stand-in):

.. list-table::
   :header-rows: 1

   * - parts
     - modulator_fast dc_error_mv, typical
     - slow
     - slow samples 1 and 2
     - tracking x_end_max_mv, slow
     - cmfb_step, fast
   * - none (CI-style run on 9004f39)
     - 0.96
     - 2.11
     - 5.98, 1.87
     - 36.3
     - 4 clocks, +2.4 mV
   * - current
     - 0.77
     - not run
     - not run
     - not run
     - not run
   * - current and bootstrap
     - 0.19
     - 4.44
     - 7.70, 8.49
     - 3.5 (attempt above)
     - no settle_clocks, +11.0 mV
   * - current and C3
     - 1.35
     - 5.02
     - 6.56, 7.31
     - 9.65
     - 4 clocks, +1.5 mV
   * - bootstrap alone
     - not run
     - not run
     - not run
     - 40.7
     - no settle_clocks, +12.1 mV
   * - all three (CI-style run on 588a05a)
     - 2.69
     - 5.02
     - 10.2, 10.4
     - 4.26
     - no settle_clocks, +9.3 mV

The bootstrapped switch is what moves cmfb_step at the fast corner out of its 10 mV band, with or
without the extra current, while the current and C3 leave it at +1.5 mV. At 1.08 V it only pays with the extra current, since on its own the
ramps still trip late in the window. Both runs with the extra current at the slow corner read about
twice the DC error of the circuit without it (4.44 and 5.02 mV against 2.11), and with the bootstrap
and C3 together the mismatch samples pass 10 mV. The current was not run alone at the slow corner,
so its own share is not known. None of the combinations keeps every row, so none was taken in
then.

The current and C3 kept every row that was run, and went in (33cb771). Its CI-style run (clean
clone, empty HOME) met startup and source_ramp_slope at every corner, read residual_conversion
9.65, 2.36 and 0.86 mV (slow, typical, fast), model_tracking 4.10, 2.56 and 2.22 mV, the model's
sndr_fast 68.1, 67.8 and 67.1 dB, and modulator_fast's DC error 5.02, 1.35 and 0.58 mV. It ended
SIGNOFF FAIL only on the planted fault charge_leg_narrow (see "A planted fault that kills the
model's loop").

What is left at the slow corner is C1: the preset leaves x near 0.47 V, where C1's PMOS switch into
x hardly conducts at 1.08 V and -40 C, so C1 still joins x late in the ramp. An NMOS on p2e beside
each PMOS conducts best there, and the gate's two devices inject charge of opposite sign, which we
expected to spare the common mode that the bootstrapped switch had moved. With signoff sim on the
current and C3 with the gates (tracking, slow corner unless named; cmfb_step at slow with the 8 um
gate from the CI-style run below):

.. list-table::
   :header-rows: 1

   * - C1's switch into x
     - x_end_max_mv
     - x_end_mean_mv
     - model_tracking rms_mv (mean error)
     - cmfb_step
   * - PMOS 10 um
     - 9.65 (2.36 typ, 0.86 fast)
     - not read
     - 4.10 (2.56 typ, 2.22 fast)
     - fast 4 clocks, +1.5 mV; slow +10.7 mV
   * - and NMOS 4 um
     - 3.78 (2.18 typ, 0.64 fast)
     - -1.44
     - 3.54 (3.43); 2.39 typ, 2.27 fast
     - fast 4 clocks, +3.0 mV; slow +9.8 mV
   * - and NMOS 8 um
     - 2.96 (1.95 typ, 0.45 fast)
     - -1.05
     - 4.23 (4.06); 2.48 typ, 2.42 fast
     - fast 4 clocks, +6.3 mV; slow +9.7 mV

The 8 um gate met residual_conversion at every corner in signoff sim, and a CI-style run of the tree
with it (clean clone, stopped once the whole-modulator runs had ended) read modulator_fast's DC
error 0.58, 0.78 and 1.16 mV (typical, slow, fast) and 5.40, 4.24, 3.08 and 2.12 mV in the mismatch
samples. But at the fast corner modulator_fast printed no ready_us, so startup, met there at 1.16 us
without the gate, was lost: y2's common mode sat 7.4 mV above vcm with 3.4 mV of scatter, against
5.2 and 3.7 mV without it. The gate was therefore not taken in. Why the gate on C1 moves the second
integrator's common mode at the fast corner is not traced. One path, not checked: C1's charge
injection into x1 reaches y1, and through C3 the second integrator, and the NMOS's share grows with
the fast corner's lower threshold.

With the gate, model_tracking grew: at the logic's code the model's output sits about 4 mV from the
transistors' on every clock with little spread (rms 4.23 against a mean of 4.06 mV). The model
fits its turn-off and array step on four tripped transfers of the integrator deck as a pair
(slope times a time, and the code times a step), so a constant offset, such as the detector's
static offset that the search trims against, can only enter through that pair. A third, constant
term in that fit is the next step for model_tracking; it is not built.

The residual in the whole modulator, and what it costs the SNDR
---------------------------------------------------------------

The model's 68.1 dB at the slow corner was not the modulator's. Its block parameters leave out C1
joining x late, and the tracking bench's first-order loop makes smaller transfers than the
modulator, so no row carried the residual into the SNDR. Two readings now do:

- modulator_fast prints the x difference of each integrator 2% of a period before its transfer
  phase ends, over its 128 conversion clocks, with the mean and the largest value for each bit
  (residual_conversion_modulator holds the first integrator's to 3 mV at every corner).
- modulator_sine runs the whole modulator with a -6 dBFS sine over 100 conversion clocks at the
  slow corner (residual_conversion_sine), and duiramp/residual_loop.py runs the model's loop with
  the first integrator ending each transfer where the transistors end it, as a cubic in the input
  for each bit (sndr_fast_residual, at least 60 dB).

The residual loop first fitted y1's step as a free linear map of the input, the bit and the two
x differences, on the tracking bench's record. The share of x that stays in the integrator came
out at 0.24 on one record and 0.83 on another, since in 100 clocks of a first-order loop the x
difference moves almost in step with the input and the bit. The share is now C1/C2, from charge
conservation at x as in the model's own step. Fitted on the tracking record, the residual
also read 66.7 dB at the slow corner where the whole modulator's transfers cost 10 dB, because the
first-order loop's transfers are smaller (the low-bit residual at +0.2 V input reads -9 mV there
and -14 mV in the whole modulator); the fit is therefore taken from modulator_sine.

On the circuit of 5d71675 (signoff sim, slow corner) modulator_fast read x1_end_max_mv 17.5 mV,
-14.2 mV on average over the low-bit transfers and -0.8 mV over the high-bit ones, and
modulator_sine 14.5 mV and 56.4 dB (67.7 dB with the residual taken out). The error grows with the
DAC's step: on a low-bit transfer at +0.2 V input C1's left plates move by 0.3 V, the preset has
left x1p near 0.52 V, and C1's positive plate is pulled below it, where its PMOS switch into x
hardly conducts at 1.08 V and -40 C. The negative side's plate is pushed above x1n, where the PMOS
conducts well. At high bit the same input moves the plates by 0.1 V.

Each change below in signoff sim on the circuit of 5d71675, modulator_fast at the slow corner
unless named (x1_end_max_mv, with the low-bit and high-bit means, and dc_error_mv):

.. list-table::
   :header-rows: 1

   * - C1's switches
     - x1_end_max_mv (low, high mean)
     - dc_error_mv
     - other
   * - PMOS 10 um into x
     - 17.5 (-14.2, -0.8)
     - 5.02
     - fast: y2 5.2 mV above vcm, 3.7 mV scatter, ready 1.16 us
   * - and an NMOS 8 um on p2e
     - 4.44 (-2.0, -0.4)
     - 0.78
     - fast: y2 7.4 mV above vcm, 3.4 mV scatter, no ready_us; modulator_sine 3.80 mV, 65.0 dB
   * - and an NMOS 16 um
     - 8.20 (-3.0, -2.1)
     - 2.90
     - common mode settled at 4.2 us
   * - NMOS 8 um and DAC switches twice as wide
     - 5.55 (-3.4, -2.0)
     - 2.90
     -
   * - DAC switches twice as wide alone
     - 15.1 (-13.3, -0.4)
     - 4.63
     -
   * - NMOS 8 um and a 4 um dummy on x, gate p2e_b
     - 2.76 (-1.9, -0.2)
     - 0.78
     - fast: y2 4.4 mV above vcm, 3.9 mV scatter, ready 1.21 us, x1 2.20 mV

The NMOS is what brings C1 in at 1.08 V: with it the low-bit mean falls from -14.2 to -2.0 mV.
Twice as wide, it left both bits about 2 to 3 mV low and the common mode slow to settle, and wider
DAC switches did not help with it or without it. The 8 um NMOS alone cost the fast corner its
start-up: y2's common mode sat 7.4 mV above vcm with 3.4 mV of scatter, outside the 10 mV band.
A dummy of half its width on x, switched on p2e_b, takes back the half of the NMOS's channel
charge that reaches x as p2e falls, and brought y2's common mode back to 4.4 mV above vcm (5.2
without the gate). So the NMOS's charge released into x1 was what moved it; its path from x1 to y2
is not traced. With the dummy, in signoff sim:

- modulator_sine at slow: 2.22 mV and 67.6 dB (68.3 dB with the residual taken out), against
  14.5 mV and 56.4 dB before.
- modulator_fast: x1_end_max_mv 1.62, 2.76 and 2.20 mV; dc_error_mv 0.58, 0.78 and 0.96 mV;
  ready_us 1.19, 1.21 and 1.21 us (typical, slow, fast).
- cmfb_step: 4 clocks and +3.9 mV at fast; at slow 10.1 mV above vcm, no settle_clocks (10.7 mV
  before).
- tracking at slow: x_end_max_mv 3.73 mV (9.65 before) and model_tracking 3.09 mV (4.10 before).
  The tracking bench's first-order loop still misses 3 mV: what is left grows with the DAC's step,
  up to -3.7 mV on low-bit transfers at the top of the input, while the whole modulator, whose
  levels the second-order loop sets, stays within 2.8 mV.

The CI-style run on 4be5ac8 (clean clone, empty HOME) confirmed these figures. It took 136 minutes
of wall time, because signoff queues runs in row order and modulator_sine, whose rows came last,
started 54 minutes in and ran for an hour at chgtol = 1e-14. Its rows now come first among the
project's rows, and its deck runs chgtol = 5e-14 as modulator_fast does: in signoff sim at slow it
took 279340 iterations instead of 429159 (234 against 360 million device-iterations) and read
2.57 mV and 64.9 dB (2.22 mV and 67.6 dB at 1e-14). The sign-off's wall time with both changes has
not been measured in a whole run.

The CI-style run on 4be5ac8 ended SIGNOFF FAIL on the planted fault charge_leg_narrow: with the
transmission gates the leg drawn 3 um wide left the model's integrator deck at the slow corner
without a settled array step ("the array's step does not settle before y is read"), so model_fast
gave no value there, which signoff does not count as a catch. At 3.5 um model_fast read 57 dB and
at 3.25 um 47.8 dB at slow (signoff sim on 13b5b51 with the patch); the fault now draws 3.25 um.
At typical and fast it reads 68.8 and 66.8 dB (signoff sim with the patch), so every corner gives a value.
