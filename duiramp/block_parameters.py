"""Model parameters from small ngspice decks of the blocks at the corner that signoff sets."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from duiramp.model import READ_BEFORE, BlockParameters
from duiramp.run_cost import log_figures, mos_devices
from duiramp.waveforms import crossings, read_wrdata, sample

ROOT = Path(__file__).resolve().parent.parent
CLOCK_HZ = {"fast": 40e6, "slow": 10e6}
X_SLOPES_V_PER_NS = {"fast": (40, 52, 64), "slow": (10, 13, 16)}
LEVELS = 6                # of the slope tables
LEVEL_MARGIN = 0.03       # inside the range that both outputs ramp through
CMIM_AREA = 1.5e-15       # F/um2, the kit's nominal cap_cmim
CMIM_PERIMETER = 40e-18   # F/um
BLOCKS = ["crossing_detector", "charge_source_p", "charge_source_n", "correction_array", "bias", "quantizer",
          "ramp_control", "phase_generator"]


class MeasureError(RuntimeError):
    pass


# DECKS

DETECTOR_DELAY = """Crossing detector delay at several x slopes, loaded by ramp_control and the sign latch
.include ../header.spice
.include ../cells.spice
.param a0=-0.15 a1=0.214 t0=2n t1=16n tend=16n fast=@FAST@
.param vx={vdd*5/8}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed_in 0 {vdd*fast}
rspeed speed_in speed 50
xbias vdd 0 ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias

* INPUTS
vinp inp_src 0 pwl(0 {vx+a0} {t0} {vx+a0} {t1} {vx+a1})
vinn inn_src 0 pwl(0 {vx-a0} {t0} {vx-a0} {t1} {vx-a1})
rinp inp_src inp 1k
rinn inn_src inn 1k
xcinp inp 0 cap_cmim w=32.6u l=32.6u
xcinn inn 0 cap_cmim w=32.6u l=32.6u

* CONTROL
vphase phase_src 0 pwl(0 0 1n 0 1.1n {vdd} {tend-1n} {vdd} {tend-0.9n} 0)
rphase phase_src phase_in 50
xi1 phase_b phase_in vdd 0 sg13g2_inv_1
xi2 phase phase_b vdd 0 sg13g2_inv_1
vpre pre_src 0 pwl(0 0 1n 0 1.1n {vdd} 1.6n {vdd} 1.7n 0)
rpre pre_src pre_in 50
xi3 pre_b pre_in vdd 0 sg13g2_inv_1
xi4 pre pre_b vdd 0 sg13g2_inv_1
vclk clk 0 0

* DUT AND LOAD
xdut vdd 0 inp inn vbn_det outp outn trip crossing_detector
xramp vdd 0 phase pre pre_b trip on on_b corr timeout ramp_control
xsign vdd 0 outp outn clk sign_p sign_n quantizer

.control
save v(vdd) v(inp) v(inn) v(trip)
@RUNS@
rusage all
.endc
.end
"""

DELAY_RUN = """alterparam t1={t1}
alterparam tend={tend}
reset
tran {step} {tend}
let half = v(vdd)[0]/2
let diff = v(inp) - v(inn)
let tz = -1
let tt = -1
meas tran tz when diff=0 rise=1
meas tran tt when v(trip)=$&half rise=1
if tz > 0 & tt > tz
  let delay_{index} = tt - tz
  let slope_{index} = deriv(diff)
  meas tran xslope_{index} find slope_{index} at=$&tz
  print delay_{index} xslope_{index}
else
  echo "delay_{index} = failed"
end
"""

DETECTOR_INPUT = """Crossing detector input capacitance, driven differentially at the balance point
.include ../header.spice
.include ../cells.spice
.param vx={vdd*5/8}

vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed 0 {vdd}
xbias vdd 0 ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias
vinp inp 0 dc {vx} ac 0.5
vinn inn 0 dc {vx} ac 0.5 180
xdut vdd 0 inp inn vbn_det outp outn trip crossing_detector
vclk clk 0 0
xsign vdd 0 outp outn clk sign_p sign_n quantizer
xramp vdd 0 vdd 0 vdd trip on on_b corr timeout ramp_control

