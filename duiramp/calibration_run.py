"""Figures of the calibration bench: clocks to settle, residual overshoot after trim, overshoot before it and the array's step."""

import sys

import numpy as np

from duiramp.waveforms import WaveformError, crossings, post, sample

KEPT = 16             # settled clocks that the residual is taken over
BITS = 6
GRID = 5e-12          # resampling step between trip and the end of the transfer
EDGE = 0.05           # the array's fall starts where the x difference falls at this fraction of its steepest
SLOPE = 0.1e-9        # slopes are read over this
QUIET = 0.1           # before the array switches, x may rise at most this fraction of the ramp's slope
LSB_FLOOR = 0.5e-3    # a step under this per code means the array did not switch
GAIN_STEP = 1e-3      # the detector copy's input steps by at least this
GAIN_FLOOR = 2.0      # a gain under this from x to the latch inputs means the copy does not amplify
GAIN_SETTLE = 20e-9   # the copy's output is read this long before its input steps
LINEAR = 20e-3        # x difference up to which the latch inputs follow it linearly


def code_per_clock(wave, vdd, times, prefix="k"):
    """The array code in steps from the vectors prefix0 to prefix5; an ended search adds its half step (prefixh)."""
    code = np.zeros(len(times))
    for bit in range(BITS):
        code += (sample(wave["time"], wave[f"{prefix}{bit}"], times) > vdd / 2) * 2.0**bit
    return code + 0.5 * (sample(wave["time"], wave[f"{prefix}h"], times) > vdd / 2)


def detector_gain(wave):
    """Gain from x to the sign latch's inputs, read from the deck's copy of the detector.

    The copy sits at vcmx and its input steps once, so the gain is its output's step over the input's.
    """
    time = wave["time"]
    steps = crossings(time, wave["gain_in"], 0.0, rising=False)
    if steps.size != 1:
        raise WaveformError(f"the detector copy's input crosses zero {steps.size} times, not once")
    before = sample(time, wave["gain_in"], [steps[0] - GAIN_SETTLE, time[-1]])
    after = sample(time, wave["gain_out"], [steps[0] - GAIN_SETTLE, time[-1]])
    step_in = before[0] - before[1]
    if step_in < GAIN_STEP:
        raise WaveformError(f"the detector copy's input stepped by {step_in * 1e3:.2f} mV")
    gain = (after[0] - after[1]) / step_in
    if abs(gain) < GAIN_FLOOR:
        raise WaveformError(f"the detector copy's gain to the latch inputs is {gain:.2f}")
    return float(gain)


def before_array(time, difference, trip, stop, off):
    """The x difference just before the array's fall, the steepest drop after trip.

    The sources must be off by then (on fallen and x no longer climbing with the ramp), or the
    overshoot and the array's step cannot be read apart.
    """
    grid = np.arange(trip, stop, GRID)
    if grid.size < 3:
        raise WaveformError(f"the transfer ends at the trip at {trip * 1e9:.2f} ns")
    level = np.interp(grid, time, difference)
    slope = np.diff(level) / GRID
    steepest = int(np.argmin(slope))
    if slope[steepest] >= 0:
        raise WaveformError(f"the x difference never fell after the trip at {trip * 1e9:.2f} ns")
    first = steepest
    while first > 0 and slope[first - 1] < EDGE * slope[steepest]:
        first -= 1
    start = grid[first]

    if not np.any((off > trip) & (off < start)):
        raise WaveformError(f"the array switched at {start * 1e9:.2f} ns before on fell")
    ramp = np.diff(sample(time, difference, [trip - 6 * SLOPE, trip - SLOPE]))[0] / (5 * SLOPE)
    settling = np.diff(sample(time, difference, [start - SLOPE, start]))[0] / SLOPE
    if settling > QUIET * ramp:
        raise WaveformError(f"x still rose at {settling * 1e-6:.1f} mV/ns as the array switched at "
                            f"{start * 1e9:.2f} ns, so the sources were not off")
    return level[first]


