"""Waveform files written by ngspice's wrdata, and the few operations the benches need on them."""

import os
import sys
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Columns of a file written with wr_vecnames and wr_singlescale set, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise WaveformError(f"{path}: no header of vector names")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise WaveformError(f"{path}: rows do not match the {len(names)} names of the header")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, interpolated linearly."""
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Values at the given times; a time outside the record is an error."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveformError("a sampling time lies outside the record")
    return np.interp(at, time, value)


def settled_from(times, values, target, band, tail):
    """The first time from which every later value stays within band of target (a level or one per value).

    At least tail values must follow inside the band, so that a record which ends as the value
    arrives does not count as settled.
    """
    target = np.broadcast_to(np.asarray(target, dtype=float), values.shape)
    outside = np.nonzero(np.abs(values - target) > band)[0]
    first = outside[-1] + 1 if outside.size else 0
    if values.size - first < tail:
        raise WaveformError(f"not within {band * 1e3:.0f} mV of its target for {tail} values at the end of the record")
    return times[first]


def window_mean(time, value, start, stop):
    """Time average of value from start to stop."""
    if stop <= start:
        raise WaveformError("an empty averaging window")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.concatenate([sample(time, value, [start]), value[inside], sample(time, value, [stop])])
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2) / (stop - start))


def peak_to_peak(time, value, starts, length):
    """Peak-to-peak of value within each window [start, start + length)."""
    spans = []
    for start in starts:
        levels = sample(time, value, [start, start + length])
        inside = value[(time > start) & (time < start + length)]
        spans.append(np.ptp(np.concatenate([levels, inside])))
    return np.array(spans)


def line_slope(time, value):
    """Slope of the least-squares straight line through the points."""
    if time.size < 3:
        raise WaveformError("fewer than three points for a straight-line fit")
    centred = time - time.mean()
    return float(np.dot(centred, value - value.mean()) / np.dot(centred, centred))


def log_seconds(log):
    """Total CPU seconds that ngspice reported in a run log (rusage)."""
    for line in Path(log).read_text(errors="replace").split("\n"):
        if line.strip().lower().startswith("total analysis time"):
            return float(line.split("=")[1].split()[0])
    raise WaveformError(f"{log}: no 'Total analysis time' line (rusage all missing)")


def post(program, data, figures, cpu=False):
    """Prints a bench's figures as 'name = value' from its wave file in $SIGNOFF_DIR, or exits with 1."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        wave = read_wrdata(folder / data)
        extra = (log_seconds(folder / "run.log"),) if cpu else ()
        found = figures(wave, vdd, *extra)
    except (WaveformError, ValueError, KeyError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