.control
op
ac lin 1 10meg 10meg
let cin = abs(imag(i(vinp)))/(2*pi*10e6*0.5)
print cin
rusage all
.endc
.end
"""

BIAS_LEVELS = """Bias lines at the operating point, the start levels of the first integrator's deck
.include ../header.spice
.include ../cells.spice
.param fast=@FAST@

vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed 0 {vdd*fast}
xbias vdd 0 ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias

.control
op
print @LINES@
rusage all
.endc
.end
"""

INTEGRATOR = """First integrator on its own output load: ramp, turn-off and array step of its transfers
* The cells are those of benches/tracking.sp, at the speed's clock, with the calibration logic, the
* quantizer and the input sine replaced by levels that change in phase 1 of each clock, as
* SEQUENCE in duiramp/block_parameters.py sets them.
.include ../header.spice
.include ../cells.spice

* OPTIONS
* Those of the whole-circuit benches, with ngspice's default chgtol as the tracking bench keeps it.
.include @ROOT@/benches/whole_circuit_options.inc
.option chgtol=1e-14

* CELLS
.include @ROOT@/cells/cbsc_integrator.spice
.include @ROOT@/cells/input_stage.spice
.include @ROOT@/cells/coupling_stage.spice
.param fclk=@FCLK@ fast=@FAST@

* SUPPLY
vdd vdd 0 pwl(0 0 1n {vdd})
vss vss 0 0

* START
* The whole circuit's operating point does not converge, and the bias lines' picofarads would take
* microseconds to charge from a supply ramp. Switches hold them and the CMFB gate on the levels of
* the bias's own operating point through the first reset, while the x nodes and plates charge.
vstart start 0 pwl(0 1 {1.5/fclk} 1 {1.5/fclk+0.1n} 0)
.model startup sw vt=0.5 vh=0.1 ron=10 roff=1e12
@START@

