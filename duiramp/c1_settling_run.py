"""Figures of the C1 settling bench: C1's right plate against x at the fall of p2e, and the time constants left."""

import numpy as np

from duiramp.calibration_run import code_per_clock
from duiramp.waveforms import WaveformError, crossings, line_slope, post, sample

SKIP = 2                        # conversion clocks after cal falls before transfers are read
RAMP_WINDOW = (-60e-3, -10e-3)   # x difference, just before the crossing, over which the ramp gives C1's time constant
GUARD = 0.05e-9                 # the tail fit ends this long before p2e falls
RAMP_SPAN = 1e-9                # and over at most this long
TAIL_SPAN = 1e-9                # a settling tail must last this long to be fitted
FLOOR = 50e-6                   # errors under this are left out of the tail fit
FIVE = 5                        # time constants that the phase budget asks for after the last correction


def ramp_time_constant(time, lag, x, low, high):
    """Time constant that makes C1's right plate lag the x ramp just before it crosses high.

    Through a resistance R the plate trails a ramp of slope s by R C s, so the lag over the slope
    gives R C without knowing either. Only the last rise of x through the window counts, as x also
    sits in it before the preset.
    """
    up = crossings(time, x, high, rising=True)
    if up.size == 0:
        return None
    inside = (time > up[-1] - RAMP_SPAN) & (time < up[-1]) & (x > low)
    if np.count_nonzero(inside) < 5 or np.any(np.diff(x[inside]) <= 0):
        return None
    slope = line_slope(time[inside], x[inside])
    return -float(np.mean(lag[inside])) / slope


def tail_time_constant(time, error, start, stop):
    """Time constant of an exponential fitted to C1's error from its largest value after start to stop."""
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 5:
        return None
    level, at = error[inside], time[inside]
    peak = int(np.argmax(np.abs(level)))
    level, at = level[peak:], at[peak:]
    if level.size < 5 or np.any(np.sign(level) != np.sign(level[0])):
        return None
    keep = np.abs(level) > FLOOR
    if np.count_nonzero(keep) < 5 or at[keep][-1] - at[keep][0] < TAIL_SPAN:
        return None
    slope, _ = np.polyfit(at[keep], np.log(np.abs(level[keep])), 1)
    return -1.0 / slope if slope < 0 else None


def figures(wave, vdd, cpu_seconds):
    time = wave["time"]
    rising = crossings(time, wave["clk"], vdd / 2, rising=True)
    period = float(np.median(np.diff(rising)))
    left = crossings(time, wave["cal"], vdd / 2, rising=False)
    if left.size == 0:
        raise WaveformError("the sequence never left calibration")
    start = left[0] + SKIP * period
    ends = crossings(time, wave["tre"], vdd / 2, rising=False)
    ends = ends[(ends > start) & (ends < time[-1] - 0.1 * period)]
    if ends.size < 8:
        raise WaveformError(f"only {ends.size} conversion transfers in the record")
    strobes = crossings(time, wave["corr"], vdd / 2, rising=True)

    # C1's differential charge error at the end of each transfer, as a voltage across its switches
    x = wave["xp"] - wave["xn"]
    error = (wave["rp"] - wave["rn"]) - x
    at_end = sample(time, error, ends)
    output = sample(time, wave["yp"] - wave["yn"], ends)

    # Time from each transfer's correction strobe to the fall of p2e, against C1's time constant
    gaps, taus, tails, levels, unstrobed = [], [], [], [], []
    for end, level in zip(ends, output):
        within = (time > end - 0.5 * period) & (time < end)
        tau = ramp_time_constant(time[within], error[within], x[within], *RAMP_WINDOW)
        if tau is not None:
            taus.append(tau)
        inside = strobes[(strobes > end - 0.5 * period) & (strobes < end)]
        if inside.size == 0:
            unstrobed.append(level)
            continue
        gaps.append(end - inside[-1])
        levels.append(level)
        tail = tail_time_constant(time, error, inside[-1], end - GUARD)
        if tail is not None:
            tails.append(tail)
    if not gaps:
        raise WaveformError("no correction strobe in the conversion transfers")
    gaps, levels = np.array(gaps), np.array(levels)
    latest = int(np.argmin(gaps))

    # A plate that has settled below FLOOR before the strobe leaves no tail, and then no time
    # constant is printed.
    found = {
        "code": float(code_per_clock(wave, vdd, rising[rising > time[0] + period])[-1]),
        "transfers": float(ends.size),
        "c1_error_mv": float(np.abs(at_end).max() * 1e3),
        "y1_at_worst_mv": float(output[int(np.argmax(np.abs(at_end)))] * 1e3),
        "y1_peak_mv": float(np.abs(output).max() * 1e3),
        "tail_transfers": float(len(tails)),
        "strobe_to_end_ns": float(gaps[latest] * 1e9),
        "y1_at_latest_mv": float(levels[latest] * 1e3),
        "unstrobed": float(len(unstrobed)),
    }
    if tails:
        tau = float(np.median(tails))
        found["tau_ns"] = tau * 1e9
        found["time_constants"] = float(gaps[latest] / tau)
    if taus:
        found["tau_lag_ns"] = float(np.median(taus) * 1e9)
    if unstrobed:
        found["y1_unstrobed_mv"] = float(max(unstrobed, key=abs) * 1e3)

    # The strobe comes later as y1 rises, so a straight line through (y1, gap) gives the largest y1
    # that still leaves five time constants
    if tails and np.ptp(levels) > 20e-3:
        slope, offset = np.polyfit(levels, gaps, 1)
        if slope < 0:
            found["y1_five_tau_mv"] = float((FIVE * tau - offset) / slope * 1e3)
    found["cpu_s"] = cpu_seconds
    found["cpu_s_per_clock"] = cpu_seconds / rising.size
    return found


if __name__ == "__main__":
    post("c1_settling_run", "c1_settling.dat", figures, cpu=True)
