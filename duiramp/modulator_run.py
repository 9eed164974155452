"""Figures of a whole-modulator transient: DC error, supply power, start-up time, the x residual at the
end of each integrator's transfers in conversion, and CPU time per clock."""

import argparse
import sys
from functools import partial

import numpy as np

from duiramp.bitstream import dc_error_mv
from duiramp.waveforms import (WaveformError, crossings, line_slope, peak_to_peak, post, sample, settled_from,
                               window_mean)

RECORD = 128          # conversion clocks of the DC-error record
SKIP = 2              # clocks after cal_done before the record starts
CM_BAND = 10e-3       # common mode counts as settled within this of vcm
CM_TAIL = 16          # clocks inside the band that must follow
RAMP_OFFSET = 0.09    # slope windows at vcm - 0.09 V and vcm + 0.09 V
RAMP_BAND = 20e-3     # half-width of a slope window
RAMP_COUNT = 5        # ramps that must cross a window for its slope to be printed
READ_BEFORE = 0.02    # x is read this fraction of a period before the transfer's early phase falls
BIAS_LINES = ("vcas_p", "vcas_n", "vbn_chg", "vbref", "vbpc1")
VECTORS = ("time", "clk", "dout", "cal_done", "cal_error", "inp", "inn", "vrefp", "vrefn", "qvdd",
           "y1p", "y1n", "y2p", "y2n", "rst_n", "x1p", "x1n", "x2p", "x2n", "vcm", "on1", "p1e", "p2e", "bit") + BIAS_LINES
# (x node, early phase that ends its transfer) of each integrator: the first transfers in phase 2,
# the second in phase 1
TRANSFERS = {"x1": ("x1", "p2e"), "x2": ("x2", "p1e")}

# (output, window side) of each slope figure; n slopes are printed as magnitudes
SLOPES = {
    "p_slope_bottom_mv_ns": ("y1p", -1),
    "p_slope_top_mv_ns": ("y1p", 1),
    "n_slope_bottom_mv_ns": ("y1n", -1),
    "n_slope_top_mv_ns": ("y1n", 1),
}


def clock_edges(wave, vdd):
    rising = crossings(wave["time"], wave["clk"], vdd / 2, rising=True)
    falling = crossings(wave["time"], wave["clk"], vdd / 2, rising=False)
    if rising.size < 4 or falling.size < 4:
        raise WaveformError("fewer than four clock edges in the record")
    return rising, falling


def first_after(edges, time, count=0):
    later = edges[edges > time]
    if later.size <= count:
        raise WaveformError(f"no clock edge {count} after {time:.3e} s")
    return later[count]


def ramp_slopes(wave, vdd, start, stop):
    """Median over ramps of each output's fitted slope across its windows, in V/s, while on1 is high.

    A ramp counts for a window only if it crosses the whole window within one on1 pulse. A window
    that fewer than RAMP_COUNT ramps cross gets no figure.
    """
    time = wave["time"]
    rises = crossings(time, wave["on1"], vdd / 2, rising=True)
    falls = crossings(time, wave["on1"], vdd / 2, rising=False)
    pulses = [(rise, falls[falls > rise][0]) for rise in rises
              if start <= rise < stop and np.any(falls > rise)]

    found = {}
    for name, (output, side) in SLOPES.items():
        slopes = []
        for rise, fall in pulses:
            inside = (time > rise) & (time < fall)
            offset = wave[output][inside] - (wave["vcm"][inside] + side * RAMP_OFFSET)
            if offset.size == 0 or offset.min() > -RAMP_BAND or offset.max() < RAMP_BAND:
                continue
            window = np.abs(offset) <= RAMP_BAND
            if np.count_nonzero(window) < 3:
                continue
            slopes.append(line_slope(time[inside][window], wave[output][inside][window]))
        if len(slopes) < RAMP_COUNT:
            print(f"modulator_run: {len(slopes)} ramps of {output} cross vcm {side * RAMP_OFFSET:+.2f} V, "
                  f"fewer than {RAMP_COUNT}, so {name} is not printed", file=sys.stderr)
            continue
        slope = float(np.median(slopes))
        found[name] = (slope if output == "y1p" else -slope) * 1e-6
    return found


def residual_figures(wave, vdd, period, start, stop):
    """The x difference of each integrator at the end of its transfers in the conversion record,
    against zero, where the trimmed correction should leave it at every level, overall and by the
    bit that the transfer's DAC carried."""
    time = wave["time"]
    found = {}
    for name, (node, phase) in TRANSFERS.items():
        ends = crossings(time, wave[phase], vdd / 2, rising=False)
        ends = ends[(ends > start) & (ends <= stop)]
        wanted = round((stop - start) / period)
        if abs(ends.size - wanted) > 1:
            raise WaveformError(f"{ends.size} falls of {phase} in a record of {wanted} clocks")
        read = ends - READ_BEFORE * period
        x = sample(time, wave[f"{node}p"] - wave[f"{node}n"], read)
        bits = sample(time, wave["bit"], read)
        if np.any(np.abs(bits - vdd / 2) < 0.25 * vdd):
            raise WaveformError(f"the bit is between the rails at the end of a {name} transfer")
        high = bits > vdd / 2
        worst = int(np.argmax(np.abs(x)))
        found |= {
            f"{name}_end_max_mv": float(np.abs(x[worst]) * 1e3),
            f"{name}_end_worst_mv": float(x[worst] * 1e3),
            f"{name}_end_mean_mv": float(np.mean(x) * 1e3),
        }
        for label, chosen in (("high", high), ("low", ~high)):
            if np.any(chosen):
                found[f"{name}_end_mean_bit_{label}_mv"] = float(np.mean(x[chosen]) * 1e3)
                found[f"{name}_end_max_bit_{label}_mv"] = float(np.max(np.abs(x[chosen])) * 1e3)
    return found