* BENCH SOURCES
vcm0 vcm_s 0 pwl(0 0 1n {vdd/2})
rcm vcm_s vcm 50
vinp inp_s 0 pwl(@INP@)
rinp inp_s inp 50
vinn inn_s 0 pwl(@INN@)
rinn inn_s inn 50
vrp vrefp_s 0 pwl(0 0 1n {vdd/2+0.2})
rrp vrefp_s vrefp 50
vrn vrefn_s 0 pwl(0 0 1n {vdd/2-0.2})
rrn vrefn_s vrefn 50
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed 0 pwl(0 0 1n {vdd*fast})
vclk clk_s 0 pulse(0 {vdd} {0.5/fclk} 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_s clk 50

* SEQUENCE
vshort short 0 pwl(@SHORT@)
vshortb short_b 0 pwl(@SHORT_B@)
vv v 0 pwl(@V@)
vvb v_b 0 pwl(@V_B@)
vk0 k1_0 0 0
vk1 k1_1 0 0
vk2 k1_2 0 0
vk3 k1_3 0 0
vk4 k1_4 0 0
vk5 k1_5 0 pwl(@K5@)
vkh k1_h 0 0
vcal cal 0 0
vcalb cal_b 0 pwl(0 0 1n {vdd})

* DUT
xpg vdd vss clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b pre1 pre1_b pre2 pre2_b phase_generator
xbias vdd vss ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias
xin1 vdd vss inp inn vrefp vrefn vcmx x1p x1n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b v v_b cal cal_b input_stage
xi1 vdd vss x1p x1n y1p y1n vcm vcmx vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp
+ p2 p2_b p2e p1 p1_b pre1 short short_b cal_b k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_h sign1 timeout1
+ cbsc_integrator cxw=19.4u
xin2 vdd vss y1p y1n vrefp vrefn vcmx x2p x2n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b v v_b cal cal_b coupling_stage

* LOAD
* x nodes of the absent second integrator, bled to vcmx as in benches/tracking.sp
xx2p x2p vss cap_cmim w=26.8u l=26.8u
xx2n x2n vss cap_cmim w=26.8u l=26.8u
xb2p x2p vcmx vss rppd w=0.5u l=38.4u
xb2n x2n vcmx vss rppd w=0.5u l=38.4u

.control
save v(vdd) v(pre1) v(p2e) v(y1p) v(y1n) v(x1p) v(x1n) v(xi1.on) v(xi1.trip)
tran @STEP@ @TSTOP@ 0 @STEP_MAX@
let vh = v(vdd)
let pre = v(pre1)
let tre = v(p2e)
let yp = v(y1p)
let yn = v(y1n)
let xp = v(x1p)
let xn = v(x1n)
let on = v(xi1.on)
let trip = v(xi1.trip)
set wr_vecnames
set wr_singlescale
wrdata integrator.dat vh pre tre yp yn xp xn on trip
rusage all
.endc
.end
"""

QUANTIZER = """Quantizer offset, a slow ramp of -4 to +4 mV at VDD/2 over 32 clocks
.include ../header.spice
.include ../cells.spice
.param vc={vdd/2}

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rclk clk_src clk_in 50
xclk1 clk_b clk_in vdd 0 sg13g2_inv_1
xclk2 clk clk_b vdd 0 sg13g2_inv_4

* The first clock sees -4 mV for a defined start.
vinp inp_src 0 pwl(0 {vc-0.002} 20n {vc-0.002} 820n {vc+0.002})
vinn inn_src 0 pwl(0 {vc+0.002} 20n {vc+0.002} 820n {vc-0.002})
rinp inp_src inp 50
rinn inn_src inn 50
xdut vdd 0 inp inn clk outp outn quantizer
xloadp outp_b outp vdd 0 sg13g2_inv_2
xloadn outn_b outn vdd 0 sg13g2_inv_2

.control
save v(clk) v(inp) v(inn) v(outp) v(vdd)
tran 20p 830n
let vh = v(vdd)[0]/2
let tflip = -1
meas tran tflip when v(outp)=$&vh rise=1 td=16n
if tflip > 0
  let tedge = 5n + 25n*floor((tflip - 5n)/25n)
  let vin = v(inp) - v(inn)
  meas tran offset find vin at=$&tedge
  print offset
else
  echo "offset = failed"
end
rusage all
.endc
.end
"""

PHASES = """Phase generator at the speed's clock: ramp windows from preset end to the end of each transfer phase
.include ../header.spice
.include ../cells.spice
.param period=@PERIOD@

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
xdut vdd vss clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b pre1 pre1_b pre2 pre2_b phase_generator

* LOAD
* Switch gates of both integrators, as in the phase_timing bench.
xc1 p1 vss cap_cmim w=8.5u l=8.5u
xc2 p1_b vss cap_cmim w=8.5u l=8.5u
xc3 p1e vss cap_cmim w=8.5u l=8.5u
xc4 p1e_b vss cap_cmim w=8.5u l=8.5u
xc5 p2 vss cap_cmim w=8.5u l=8.5u
xc6 p2_b vss cap_cmim w=8.5u l=8.5u
xc7 p2e vss cap_cmim w=8.5u l=8.5u
xc8 p2e_b vss cap_cmim w=8.5u l=8.5u
xc9 pre1 vss cap_cmim w=4u l=4u
xc10 pre1_b vss cap_cmim w=4u l=4u
xc11 pre2 vss cap_cmim w=4u l=4u
xc12 pre2_b vss cap_cmim w=4u l=4u

.control
save v(vdd) v(pre1) v(pre2) v(p1e) v(p2e)
tran 5p @STOP@
let vh = v(vdd)[0]/2
let from = @FROM@
meas tran t_pre1 when v(pre1)=$&vh fall=1 td=$&from
meas tran t_pre2 when v(pre2)=$&vh fall=1 td=$&from
meas tran t_p2e when v(p2e)=$&vh fall=1 td=$&t_pre1
meas tran t_p1e when v(p1e)=$&vh fall=1 td=$&t_pre2
let window_first = t_p2e - t_pre1
let window_second = t_p1e - t_pre2
print window_first window_second
rusage all
.endc
.end
"""


def noise_deck():
    lines = (ROOT / "benches/detector_noise.sp").read_text().split("\n")
    return "\n".join([lines[0], ".include ../header.spice", ".include ../cells.spice", *lines[1:]])


def delay_deck(speed):
    runs = []
    for index, slope in enumerate(X_SLOPES_V_PER_NS[speed]):
        t1 = 2e-9 + 2 * (0.214 + 0.15) / (slope * 1e6)
        runs.append(DELAY_RUN.format(index=index, t1=f"{t1:.4g}", tend=f"{t1 + 1e-9:.4g}",
                                     step="5p" if speed == "fast" else "10p"))
    return DETECTOR_DELAY.replace("@FAST@", "1" if speed == "fast" else "0").replace("@RUNS@", "\n".join(runs))


# INTEGRATOR DECK
# One row a clock: what the first integrator does, and the input, bit and code it does it at. Levels
# change a quarter period before their clock, in the phase 1 that comes before it.
# After the reset one transfer brings the x nodes' common mode near where conversion holds it. The
# ramp's shape depends on how low x starts, so the transfer that runs through the range takes one
# step of the input, as conversion does. At the slow speed such a step trips early in the window,
# and a step at code 0 comes first.
READ_CLOCKS = (("reset", 0.0, 0, 0), ("reset", 0.0, 0, 0), ("settle", 0.0, 1, 32), ("read", 0.0, 0, 0),
               ("read", 0.0, 1, 32), ("read", 0.0, 0, 32), ("read", 0.0, 1, 0))
SEQUENCE = {"fast": READ_CLOCKS + (("through", 0.2, 0, 0),),
            "slow": READ_CLOCKS + (("rise", 0.2, 0, 0), ("through", 0.2, 0, 0))}
CORRECTION_CODE = 32                            # k5 alone
SET_LEAD = 0.25                                 # of a period
EDGE = 0.1e-9
START_LINES = ("vbn_det", "vbref", "vbn_chg", "vcas_p", "vcas_n", "vpresetn", "vpresetp", "vcmx")
SLOPE_SPAN = {"fast": 0.6e-9, "slow": 2.1e-9}   # before a trip, over which its slope is read
VREF = 0.4                                      # differential, vrefp - vrefn of the deck
SLOPE_STEP = 0.01                               # either side of a level, for its slope


def bias_levels_deck(speed):
    lines = " ".join(f"v({name})" for name in START_LINES)
    return BIAS_LEVELS.replace("@FAST@", "1" if speed == "fast" else "0").replace("@LINES@", lines)


def _levels(period, values):
    """A pwl through one level a clock, each set SET_LEAD of a period before its clock."""
    points = [(0.0, "0"), (1e-9, values[0])]
    for clock in range(1, len(values)):
        if values[clock] != values[clock - 1]:
            at = (clock - SET_LEAD) * period
            points += [(at, values[clock - 1]), (at + EDGE, values[clock])]
    return " ".join(f"{time:.4g} {value}" for time, value in points)


def integrator_deck(speed, root, start):
    """The INTEGRATOR deck at the speed's clock; start holds the bias lines' operating levels."""
    period, sequence = 1 / CLOCK_HZ[speed], SEQUENCE[speed]
    reset = [step == "reset" for step, *_ in sequence]
    u = [value for _, value, _, _ in sequence]
    bit = [value for _, _, value, _ in sequence]
    code = [value for *_, value in sequence]
    if any(value not in (0, CORRECTION_CODE) for value in code):
        raise MeasureError(f"the deck's array codes are 0 or {CORRECTION_CODE}")
    switches = []
    for index, (name, level) in enumerate([*start.items(), ("xi1.vbpc", start["vbref"])]):
        switches.append(f"vstart{index} start{index} 0 pwl(0 0 1n {level:.6g})")
        switches.append(f"sstart{index} {name} start{index} start 0 startup")
    fields = {
        "@ROOT@": str(root), "@FCLK@": f"{CLOCK_HZ[speed]:.6g}",
        "@FAST@": "1" if speed == "fast" else "0", "@START@": "\n".join(switches),
        "@INP@": _levels(period, [f"{{vdd/2{value / 2:+.4g}}}" for value in u]),
        "@INN@": _levels(period, [f"{{vdd/2{-value / 2:+.4g}}}" for value in u]),
        "@SHORT@": _levels(period, ["{vdd}" if value else "0" for value in reset]),
        "@SHORT_B@": _levels(period, ["0" if value else "{vdd}" for value in reset]),
        "@V@": _levels(period, ["{vdd}" if value else "0" for value in bit]),
        "@V_B@": _levels(period, ["0" if value else "{vdd}" for value in bit]),
        "@K5@": _levels(period, ["{vdd}" if value else "0" for value in code]),
        "@STEP@": "100p" if speed == "fast" else "200p", "@STEP_MAX@": "0.1n" if speed == "fast" else "0.2n",
        "@TSTOP@": f"{(len(sequence) - 0.45) * period:.4g}",
    }
    text = INTEGRATOR
    for key, value in fields.items():
        if key not in text:
            raise MeasureError(f"the integrator deck has no {key}")
        text = text.replace(key, value)
    return text


def _one(times, what):
    if times.size != 1:
        raise MeasureError(f"{times.size} {what}, one expected")
    return float(times[0])


def _clock_events(wave, period, clock):
    """Ramp start, the preset's end before it, the trip or infinity, and the time y is read, in one clock."""
    time, half = wave["time"], wave["vh"][-1] / 2

    def inside(found, low, high):
        return found[(found > low) & (found < high)]

    start = _one(inside(crossings(time, wave["on"], half, rising=True), clock * period, (clock + 0.5) * period),
                 f"ramp starts in clock {clock}")
    preset = _one(inside(crossings(time, wave["pre"], half, rising=False), clock * period, start),
                  f"preset ends before the ramp of clock {clock}")
    read = _one(inside(crossings(time, wave["tre"], half, rising=False), start, (clock + 1) * period),
                f"ends of the transfer phase in clock {clock}") - READ_BEFORE * period
    trips = inside(crossings(time, wave["trip"], half, rising=True), start, read)
    return start, preset, float(trips[0]) if trips.size else np.inf, read


def _tripped(wave, period, clock, speed, balance):
    """Differential slope before the trip of a transfer read in the deck, how far its y ends above the
    output at which the charge would balance, and its trip and read times.

    balance maps the previous transfer's y and x, u and the bit to that output.
    """
    start, _, trip, read = _clock_events(wave, period, clock)
    if trip - SLOPE_SPAN[speed] < start or trip + SLOPE_SPAN[speed] > read:
        raise MeasureError(f"the transfer of clock {clock} trips too early or too late to be read")
    *_, previous = _clock_events(wave, period, clock - 1)
    time, difference, residual = wave["time"], wave["yp"] - wave["yn"], wave["xp"] - wave["xn"]
    y_previous, x_previous = (float(sample(time, value, [previous])[0]) for value in (difference, residual))
    _, u, v, _ = SEQUENCE[speed][clock]
    early, late, end = sample(time, difference, [trip - SLOPE_SPAN[speed], trip - 0.1e-9, read])
    slope = (late - early) / (SLOPE_SPAN[speed] - 0.1e-9)
    if slope <= 0:
        raise MeasureError(f"the transfer of clock {clock} does not ramp up before its trip")
    return slope, float(end - balance(y_previous, x_previous, u, 1 if v else -1)), trip, read


def _correction_timing(wave, trip, read):
    """Trip to the middle of the array's step, and the step's rise from 10 to 90% over 0.8.

    The step is taken from the level at the trip to the level where y is read.
    """
    time, difference = wave["time"], wave["yp"] - wave["yn"]
    at_trip, at_read = sample(time, difference, [trip, read])
    after = (time > trip) & (time < read)
    fraction = (at_trip - difference[after]) / (at_trip - at_read)
    early, late = (crossings(time[after], fraction, level, rising=True) for level in (0.1, 0.9))
    if early.size == 0 or late.size == 0:
        raise MeasureError("the array's step does not settle before y is read")
    return (early[0] + late[0]) / 2 - trip, (late[0] - early[0]) / 0.8


def _ramp_tables(wave, start, end):
    """Levels that both outputs ramp through between start and end, with each output's slope and time
    from start at each level."""
    time = wave["time"]
    ramping = (time > start) & (time < end)
    low = max(float(wave["yp"][ramping][0]), float(wave["yn"][ramping].min())) + LEVEL_MARGIN
    high = min(float(wave["yp"][ramping].max()), float(wave["yn"][ramping][0])) - LEVEL_MARGIN
    if high - low < 2 * SLOPE_STEP * (LEVELS - 1):
        raise MeasureError(f"the outputs share only {(high - low) * 1e3:.0f} mV of ramp")
    levels = [float(level) for level in np.linspace(low, high, LEVELS)]
    table = {"levels": levels}
    for side, rising in (("p", True), ("n", False)):
        sign = 1 if rising else -1
        slopes, times = [], []
        for level in levels:
            found = []
            for target in (level - sign * SLOPE_STEP, level, level + sign * SLOPE_STEP):
                cross = crossings(time, wave["y" + side], target, rising=rising)
                cross = cross[(cross > start) & (cross < end)]
                if cross.size == 0:
                    raise MeasureError(f"y{side} does not cross {target:.3f} V in the ramp through the range")
                found.append(float(cross[0]))
            if not found[0] < found[1] < found[2]:
                raise MeasureError(f"y{side} does not ramp steadily through {level:.3f} V")
            slopes.append(2 * SLOPE_STEP / (found[2] - found[0]))
            times.append(found[1] - start)
        table["slope_" + side], table["times_" + side] = slopes, times
    return table


def integrator_figures(wave, period, speed, balance, share, delay):
    """Ramp tables, presets, set delay, turn-off and array step from the integrator deck's record.

    The turn-off and the array step are the least-squares pair with which the model's own step, at
    the x slope share times the output slope and the detector delay that delay gives for it, ends
    the read transfers where the transistors end them. They therefore hold what the detector delay
    table leaves out, and what C1 and the detector's recovery move after the trip.
    """
    steps = [name for name, *_ in SEQUENCE[speed]]
    start, preset, trip, read = _clock_events(wave, period, steps.index("through"))
    ramp = _ramp_tables(wave, start, min(trip, read))

    # turn-off and array step
    rows, above, timing = [], [], None
    for clock in (index for index, name in enumerate(steps) if name == "read"):
        slope, above_balance, trip, read = _tripped(wave, period, clock, speed, balance)
        code = SEQUENCE[speed][clock][3]
        rows.append([slope, -2 * code])
        above.append(above_balance - slope * delay(share * slope))
        if code:
            timing = (trip, read)
    if timing is None or len({row[1] for row in rows}) < 2:
        raise MeasureError("the read transfers need codes 0 and 32")
    (turn_off, lsb), *_ = np.linalg.lstsq(np.array(rows), np.array(above), rcond=None)
    correction_delay, correction_rise = _correction_timing(wave, *timing)

    # ramp start
    # The shortest delay from the preset's end stands for all. After an overshoot left uncorrected
    # at code 0 the detector falls back late and arms the ramp later, which a trimmed loop does not see.
    set_delay = start - preset
    for clock in (index for index, name in enumerate(steps) if name == "read"):
        ramp_start, preset_end, *_ = _clock_events(wave, period, clock)
        set_delay = min(set_delay, ramp_start - preset_end)

    time = wave["time"]
    return ramp | {
        "preset_p": float(sample(time, wave["yp"], [start])[0]), "preset_n": float(sample(time, wave["yn"], [start])[0]),
        "set_delay": set_delay, "turn_off": float(turn_off), "lsb": float(lsb),
        "correction_delay": correction_delay, "correction_rise": correction_rise,
    }


def phases_deck(speed):
    period = 1 / CLOCK_HZ[speed]
    return (PHASES.replace("@PERIOD@", f"{period:.6g}").replace("@STOP@", f"{4 * period:.6g}")
            .replace("@FROM@", f"{2 * period:.6g}"))


# RUNNING

def run_deck(workdir, name, text):
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"ngspice stopped with {done.returncode} on {deck}; see {log}")
    if bad := re.search(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|\w+ = failed.*)$", text):
        raise MeasureError(f"{deck}: {bad[0].strip()}")
    return text


