"""Figures of the forced-code bench: the residual overshoot over the last transfers with the code held from reset."""

import sys

import numpy as np

from duiramp.calibration_run import KEPT, array_figures, clocks_after_release, code_per_clock
from duiramp.waveforms import WaveformError, crossings, post, sample

WARM = 12             # clocks after the release before the kept transfers may start


def figures(wave, vdd, cpu_seconds):
    time = wave["time"]
    clocks, period, release = clocks_after_release(wave, vdd)
    code = code_per_clock(wave, vdd, clocks)
    if np.any(code != code[0]):
        raise WaveformError("the forced code moved")

    ends = crossings(time, wave["tre"], vdd / 2, rising=False)
    ends = ends[ends > release + WARM * period]
    if ends.size < KEPT:
        raise WaveformError(f"only {ends.size} transfers after the warm-up, {KEPT} needed")
    kept = ends[-KEPT:]
    difference = wave["xp"] - wave["xn"]
    left = sample(time, difference, kept - 0.02 * period)
    checked = ends[ends + 0.1 * period < time[-1]]
    timeouts = sample(time, wave["timeout"], checked + 0.1 * period) > vdd / 2

    found = {
        "code": float(code[0]),
        "residual_mv": float(np.abs(left).max() * 1e3),
        "residual_mean_mv": float(left.mean() * 1e3),
        "timeouts": float(np.count_nonzero(timeouts)),
        "cpu_s_per_clock": cpu_seconds / (time[-1] / period),
    }
    try:
        strobes = crossings(time, wave["corr"], vdd / 2, rising=True)
        trips = crossings(time, wave["trip"], vdd / 2, rising=True)
        offs = crossings(time, wave["on"], vdd / 2, rising=False)
        found.update(array_figures(time, difference, strobes, trips, offs, period, kept, left, code[0]))
    except WaveformError as error:
        print(f"forced_run: {error}; untrimmed_mv, correction_mv and lsb_mv not printed", file=sys.stderr)
    return found


if __name__ == "__main__":
    post("forced_run", "calibration.dat", figures, cpu=True)
