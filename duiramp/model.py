"""Behavioural model of the two CBSC integrators and the loop, with parameters from block simulations."""

import dataclasses
import json
from dataclasses import dataclass, field
from functools import lru_cache
from typing import NamedTuple

import numpy as np

BOLTZMANN = 1.380649e-23
CODE_TOP = 63
CODE_MID = 32
HALF_STEP = 0.5           # an ended search holds the lower code of its final pair plus half a step
FIRST_SIGN_CLOCK = 3      # first calibration clock with a valid sign, as in rtl/code_search.sv
COUNT_FROM_CLOCK = 24     # first clock whose reversals and end stops count
REVERSALS = 4
END_STOP_CLOCKS = 8
CALIBRATION_CLOCKS = 128  # a search that has not ended by then counts as failed
RAMP_POINTS = 20001
READ_BEFORE = 0.02        # y is read this fraction of a period before the transfer phase ends


class ModelError(ValueError):
    pass


@dataclass
class BlockParameters:
    vdd: float
    temp_c: float
    speed: str
    fs_hz: float
    output_levels_v: list          # single-ended output levels of the slope tables
    slope_p_v_per_s: list          # p source, rising through those levels
    slope_n_v_per_s: list          # n sink, falling through them, as magnitudes
    preset_p_v: float              # positive output where its ramp starts
    preset_n_v: float              # negative output where its ramp starts
    delay_slopes_v_per_s: list     # differential x slope of each delay point
    delay_s: list                  # detector delay, x crossing to trip
    turn_off_s: float              # trip to where y ends, as time at the slope before the trip
    lsb_v: float                   # one array unit's step on the integrator's output
    detector_noise_v: float        # input-referred rms, .noise estimate
    quantizer_offset_v: float      # y2 at which the quantizer flips
    ramp_window_s: float           # ramp start to the end of the transfer phase
    c1: float = 200e-15
    c2: float = 800e-15
    cx1: float = 600e-15           # x-node capacitance besides C1 and C2
    c3: float = 200e-15
    c4: float = 800e-15
    c5: float = 50e-15
    cx2: float = 550e-15           # x-node capacitance besides C3, C4 and C5
    vref: float = 0.4              # differential reference
    ramp_times_p_s: list = field(default_factory=list)  # ramp start to the p output crossing each level
    ramp_times_n_s: list = field(default_factory=list)  # ramp start to the n output crossing each level
    correction_delay_s: float = 0.0  # trip to the middle of the array's step
    correction_rise_s: float = 0.0   # the array's step from start to end
    source: dict = field(default_factory=dict)

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        names = {item.name for item in dataclasses.fields(cls)}
        if missing := [item.name for item in dataclasses.fields(cls)
                       if item.name not in data and item.default is dataclasses.MISSING
                       and item.default_factory is dataclasses.MISSING]:
            raise ModelError(f"parameters lack {', '.join(missing)}")
        if unknown := sorted(set(data) - names):
            raise ModelError(f"unknown parameters {', '.join(unknown)}")
        params = cls(**data)
        params.check()
        return params

    def check(self):
        tables = (self.output_levels_v, self.slope_p_v_per_s, self.slope_n_v_per_s)
        if len({len(table) for table in tables}) != 1 or len(self.output_levels_v) < 2:
            raise ModelError("the slope tables need two or more levels, one slope of each kind a level")
        if np.any(np.diff(self.output_levels_v) <= 0):
            raise ModelError("output levels must rise")
        if min(self.slope_p_v_per_s) <= 0 or min(self.slope_n_v_per_s) <= 0:
            raise ModelError("slopes must be positive magnitudes")
        for times in (self.ramp_times_p_s, self.ramp_times_n_s):
            if times and (len(times) != len(self.output_levels_v) or min(times) <= 0):
                raise ModelError("ramp times, when given, are one positive time a level")
        if len(self.delay_slopes_v_per_s) != len(self.delay_s) or not self.delay_s:
            raise ModelError("one delay for each x slope")
        if np.any(np.diff(self.delay_slopes_v_per_s) <= 0):
            raise ModelError("x slopes of the delay table must rise")
        if self.ramp_window_s <= 0 or self.fs_hz <= 0 or self.lsb_v < 0:
            raise ModelError("window, clock and LSB must be positive")
        if self.correction_delay_s < 0 or self.correction_rise_s < 0:
            raise ModelError("the array's step cannot come before the trip or take negative time")
        for name in ("vdd", "temp_c", "turn_off_s", "detector_noise_v", "quantizer_offset_v", "lsb_v"):
            if not np.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is not finite")

    @classmethod
    def ideal(cls, speed="fast"):
        """Exact capacitor ratios, constant slopes, no delay, no turn-off and no noise."""
        fs = 40e6 if speed == "fast" else 10e6
        slope = 50e6 if speed == "fast" else 12.5e6
        return cls(vdd=1.2, temp_c=27, speed=speed, fs_hz=fs, output_levels_v=[0.0, 1.2],
                   slope_p_v_per_s=[slope, slope], slope_n_v_per_s=[slope, slope], preset_p_v=0.3,
                   preset_n_v=0.9, delay_slopes_v_per_s=[slope], delay_s=[0.0], turn_off_s=0.0, lsb_v=2e-3,
                   detector_noise_v=0.0, quantizer_offset_v=0.0, ramp_window_s=1 / fs,
                   source={"all": "ideal"})