def figure(text, name):
    """The last 'name = number' that ngspice printed."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError(f"no figure {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def netlist_capacitors():
    """C1 to C5 and the x-node MIM and wire of each integrator, from the cells and the modulator's netlist."""
    def mim(text, name):
        found = re.search(rf"(?im)^{name}\s.*cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", text)
        if not found:
            raise MeasureError(f"no cap_cmim {name} in the cells")
        width, length = float(found[1]), float(found[2])
        return CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length)

    cells = {name: (ROOT / f"cells/{name}.spice").read_text() for name in
             ("input_stage", "coupling_stage", "cbsc_integrator", "duiramp")}
    widths = re.findall(r"(?m)cbsc_integrator cxw=([\d.]+)u", cells["duiramp"])
    wire = re.search(r"(?m)^xwxp xp vss cparasitic c=([\d.]+)f", cells["cbsc_integrator"])
    if len(widths) != 2 or not wire:
        raise MeasureError("cells/duiramp.spice must give both integrators' cxw, and the integrator its x wire")
    cx = [CMIM_AREA * float(width) ** 2 + CMIM_PERIMETER * 4 * float(width) + float(wire[1]) * 1e-15
          for width in widths]
    return {"c1": mim(cells["input_stage"], "xc1p"), "c2": mim(cells["cbsc_integrator"], "xc2p"),
            "c3": mim(cells["coupling_stage"], "xc3p"), "c5": mim(cells["coupling_stage"], "xc5p"),
            "c4": mim(cells["cbsc_integrator"], "xc2p"), "cx_mim_wire": cx}


