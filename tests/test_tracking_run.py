from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from duiramp.tracking_run import CLOCKS, SKIP, TrackingError, error_figures, predictions, residual_figures, transfers
from duiramp.waveforms import WaveformError, read_wrdata

CASE = Path(__file__).parent / "cases" / "tracking_record.dat"
VDD = 1.2
PERIOD = 25e-9
EDGE = 0.1e-9
RELEASE = 0.3e-6
TRANSFERS = 120
ROWS = 12             # rows a clock
NAMES = ["time", "clk", "rst_n", "p1", "tre", "cal", "up", "un", "yp", "yn", "xp", "xn", "bit", "timeout",
         "k0", "k1", "k2", "k3", "k4", "k5", "kh"]
CALIBRATION_END = RELEASE + 8 * PERIOD
CODE = 22.5           # bits 1, 2 and 4 and the half step

# Known error of the transistors' y against the stand-in model: 2 mV mean, 1 mV alternating,
# so 2.236 mV rms and 3 mV at worst.
MEAN = 2e-3
SWING = 1e-3


class Step(NamedTuple):
    y: float
    x: float
    overshoot: float
    timeout: bool


def ideal_step(params, y_prev, x_prev, u, v, code, rng=None, stage=1):
    y = y_prev + 0.25 * (u - 0.4 * v) - 1.25 * x_prev
    return Step(y, 0.0, 0.0, False)


def input_at(time):
    return 0.2 * np.sin(2 * np.pi * (time - RELEASE) / (20 * PERIOD)) * (time > RELEASE)


def known_error(k):
    return MEAN + SWING * (-1) ** k