class Step(NamedTuple):
    y: float            # differential output after correction
    x: float            # differential x residual after correction
    overshoot: float    # differential x before correction
    timeout: bool


@dataclass
class Result:
    bits: np.ndarray
    y1: np.ndarray
    y2: np.ndarray
    codes: tuple
    timeouts: np.ndarray        # per clock, (first, second)
    calibration: dict


# RAMP

def _ramp_from(levels, slopes, start, rising, t_end):
    """Level against time of one output ramping from start, integrating dt = dy / slope(y)."""
    stop = start + (1 if rising else -1) * max(slopes) * t_end * 1.05
    span = np.linspace(start, stop, RAMP_POINTS)
    rate = np.interp(span, levels, slopes)
    dt = np.abs(np.diff(span)) * 0.5 * (1 / rate[1:] + 1 / rate[:-1])
    return np.concatenate(([0.0], np.cumsum(dt))), span


def _ramp_measured(levels, slopes, start, crossings, t_end):
    """Level against time through the measured crossings, which hold the source's turn-on as well.

    Beyond the last level crossed the output goes on at that level's slope."""
    order = np.argsort(crossings)
    times = np.concatenate(([0.0], np.asarray(crossings)[order]))
    path = np.concatenate(([start], np.asarray(levels)[order]))
    direction = np.sign(path[-1] - start)
    last = np.asarray(slopes)[order][-1]
    return np.append(times, t_end * 2), np.append(path, path[-1] + direction * last * (t_end * 2 - times[-1]))


@lru_cache(maxsize=16)
def _ramp_tables(key):
    params = BlockParameters.from_json(key)
    t_end = params.ramp_window_s + max(params.turn_off_s, 0) + max(params.delay_s) + 1e-9
    times = np.linspace(0, t_end, RAMP_POINTS)
    if params.ramp_times_p_s and params.ramp_times_n_s:
        t_p, y_p = _ramp_measured(params.output_levels_v, params.slope_p_v_per_s, params.preset_p_v,
                                  params.ramp_times_p_s, t_end)
        t_n, y_n = _ramp_measured(params.output_levels_v, params.slope_n_v_per_s, params.preset_n_v,
                                  params.ramp_times_n_s, t_end)
    else:
        t_p, y_p = _ramp_from(params.output_levels_v, params.slope_p_v_per_s, params.preset_p_v, True, t_end)
        t_n, y_n = _ramp_from(params.output_levels_v, params.slope_n_v_per_s, params.preset_n_v, False, t_end)
    positive = np.interp(times, t_p, y_p)
    negative = np.interp(times, t_n, y_n)
    return times, positive, negative, positive - negative


def ramp_tables(params):
    return _ramp_tables(params.to_json())


# ONE TRANSFER

def stage_capacitors(params, stage):
    """(input, integrating, DAC, other x-node) capacitances and the DAC's share of Vref."""
    if stage == 1:
        return params.c1, params.c2, params.c1, params.cx1, params.c1 + params.c2 + params.cx1
    if stage == 2:
        return params.c3, params.c4, params.c5, params.cx2, params.c3 + params.c4 + params.c5 + params.cx2
    raise ModelError(f"stage {stage} does not exist")


def integrator_step(params, y_prev, x_prev, u, v, code, rng=None, stage=1):
    """One charge transfer, all differential volts. v is +1 or -1, or 0 in calibration where the DAC rests."""
    return _transfer(params, ramp_tables(params), y_prev, x_prev, u, v, code, rng, stage)