def figures(wave, vdd, cpu_seconds, record=RECORD):
    """A record shorter than RECORD clocks gives every figure but the DC error."""
    missing = [name for name in VECTORS if name not in wave]
    if missing:
        raise WaveformError(f"the record lacks {', '.join(missing)}")
    time = wave["time"]
    rising, falling = clock_edges(wave, vdd)
    period = float(np.median(np.diff(rising)))

    done = crossings(time, wave["cal_done"], vdd / 2, rising=True)
    if done.size == 0:
        raise WaveformError("cal_done never rose")
    start = first_after(rising, done[0], SKIP)
    edges = rising[(rising >= start)][:record]
    if edges.size < record:
        raise WaveformError(f"only {edges.size} clocks after calibration, {record} needed")
    stop = edges[-1] + period
    if stop > time[-1]:
        raise WaveformError("the record ends inside the last conversion clock")
    bits = (sample(time, wave["dout"], edges - 0.05 * period) > vdd / 2).astype(int)

    ends = edges[-1] + 0.5 * period
    vin = float(np.mean(sample(time, wave["inp"] - wave["inn"], edges)))
    vref = float(np.mean(sample(time, wave["vrefp"] - wave["vrefn"], edges)))

    charge = sample(time, wave["qvdd"], [edges[0], ends])
    power = vdd * (charge[1] - charge[0]) / (ends - edges[0])

    # Outputs at the end of their own transfers: y1 before a rising edge, y2 before a falling one
    y1_times = rising[rising > 1.5 * period] - 0.05 * period
    y2_times = falling[falling > 1.5 * period] - 0.05 * period
    y1_cm = sample(time, (wave["y1p"] + wave["y1n"]) / 2, y1_times)
    y2_cm = sample(time, (wave["y2p"] + wave["y2n"]) / 2, y2_times)
    y1_vcm = sample(time, wave["vcm"], y1_times)
    y2_vcm = sample(time, wave["vcm"], y2_times)

    # Common modes over the conversion record
    y1_record = (y1_times > start) & (y1_times < stop)
    y2_record = (y2_times > start) & (y2_times < stop)
    y1_cm_record = y1_cm[y1_record]
    y2_cm_record = y2_cm[y2_record]

    # x common modes through calibration, from the release of rst_n to cal_done
    release = crossings(time, wave["rst_n"], vdd / 2, rising=True)
    if release.size == 0:
        raise WaveformError("rst_n never rose")
    x1_cal = y1_times[(y1_times > release[0]) & (y1_times < done[0])]
    x2_cal = y2_times[(y2_times > release[0]) & (y2_times < done[0])]
    if x1_cal.size == 0 or x2_cal.size == 0:
        raise WaveformError("no calibration clock between rst_n and cal_done")
    x1_cm = sample(time, (wave["x1p"] + wave["x1n"]) / 2, x1_cal)
    x2_cm = sample(time, (wave["x2p"] + wave["x2n"]) / 2, x2_cal)

    found = {"dc_error_mv": dc_error_mv(bits, vin, vref, RECORD)} if record >= RECORD else {}
    found.update({
        "input_mv": vin * 1e3,
        "power_mw": power * 1e3,
        "cal_done_us": done[0] * 1e6,
        "cal_error": float(np.any(sample(time, wave["cal_error"], edges) > vdd / 2)),
        "y1_cm_v": float(y1_cm[-CM_TAIL:].mean()),
        "y2_cm_v": float(y2_cm[-CM_TAIL:].mean()),
        "y1_cm_error_mv": float(np.mean(y1_cm_record - y1_vcm[y1_record]) * 1e3),
        "y2_cm_error_mv": float(np.mean(y2_cm_record - y2_vcm[y2_record]) * 1e3),
        "y1_cm_scatter_mv": float(np.max(np.abs(y1_cm_record - y1_cm_record.mean())) * 1e3),
        "y2_cm_scatter_mv": float(np.max(np.abs(y2_cm_record - y2_cm_record.mean())) * 1e3),
        "x1_cm_cal_min_v": float(x1_cm.min()),
        "x1_cm_cal_max_v": float(x1_cm.max()),
        "x2_cm_cal_min_v": float(x2_cm.min()),
        "x2_cm_cal_max_v": float(x2_cm.max()),
    })

    # Bias lines over the conversion record
    for line in BIAS_LINES:
        found[f"{line}_mean_v"] = window_mean(time, wave[line], start, stop)
    for line in ("vcas_p", "vcas_n"):
        found[f"{line}_swing_mv"] = float(peak_to_peak(time, wave[line], edges, period).max() * 1e3)

    found.update(residual_figures(wave, vdd, period, start, stop))
    found.update(ramp_slopes(wave, vdd, start, stop))
    found["cpu_s_per_clock"] = cpu_seconds / (time[-1] / period)

    # A common mode outside the band at the end of the record gives no start-up time; the rest stands
    try:
        settled = max(settled_from(y1_times, y1_cm, y1_vcm, CM_BAND, CM_TAIL),
                      settled_from(y2_times, y2_cm, y2_vcm, CM_BAND, CM_TAIL))
    except WaveformError as unsettled:
        print(f"modulator_run: common mode {unsettled}, so ready_us is not printed", file=sys.stderr)
        return found
    found["cm_settled_us"] = settled * 1e6
    found["ready_us"] = max(done[0], settled) * 1e6
    return found


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", type=int, default=RECORD, help="conversion clocks after cal_done")
    arguments = parser.parse_args()
    post("modulator_run", "modulator.dat", partial(figures, record=arguments.record), cpu=True)