def write_record(path):
    """Clocks of 25 ns: p1 in the clock's high half, p2e from 2% to 48% of the period, y settled
    from 40%. The input is a 0.2 V sine of 20 clocks, so a read at the wrong edge is far off.
    Calibration ends eight clocks after the release at CODE."""
    rows, y, x, v = [], 0.0, 0.0, 1
    for clock in range(TRANSFERS + 12):
        start = clock * PERIOD
        released = clock >= round(CALIBRATION_END / PERIOD)
        sampled = start - 0.5 * EDGE                     # p1 of the previous half period falls here
        u = float(input_at(sampled))
        y_new, x_new = y, x
        if released:
            y_new = ideal_step(None, y, x, u, v, 0).y - known_error(clock)
            x_new = 0.5e-3 * np.cos(clock)
        bit_next = 1 if y_new > 0 else -1

        def row(time, clk, p1, tre, y_out, x_out, bit):
            level = input_at(time)
            cal = VDD * (time < CALIBRATION_END - 0.3 * PERIOD)
            halves = round(2 * CODE)
            code = [VDD * (halves >> (bit + 1) & 1) for bit in range(6)] + [VDD * (halves & 1)]
            rows.append([time, clk, VDD * (time > RELEASE), p1, tre, cal, 0.6 + level / 2, 0.6 - level / 2,
                         0.6 + y_out / 2, 0.6 - y_out / 2, 0.7 + x_out / 2, 0.7 - x_out / 2,
                         VDD * (bit > 0), 0.0] + code)

        # p1 falls at the start of the period, the transfer runs in the low half
        row(start - EDGE, VDD, VDD, 0, y, x, v)
        row(sampled, VDD / 2, VDD / 2, 0, y, x, v)
        row(start, 0, 0, 0, y, x, v)
        row(start + 0.02 * PERIOD, 0, 0, 0, y, x, v)
        row(start + 0.02 * PERIOD + EDGE, 0, 0, VDD, y + 0.05, x + 0.01, v)  # preset
        row(start + 0.40 * PERIOD, 0, 0, VDD, y_new, x_new, v)
        row(start + 0.48 * PERIOD, 0, 0, VDD, y_new, x_new, v)
        row(start + 0.48 * PERIOD + EDGE, 0, 0, 0, y_new + 1e-3, x_new, v)  # disturbed after the read
        row(start + 0.50 * PERIOD, 0, 0, 0, y_new + 1e-3, x_new, v)
        row(start + 0.50 * PERIOD + EDGE, VDD, VDD, 0, y_new + 1e-3, x_new, v)
        row(start + 0.54 * PERIOD, VDD, VDD, 0, y_new + 1e-3, x_new, bit_next)
        row(start + 0.75 * PERIOD, VDD, VDD, 0, y_new + 1e-3, x_new, bit_next)
        y, x, v = y_new, x_new, bit_next

    lines = [" ".join(NAMES)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


FIRST = round(CALIBRATION_END / PERIOD) + SKIP + 1   # clock of the first judged transfer


def expected():
    errors = np.array([known_error(k) for k in range(FIRST, FIRST + CLOCKS)])
    return np.sqrt(np.mean(errors**2)) * 1e3, np.mean(errors) * 1e3


def figures(path):
    record = transfers(read_wrdata(path), VDD)
    return error_figures(predictions(None, record, 0, ideal_step), record["y"][1:])


def test_known_error():
    rms, mean = expected()
    found = figures(CASE)
    assert found["rms_mv"] == pytest.approx(rms, rel=0.02)
    assert found["mean_error_mv"] == pytest.approx(mean, rel=0.02)
    assert found["worst_error_mv"] == pytest.approx(3.0, rel=0.02)


def test_logic_code():
    assert transfers(read_wrdata(CASE), VDD)["code"] == CODE


def test_moving_code_refused():
    wave = read_wrdata(CASE)
    wave["k0"] = np.where(wave["time"] > CALIBRATION_END + 50 * PERIOD, VDD, 0.0)
    with pytest.raises(WaveformError):
        transfers(wave, VDD)


def test_no_conversion_refused():
    wave = read_wrdata(CASE)
    wave["cal"] = np.full_like(wave["time"], VDD)
    with pytest.raises(WaveformError):
        transfers(wave, VDD)


def test_missing_clock_refused(tmp_path):
    lines = CASE.read_text().split("\n")
    middle = 1 + ROWS * 60
    broken = tmp_path / "missing.dat"
    broken.write_text("\n".join(lines[:middle] + lines[middle + ROWS:]))
    with pytest.raises(WaveformError):
        figures(broken)


def test_garbled_line_refused(tmp_path):
    lines = CASE.read_text().split("\n")
    lines[500] = lines[500][:30] + " x7 " + lines[500][30:]
    broken = tmp_path / "garbled.dat"
    broken.write_text("\n".join(lines))
    with pytest.raises(WaveformError):
        figures(broken)


def test_short_record_refused(tmp_path):
    lines = CASE.read_text().split("\n")
    broken = tmp_path / "short.dat"
    broken.write_text("\n".join(lines[: 1 + ROWS * 100]))
    with pytest.raises(WaveformError):
        figures(broken)


def test_known_residual():
    found = residual_figures(transfers(read_wrdata(CASE), VDD))
    clocks = np.arange(FIRST, FIRST + CLOCKS)
    assert found["x_end_max_mv"] == pytest.approx(np.max(np.abs(0.5 * np.cos(clocks))), rel=0.02)
    assert found["x_end_max_mv"] < 3


def test_residual_following_the_output_fails_its_row(tmp_path):
    """A record whose x difference at the end of each transfer follows y1 by 5%, as a correction
    that holds at one output level only would leave it, must read well over the row's 3 mV."""
    wave = read_wrdata(CASE)
    y = wave["yp"] - wave["yn"]
    wave["xp"], wave["xn"] = 0.7 + 0.025 * y, 0.7 - 0.025 * y
    found = residual_figures(transfers(wave, VDD))
    assert found["x_end_max_mv"] > 3


def test_too_few_residuals_refused():
    with pytest.raises(TrackingError):
        residual_figures({"x": np.zeros(CLOCKS)})


def test_too_few_errors_refused():
    with pytest.raises(TrackingError):
        error_figures(np.zeros(CLOCKS - 1), np.zeros(CLOCKS - 1))


if __name__ == "__main__":
    write_record(CASE)