def _transfer(params, tables, y_prev, x_prev, u, v, code, rng, stage):
    c_in, c_int, c_dac, c_x, c_total = stage_capacitors(params, stage)
    if v not in (-1, 0, 1) or not 0 <= code <= CODE_TOP + HALF_STEP:
        raise ModelError(f"bit {v} or code {code} out of range")
    kelvin = params.temp_c + 273.15

    # kT/C, sampled each clock
    dac = v * params.vref
    if rng is not None:
        u = u + rng.normal(0, np.sqrt(4 * BOLTZMANN * kelvin / c_in))
        if stage == 2:
            dac = dac + rng.normal(0, np.sqrt(4 * BOLTZMANN * kelvin / c_dac))

    # Charge conservation at x: the output at which the transfer would leave x at zero.
    target = y_prev + (c_in / c_int) * u - (c_dac / c_int) * dac - ((c_int + c_x) / c_int) * x_prev
    share = c_int / c_total  # differential x per volt of differential output

    # ramp and crossing
    times, positive, negative, difference = tables
    t_cross = float(np.interp(target, difference, times, left=0.0, right=np.inf))
    if np.isfinite(t_cross):
        index = min(np.searchsorted(times, t_cross), times.size - 1)
        slope_x = share * (np.interp(positive[index], params.output_levels_v, params.slope_p_v_per_s)
                           + np.interp(negative[index], params.output_levels_v, params.slope_n_v_per_s))

        # The detector's input noise becomes jitter through the x slope. The noise is the .noise
        # estimate integrated to 1 GHz, which ngspice cannot give for a clocked circuit directly.
        delay = float(np.interp(slope_x, params.delay_slopes_v_per_s, params.delay_s))
        if rng is not None and params.detector_noise_v > 0:
            delay += rng.normal(0, params.detector_noise_v / slope_x)
        t_trip = max(t_cross + delay, 0.0)
    else:
        t_trip = np.inf

    # turn-off, or a timeout at the end of the window
    timeout = t_trip > params.ramp_window_s
    t_stop = (params.ramp_window_s if timeout else t_trip) + params.turn_off_s
    stopped = float(np.interp(t_stop, times, difference))
    overshoot = share * (stopped - target)

    # correction, as far as the array has moved when y is read
    y = stopped if timeout else stopped - correction_made(params, t_trip) * 2 * code * params.lsb_v
    x = share * (y - target)
    return Step(y, x, overshoot, bool(timeout))


def correction_made(params, t_trip):
    """Fraction of the array's step made by the time y is read, for a trip t_trip after the ramp start."""
    left = params.ramp_window_s - READ_BEFORE / params.fs_hz - t_trip - params.correction_delay_s
    if params.correction_rise_s == 0:
        return float(left >= 0)
    return float(np.clip(left / params.correction_rise_s + 0.5, 0.0, 1.0))


# CALIBRATION

def calibrate(params, stage, rng=None, clocks=CALIBRATION_CLOCKS):
    """The up/down search of one integrator with the input, C3 charge and DAC at vcm."""
    tables = ramp_tables(params)
    code, y, x = CODE_MID, 0.0, 0.0
    last_sign, reversals, pinned_clocks = None, 0, 0
    walk = []
    for clock in range(clocks):
        step = _transfer(params, tables, y, x, 0.0, 0, code, rng, stage)
        y, x = step.y, step.x
        residual = x + (rng.normal(0, params.detector_noise_v) if rng is not None else 0.0)
        sign = residual > 0
        walk.append((clock, code, step.x, step.overshoot, step.timeout))
        if clock < FIRST_SIGN_CLOCK or step.timeout:
            continue

        counted = clock >= COUNT_FROM_CLOCK
        reversal = last_sign is not None and sign != last_sign
        pinned = code == (CODE_TOP if sign else 0)
        ends = counted and reversal and reversals == REVERSALS - 1
        last_sign = sign
        if not ends and not pinned:
            code += 1 if sign else -1
        if counted:
            reversals += reversal
            if ends:
                lower = code if sign or code == 0 else code - 1
                return {"code": lower + HALF_STEP, "clocks": clock + 1, "error": False, "walk": walk}
            pinned_clocks = pinned_clocks + 1 if pinned else 0
            if pinned_clocks == END_STOP_CLOCKS:
                return {"code": code, "clocks": clock + 1, "error": True, "walk": walk}
    return {"code": code, "clocks": None, "error": True, "walk": walk}


# LOOP

def simulate(params, u, seed, codes=None, noise=True):
    """The modulator over the input samples u (differential volts), after its own calibration unless codes are given."""
    params.check()
    rng = np.random.default_rng(seed)
    step_rng = rng if noise else None
    calibration = {}
    if codes is None:
        calibration = {stage: calibrate(params, stage, step_rng) for stage in (1, 2)}
        codes = (calibration[1]["code"], calibration[2]["code"])

    count = len(u)
    bits = np.empty(count, dtype=int)
    y1s, y2s = np.empty(count), np.empty(count)
    timeouts = np.zeros((count, 2), dtype=bool)
    tables = ramp_tables(params)
    y1 = x1 = y2 = x2 = 0.0
    v = 1
    for n in range(count):
        first = _transfer(params, tables, y1, x1, float(u[n]), v, codes[0], step_rng, 1)
        y1, x1 = first.y, first.x
        second = _transfer(params, tables, y2, x2, y1, v, codes[1], step_rng, 2)
        y2, x2 = second.y, second.x
        v = 1 if y2 > params.quantizer_offset_v else -1
        bits[n], y1s[n], y2s[n] = v, y1, y2
        timeouts[n] = first.timeout, second.timeout
    return Result(bits, y1s, y2s, tuple(codes), timeouts, calibration)


HALF_SCALE = 0.5  # -6 dBFS


def tone(params, fraction, tone_bin, count):
    """A coherent sine of the given fraction of full scale, differential volts."""
    return fraction * params.vref * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)