def cap_scale(header):
    """The corner's cap_cmim area capacitance over the nominal one, from the header's cap section."""
    found = re.search(r"(?im)^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header)
    if not found:
        return 1.0
    text = Path(found[1]).read_text(errors="replace")
    section = re.search(rf"(?ims)^\.lib\s+{re.escape(found[2])}\b(.*?)^\.endl", text)
    value = section and re.search(r"(?im)^\.param\s+cap_carea\s*=\s*([\d.eE+*-]+)\s*$", section[1])
    if not value:
        raise MeasureError(f"no cap_carea in section {found[2]} of {found[1]}")
    return float(np.prod([float(factor) for factor in value[1].split("*")])) / CMIM_AREA  # as 1.1*1.5E-15


def measure(speed, workdir):
    if speed not in CLOCK_HZ:
        raise MeasureError(f"speed is fast or slow, not {speed}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if Path(source).resolve() != (workdir / name).resolve():
            shutil.copyfile(source, workdir / name)
    header_text = (workdir / "header.spice").read_text()
    vdd = figure(header_text.replace(".param vdd", "vdd"), "vdd")
    temp = float(re.search(r"(?m)^\.temp\s+(\S+)", header_text)[1])

    # detector
    text = run_deck(workdir, "detector_delay", delay_deck(speed))
    count = len(X_SLOPES_V_PER_NS[speed])
    delays = [figure(text, f"delay_{index}") for index in range(count)]
    x_slopes = [figure(text, f"xslope_{index}") for index in range(count)]
    noise = figure(run_deck(workdir, "detector_noise", noise_deck()), "noise_uv") * 1e-6
    detector_input = figure(run_deck(workdir, "detector_input", DETECTOR_INPUT), "cin")

    # capacitors, scaled to the corner's MIM
    caps = netlist_capacitors()
    scale = cap_scale(header_text)
    cx1, cx2 = (value * scale + detector_input for value in caps["cx_mim_wire"])
    c1, c2 = caps["c1"] * scale, caps["c2"] * scale

    # sources, ramp control, turn-off and array on the first integrator's output load
    text = run_deck(workdir, "bias_levels", bias_levels_deck(speed))
    start = {name: figure(text, f"v({name})") for name in START_LINES}
    folder = workdir / "integrator"
    run_deck(workdir, "integrator", integrator_deck(speed, os.path.relpath(ROOT, folder), start))
    order = np.argsort(x_slopes)
    delay_slopes, delay_table = [x_slopes[i] for i in order], [delays[i] for i in order]

    def balance(y_previous, x_previous, u, bit):
        return y_previous + (c1 / c2) * (u - bit * VREF) - ((c2 + cx1) / c2) * x_previous

    def delay(x_slope):
        return float(np.interp(x_slope, delay_slopes, delay_table))

    ramp = integrator_figures(read_wrdata(folder / "integrator.dat"), 1 / CLOCK_HZ[speed], speed, balance,
                              c2 / (c1 + c2 + cx1), delay)

    # quantizer and phases
    offset = figure(run_deck(workdir, "quantizer", QUANTIZER), "offset")
    text = run_deck(workdir, "phases", phases_deck(speed))
    window = min(figure(text, "window_first"), figure(text, "window_second")) - ramp["set_delay"]

    if min(x_slopes) <= 0 or min(ramp["slope_p"] + ramp["slope_n"]) <= 0 or not 0 < ramp["lsb"] <= 0.1 \
            or window <= 0:
        raise MeasureError("a slope, the LSB or the ramp window came out of range")

    params = BlockParameters(
        vdd=vdd, temp_c=temp, speed=speed, fs_hz=CLOCK_HZ[speed], output_levels_v=ramp["levels"],
        slope_p_v_per_s=ramp["slope_p"], slope_n_v_per_s=ramp["slope_n"], preset_p_v=ramp["preset_p"],
        preset_n_v=ramp["preset_n"], delay_slopes_v_per_s=delay_slopes, delay_s=delay_table,
        turn_off_s=ramp["turn_off"], lsb_v=ramp["lsb"],
        detector_noise_v=noise, quantizer_offset_v=offset, ramp_window_s=window,
        c1=c1, c2=c2, cx1=cx1, c3=caps["c3"] * scale, c4=caps["c4"] * scale,
        c5=caps["c5"] * scale, cx2=cx2, ramp_times_p_s=ramp["times_p"], ramp_times_n_s=ramp["times_n"],
        correction_delay_s=ramp["correction_delay"], correction_rise_s=ramp["correction_rise"],
        source={"corner": os.environ.get("SIGNOFF_CORNER", ""), "blocks": "ngspice decks in " + str(workdir),
                "capacitors": "cap_cmim sizes and x wire estimates of cells/*.spice; x nodes add the detector "
                              "input measured by ac, and leave out the switch junctions",
                "detector_noise": ".noise estimate integrated to 1 GHz", "detector_input_f": detector_input})
    params.check()
    return params


def cost(workdir):
    """(deck, Newton iterations, MOS devices) of every deck that measure ran."""
    found = []
    for log in sorted(Path(workdir).glob("*/run.log")):
        iterations, _ = log_figures(log)
        found.append((log.parent.name, iterations, mos_devices(log.with_name("run.sp"))))
    return found


if __name__ == "__main__":
    try:
        print(measure(sys.argv[1], sys.argv[2]).to_json())
    except (MeasureError, OSError) as error:
        print(f"block_parameters: {error}", file=sys.stderr)
        sys.exit(1)