def array_figures(time, difference, strobes, trips, offs, period, settled, left, final):
    """Overshoot before trim, the array's correction and its step per code over the settled transfers."""
    # The overshoot that the array must remove is read once the sources are off, just before the
    # array switches; the correction is the x difference's step from there to the end of the
    # transfer. A transfer that timed out has no strobe.
    untrimmed, steps = [], []
    for end, level in zip(settled, left):
        inside = strobes[(strobes > end - 0.5 * period) & (strobes < end)]
        if inside.size == 0:
            continue
        # The detector can trip again later in the transfer as x recovers; the strobe follows the first trip
        tripped = trips[(trips > end - 0.5 * period) & (trips < inside[0])]
        if tripped.size == 0:
            raise WaveformError(f"a correction strobe at {inside[0] * 1e9:.2f} ns without a trip before it")
        untrimmed.append(before_array(time, difference, tripped[-1], end - 0.02 * period, offs))
        steps.append(untrimmed[-1] - level)
    if not steps:
        raise WaveformError("no correction strobe in the settled clocks")
    if final == 0:
        raise WaveformError("the search settled at code 0, which leaves no array step to measure")
    if min(steps) < final * LSB_FLOOR:
        raise WaveformError(f"the array lowered the x difference by {min(steps) * 1e3:.2f} mV at code {final}, "
                            f"less than {LSB_FLOOR * 1e3:.1f} mV a code")
    correction = float(np.median(steps))
    return {
        "untrimmed_mv": float(max(untrimmed) * 1e3),
        "correction_mv": correction * 1e3,
        "lsb_mv": correction * 1e3 / final,
    }


def clocks_after_release(wave, vdd):
    """Rising clock edges after the reset release, the clock period and the release."""
    time = wave["time"]
    rising = crossings(time, wave["clk"], vdd / 2, rising=True)
    if rising.size < KEPT + 4:
        raise WaveformError("too few clock edges in the record")
    period = float(np.median(np.diff(rising)))
    release = crossings(time, wave["rst_n"], vdd / 2, rising=True)
    if release.size == 0:
        raise WaveformError("rst_n never rose")
    return rising[rising > release[0]], period, release[0]


def figures(wave, vdd, cpu_seconds):
    time = wave["time"]
    clocks, period, release = clocks_after_release(wave, vdd)
    code = code_per_clock(wave, vdd, clocks)
    changes = np.nonzero(np.diff(code))[0]
    if changes.size == 0:
        raise WaveformError("the code never moved from mid-code")
    last = changes[-1] + 1
    if code.size - last < KEPT:
        raise WaveformError(f"the code was frozen for only {code.size - last} clocks at the end of the run")

    # Transfers of the settled clocks end at the early phase's falling edge
    ends = crossings(time, wave["tre"], vdd / 2, rising=False)
    settled = ends[(ends > clocks[last]) & (ends <= clocks[last] + KEPT * period)]
    if settled.size < KEPT:
        raise WaveformError(f"only {settled.size} settled transfers in the record")
    difference = wave["xp"] - wave["xn"]
    left = sample(time, difference, settled - 0.02 * period)

    # The residual is taken against the detector's own balance point, where the latch's inputs
    # are equal. The rest of the x difference is the detector's static offset, which calibration
    # cannot see. Beyond the linear range the latch inputs clip, and x is taken as it is.
    gain = detector_gain(wave)
    balanced = sample(time, wave["dp"] - wave["dn"], settled - 0.02 * period) / gain
    linear = np.abs(left) < LINEAR
    balanced = np.where(linear, balanced, left)

    trips = crossings(time, wave["trip"], vdd / 2, rising=True)
    offs = crossings(time, wave["on"], vdd / 2, rising=False)
    delays = [offs[offs > trip][0] - trip for trip in trips if np.any(offs > trip) and trip > clocks[0]]
    delays = [delay for delay in delays if delay < 0.25 * period]
    if not delays:
        raise WaveformError("no trip was followed by the sources switching off")

    checked = ends[(ends > clocks[0]) & (ends + 0.1 * period < time[-1])]
    timeouts = sample(time, wave["timeout"], checked + 0.1 * period) > vdd / 2

    found = {
        "clocks": float(last),
        "code": float(code[-1]),
        "residual_mv": float(np.abs(balanced).max() * 1e3),
        "x_residual_mv": float(np.abs(left).max() * 1e3),
        "detector_gain": gain,
        "trip_to_off_ns": float(np.max(delays) * 1e9),
        "timeouts": float(np.count_nonzero(timeouts)),
        "cpu_s_per_clock": cpu_seconds / (time[-1] / period),
    }

    if np.any(linear):
        found["static_offset_mv"] = float(np.median((left - balanced)[linear]) * 1e3)

    # A broken array leaves the residual to judge, so its own figures are refused apart
    try:
        strobes = crossings(time, wave["corr"], vdd / 2, rising=True)
        found.update(array_figures(time, difference, strobes, trips, offs, period, settled, left, code[-1]))
    except WaveformError as error:
        print(f"calibration_run: {error}; untrimmed_mv, correction_mv and lsb_mv not printed", file=sys.stderr)
    return found


if __name__ == "__main__":
    post("calibration_run", "calibration.dat", figures, cpu=True)
