"""Figures of a whole-modulator transient: DC error, supply power, start-up time and CPU time per clock."""

import sys

import numpy as np

from duiramp.bitstream import dc_error_mv
from duiramp.waveforms import WaveformError, crossings, post, sample, settled_from

RECORD = 128          # conversion clocks
SKIP = 2              # clocks after cal_done before the record starts
CM_BAND = 10e-3       # common mode counts as settled within this of vcm
CM_TAIL = 16          # clocks inside the band that must follow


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


def figures(wave, vdd, cpu_seconds):
    time = wave["time"]
    rising, falling = clock_edges(wave, vdd)
    period = float(np.median(np.diff(rising)))

    done = crossings(time, wave["cal_done"], vdd / 2, rising=True)
    if done.size == 0:
        raise WaveformError("cal_done never rose")
    start = first_after(rising, done[0], SKIP)
    edges = rising[(rising >= start)][:RECORD]
    if edges.size < RECORD:
        raise WaveformError(f"only {edges.size} clocks after calibration, {RECORD} needed")
    bits = (sample(time, wave["dout"], edges - 0.05 * period) > vdd / 2).astype(int)

    ends = edges[-1] + 0.5 * period
    vin = float(np.mean(sample(time, wave["inp"] - wave["inn"], edges)))
    vref = float(np.mean(sample(time, wave["vrefp"] - wave["vrefn"], edges)))
    error = dc_error_mv(bits, vin, vref, RECORD)

    charge = sample(time, wave["qvdd"], [edges[0], ends])
    power = vdd * (charge[1] - charge[0]) / (ends - edges[0])

    # Outputs at the end of their own transfers: y1 before a rising edge, y2 before a falling one
    y1_times = rising[rising > 1.5 * period] - 0.05 * period
    y2_times = falling[falling > 1.5 * period] - 0.05 * period
    y1_cm = sample(time, (wave["y1p"] + wave["y1n"]) / 2, y1_times)
    y2_cm = sample(time, (wave["y2p"] + wave["y2n"]) / 2, y2_times)
    y1_vcm = sample(time, wave["vcm"], y1_times)
    y2_vcm = sample(time, wave["vcm"], y2_times)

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

    found = {
        "dc_error_mv": error,
        "input_mv": vin * 1e3,
        "power_mw": power * 1e3,
        "cal_done_us": done[0] * 1e6,
        "cal_error": float(np.any(sample(time, wave["cal_error"], edges) > vdd / 2)),
        "y1_cm_v": float(y1_cm[-CM_TAIL:].mean()),
        "y2_cm_v": float(y2_cm[-CM_TAIL:].mean()),
        "x1_cm_cal_min_v": float(x1_cm.min()),
        "x1_cm_cal_max_v": float(x1_cm.max()),
        "x2_cm_cal_min_v": float(x2_cm.min()),
        "x2_cm_cal_max_v": float(x2_cm.max()),
        "cpu_s_per_clock": cpu_seconds / (time[-1] / period),
    }
    # A common mode still moving at the end of the record gives no start-up time; the rest stands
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
    post("modulator_run", "modulator.dat", figures, cpu=True)
