"""Clocks for the first integrator's output common mode to settle after its CMFB state is kicked."""

import sys

import numpy as np

from duiramp.waveforms import WaveformError, crossings, post, sample, settled_from

BAND = 10e-3
TAIL = 16
STEP = 0.15
VECTORS = ("time", "clk", "kick", "vbpc", "yp", "yn", "vcm")


def figures(wave, vdd, cpu_seconds):
    missing = [name for name in VECTORS if name not in wave]
    if missing:
        raise WaveformError(f"the record lacks {', '.join(missing)}")
    time = wave["time"]
    kicks = crossings(time, wave["kick"], 0.5 * wave["kick"].max(), rising=True)
    if wave["kick"].max() <= 0 or kicks.size != 1:
        raise WaveformError("the record holds no single kick")
    kick_time = kicks[0]
    rising = crossings(time, wave["clk"], vdd / 2, rising=True)
    if rising.size < TAIL + 4:
        raise WaveformError("too few clock edges in the record")
    period = float(np.median(np.diff(rising)))

    # y1 ends its transfer at the rising edge
    ends = rising[rising > kick_time] - 0.05 * period
    if ends.size <= TAIL:
        raise WaveformError("too few clocks after the kick")
    cm = sample(time, (wave["yp"] + wave["yn"]) / 2, ends)
    before = sample(time, (wave["yp"] + wave["yn"]) / 2, [kick_time - 0.55 * period])[0]
    state = sample(time, wave["vbpc"], [kick_time - 0.2 * period, kick_time + 0.2 * period])
    if state[1] - state[0] < STEP:
        raise WaveformError(f"the kick moved vbpc by {(state[1] - state[0]) * 1e3:.1f} mV, less than {STEP * 1e3:.0f} mV")

    vcm_at_ends = sample(time, wave["vcm"], ends)
    final = cm[-TAIL:].mean()
    vcm = vcm_at_ends[-TAIL:].mean()
    found = {
        "kick_mv": float((state[1] - state[0]) * 1e3),
        "cm_peak_mv": float(np.max(np.abs(cm - final)) * 1e3),
        "cm_final_v": float(final),
        "cm_error_mv": float((final - vcm) * 1e3),
        "cm_before_v": float(before),
        "cpu_s_per_clock": cpu_seconds / (time[-1] / period),
    }

    # A common mode that never stays in the band gets no settling figure, and the row fails on it;
    # the rest is still printed, so that the miss can be read.
    try:
        settled = settled_from(ends, cm, vcm_at_ends, BAND, TAIL)
    except WaveformError as error:
        print(f"cmfb_run: common mode {error}, so settle_clocks is not printed", file=sys.stderr)
        return found
    found["settle_clocks"] = float(np.count_nonzero(ends < settled))
    return found


if __name__ == "__main__":
    post("cmfb_run", "cmfb.dat", figures, cpu=True)
