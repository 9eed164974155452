"""Figures of the C1 settling bench: C1's right plate against x at the fall of p2e, and the time constants left."""

import numpy as np

from duiramp.calibration_run import code_per_clock
from duiramp.waveforms import WaveformError, crossings, post, sample

SKIP = 2              # conversion clocks after cal falls before transfers are read
DELAY = 0.2e-9        # the tail fit starts this long after the correction strobe
GUARD = 0.05e-9       # and ends this long before p2e falls
FLOOR = 20e-6         # errors under this are left out of the fit, as the solver's tolerance sets them


def tail_time_constant(time, error, start, stop):
    """Time constant of an exponential fitted to |error| between start and stop, or None."""
    inside = (time > start) & (time < stop)
    level = error[inside]
    if level.size < 5 or np.any(np.sign(level) != np.sign(level[0])):
        return None
    magnitude = np.abs(level)
    keep = magnitude > FLOOR
    if np.count_nonzero(keep) < 5:
        return None
    slope, _ = np.polyfit(time[inside][keep], np.log(magnitude[keep]), 1)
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
    error = (wave["rp"] - wave["rn"]) - (wave["xp"] - wave["xn"])
    at_end = sample(time, error, ends)
    output = sample(time, wave["yp"] - wave["yn"], ends)

    # Settling from the last correction strobe of each transfer to the fall of p2e
    gaps, taus, lefts = [], [], []
    for end in ends:
        inside = strobes[(strobes > end - 0.5 * period) & (strobes < end)]
        if inside.size == 0:
            continue
        strobe = inside[-1]
        gaps.append(end - strobe)
        tau = tail_time_constant(time, error, strobe + DELAY, end - GUARD)
        if tau is not None:
            taus.append(tau)
            lefts.append((end - strobe) / tau)
    if not gaps:
        raise WaveformError("no correction strobe in the conversion transfers")
    if not taus:
        raise WaveformError("no transfer gave a settling tail to fit")

    worst = int(np.argmax(np.abs(at_end)))
    clocks = rising[rising > time[0] + period]
    return {
        "code": float(code_per_clock(wave, vdd, clocks)[-1]),
        "transfers": float(ends.size),
        "c1_error_mv": float(np.abs(at_end).max() * 1e3),
        "y1_at_worst_mv": float(output[worst] * 1e3),
        "y1_peak_mv": float(np.abs(output).max() * 1e3),
        "strobe_to_end_ns": float(min(gaps) * 1e9),
        "tau_ns": float(np.median(taus) * 1e9),
        "tau_max_ns": float(max(taus) * 1e9),
        "time_constants": float(min(lefts)),
        "fitted_transfers": float(len(taus)),
        "timeouts": float(np.count_nonzero(sample(time, wave["timeout"], ends + 0.1 * period) > vdd / 2)),
        "cpu_s": cpu_seconds,
    }


if __name__ == "__main__":
    post("c1_settling_run", "c1_settling.dat", figures, cpu=True)
