"""Figures of the speed-change run: codes and residuals before and after the change, cal_error and the DC error after it."""

import sys

import numpy as np

from duiramp.bitstream import dc_error_mv
from duiramp.calibration_run import code_per_clock
from duiramp.modulator_run import RECORD, SKIP
from duiramp.waveforms import WaveformError, crossings, post, sample

END = 0.02            # residuals are read this fraction of a clock before their transfer ends


def high(wave, vdd, name, times):
    return sample(wave["time"], wave[name], times) > vdd / 2


def settled_residual(wave, vdd, prefix, phase, plus, minus, start, stop, period):
    """Largest |x difference| at the end of the transfers with the final code, in calibration and not shorted.

    Returns the residual in volts, the number of such transfers and the final code.
    """
    time = wave["time"]
    ends = crossings(time, wave[phase], vdd / 2, rising=False)
    ends = ends[(ends > start) & (ends < stop)] - END * period
    if ends.size == 0:
        raise WaveformError(f"no transfer of {phase} between the change and cal_done")
    code = code_per_clock(wave, vdd, ends, prefix)
    calibrating = high(wave, vdd, "cal", ends) & ~high(wave, vdd, "short", ends)
    changes = np.nonzero(np.diff(code))[0]
    first = changes[-1] + 1 if changes.size else 0
    kept = ends[first:][calibrating[first:]]
    if kept.size == 0:
        return None, 0, float(code[-1])
    difference = sample(time, wave[plus] - wave[minus], kept)
    return float(np.abs(difference).max()), int(kept.size), float(code[-1])


def figures(wave, vdd, cpu_seconds):
    time = wave["time"]
    change = crossings(time, wave["speed"], vdd / 2, rising=True)
    if change.size != 1:
        raise WaveformError(f"speed rose {change.size} times, once expected")
    change = change[0]
    rising = crossings(time, wave["clk"], vdd / 2, rising=True)
    slow_edges = rising[rising < change - 1e-9]
    fast_edges = rising[rising > change + 1e-9]
    if slow_edges.size < 4 or fast_edges.size < 4:
        raise WaveformError("too few clock edges on one side of the change")
    slow_period = float(np.median(np.diff(slow_edges)))
    period = float(np.median(np.diff(fast_edges)))

    # cal_done must rise in the slow speed, fall after the change and rise again
    done = crossings(time, wave["cal_done"], vdd / 2, rising=True)
    undone = crossings(time, wave["cal_done"], vdd / 2, rising=False)
    before = done[done < change]
    after = done[done > change]
    fallen = undone[undone > change]
    if before.size == 0:
        raise WaveformError("cal_done did not rise before the change of speed")
    if fallen.size == 0:
        raise WaveformError("cal_done did not fall after the change of speed")
    if after.size == 0:
        raise WaveformError("cal_done did not rise again after the change of speed")
    redone = after[0]

    found = {
        "slow_conversion_clocks": float(np.count_nonzero((slow_edges > before[0]) & (slow_edges < change))),
        "cal_done_fall_clocks": float(np.count_nonzero((fast_edges > change) & (fast_edges < fallen[0]))),
        "recalibration_clocks": float(np.count_nonzero((fast_edges > change) & (fast_edges < redone))),
    }

    # Codes before and after, and the calibration error flag on either side
    just_before = change - 0.05 * slow_period
    found["code1_before"] = float(code_per_clock(wave, vdd, [just_before], "a")[0])
    found["code2_before"] = float(code_per_clock(wave, vdd, [just_before], "b")[0])
    found["code1_after"] = float(code_per_clock(wave, vdd, [redone], "a")[0])
    found["code2_after"] = float(code_per_clock(wave, vdd, [redone], "b")[0])
    found["cal_error_before"] = float(np.any(high(wave, vdd, "cal_error", slow_edges[slow_edges > before[0]])))
    later = fast_edges[fast_edges > change]
    found["cal_error_after"] = float(np.any(high(wave, vdd, "cal_error", later)))
    found["cal_error_peak_v"] = float(wave["cal_error"][time > change].max())

    # State before and at the change, through the waiting clocks, and timeouts on either side of
    # cal rising: the first fast clocks still convert, the later ones recalibrate
    found["y1_at_change_mv"] = float(sample(time, wave["y1p"] - wave["y1n"], [just_before])[0] * 1e3)
    found["y2_at_change_mv"] = float(sample(time, wave["y2p"] - wave["y2n"], [just_before])[0] * 1e3)
    shorted = crossings(time, wave["short"], vdd / 2, rising=True)
    entry = shorted[shorted > change]
    started = crossings(time, wave["cal"], vdd / 2, rising=True)
    started = started[started > change]
    if entry.size == 0 or started.size == 0:
        raise WaveformError("cal did not rise, or the integrators were not shorted, after the change")
    for index, phase, plus, minus in ((1, "p2e", "y1p", "y1n"), (2, "p1e", "y2p", "y2n")):
        ends = crossings(time, wave[phase], vdd / 2, rising=False)
        level = sample(time, wave[plus] - wave[minus], ends - END * period)
        slow = (ends > before[0]) & (ends < change)
        waiting = (ends > change) & (ends < entry[0])
        found[f"y{index}_slow_peak_mv"] = float(np.abs(level[slow]).max() * 1e3)
        found[f"y{index}_peak_waiting_mv"] = float(np.abs(level[waiting]).max() * 1e3)
        late = high(wave, vdd, f"timeout{index}", ends + 0.1 * period)
        converting = (ends > change) & (ends < started[0])
        recalibrating = (ends > started[0]) & (ends + 0.1 * period < redone)
        found[f"timeouts{index}_before_cal"] = float(np.count_nonzero(late & converting))
        found[f"timeouts{index}"] = float(np.count_nonzero(late & recalibrating))

    # Residuals after the change, as the calibration bench reads them
    for index, prefix, phase, plus, minus in ((1, "a", "p2e", "x1p", "x1n"), (2, "b", "p1e", "x2p", "x2n")):
        residual, count, final = settled_residual(wave, vdd, prefix, phase, plus, minus, change, redone, period)
        found[f"residual{index}_clocks"] = float(count)
        if residual is None:
            print(f"speed_change_run: integrator {index} left calibration in the clock its code froze, "
                  f"so residual{index}_mv is not printed", file=sys.stderr)
        else:
            found[f"residual{index}_mv"] = residual * 1e3

    # DC error of the record after the second cal_done, as modulator_run reads it
    edges = fast_edges[fast_edges > redone][SKIP:SKIP + RECORD]
    if edges.size < RECORD or edges[-1] + period > time[-1]:
        raise WaveformError(f"only {edges.size} whole clocks after the second cal_done, {RECORD} needed")
    bits = (sample(time, wave["dout"], edges - 0.05 * period) > vdd / 2).astype(int)
    vin = float(np.mean(sample(time, wave["inp"] - wave["inn"], edges)))
    vref = float(np.mean(sample(time, wave["vrefp"] - wave["vrefn"], edges)))
    found["input_mv"] = vin * 1e3
    found["record_clocks"] = float(RECORD)
    found["dc_error_mv"] = dc_error_mv(bits, vin, vref, RECORD)
    found["cpu_s"] = cpu_seconds
    found["cpu_s_per_clock"] = cpu_seconds / crossings(wave["time"], wave["clk"], vdd / 2, rising=True).size
    return found


if __name__ == "__main__":
    post("speed_change_run", "speed_change.dat", figures, cpu=True)
