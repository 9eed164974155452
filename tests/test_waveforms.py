from pathlib import Path

import numpy as np
import pytest

from duiramp.waveforms import (WaveformError, crossings, line_slope, log_seconds, peak_to_peak, post, read_wrdata, sample,
                               settled_from, window_mean)

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns():
    wave = read_wrdata(CASES / "wrdata_ramp.dat")
    assert set(wave) == {"time", "v(ramp)", "v(step)"}
    assert wave["v(ramp)"][-1] == pytest.approx(1.0)


def test_rising_and_falling_crossings_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, value, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_crossing_of_a_ramp_is_interpolated():
    wave = read_wrdata(CASES / "wrdata_ramp.dat")
    assert crossings(wave["time"], wave["v(ramp)"], 0.35) == pytest.approx([3.5e-9])


def test_sampling_outside_the_record_fails():
    wave = read_wrdata(CASES / "wrdata_ramp.dat")
    assert sample(wave["time"], wave["v(ramp)"], [5e-9]) == pytest.approx([0.5])
    with pytest.raises(WaveformError):
        sample(wave["time"], wave["v(ramp)"], [11e-9])


def test_garbled_file_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_garbled.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.dat")


def test_cpu_time_is_read_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 20\nTotal analysis time (seconds) = 12.5\n")
    assert log_seconds(log) == 12.5
    log.write_text("No. of Data Rows : 20\n")
    with pytest.raises(WaveformError):
        log_seconds(log)


def test_post_prints_figures_of_the_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "wave.dat").write_text((CASES / "wrdata_ramp.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    post("bench", "wave.dat", lambda wave, vdd: {"last_v": wave["v(ramp)"][-1] * vdd})
    assert capsys.readouterr().out == "last_v = 1.2\n"


def test_post_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit) as stop:
        post("bench", "wave.dat", lambda wave, vdd: {})
    assert stop.value.code == 1


def test_settling_is_judged_against_the_target():
    times = np.arange(40.0)
    values = np.where(times < 10, 0.8, 0.6)
    assert settled_from(times, values, 0.6, 0.01, 16) == 10.0
    assert settled_from(times, values, np.full(40, 0.605), 0.01, 16) == 10.0


def test_a_level_beside_the_target_never_settles():
    times = np.arange(40.0)
    with pytest.raises(WaveformError):
        settled_from(times, np.full(40, 0.615), 0.6, 0.01, 16)


def test_a_step_that_never_returns_never_settles():
    times = np.arange(40.0)
    with pytest.raises(WaveformError):
        settled_from(times, np.where(times < 10, 0.6, 0.8), 0.6, 0.01, 16)


def test_settling_needs_the_tail_inside_the_band():
    times = np.arange(40.0)
    with pytest.raises(WaveformError):
        settled_from(times, np.where(times < 30, 0.8, 0.6), 0.6, 0.01, 16)


def test_window_mean_weighs_by_time():
    time = np.array([0.0, 1.0, 4.0])
    value = np.array([0.0, 2.0, 2.0])
    assert window_mean(time, value, 0.0, 4.0) == pytest.approx(7 / 4)
    assert window_mean(time, value, 0.5, 2.0) == pytest.approx((0.5 * 1.5 + 2.0) / 1.5)
    with pytest.raises(WaveformError):
        window_mean(time, value, 2.0, 2.0)
    with pytest.raises(WaveformError):
        window_mean(time, value, 1.0, 5.0)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_peak_to_peak_of_each_window(first, second):
    time = np.arange(0.0, 4.0, 0.25)
    value = np.where(time == 1.5, first, 0.0) + np.where(time == 2.5, -second, 0.0)
    spans = peak_to_peak(time, value, [0.0, 1.0, 2.0], 0.9)
    assert spans == pytest.approx([0.0, first, second])


def test_line_slope_of_a_noisy_ramp():
    time = np.linspace(0, 1e-9, 11)
    value = 0.5 + 6e7 * time + np.tile([1e-3, -1e-3], 6)[:11]
    assert line_slope(time, value) == pytest.approx(6e7, rel=0.05)
    assert line_slope(time, -value) == pytest.approx(-6e7, rel=0.05)
    with pytest.raises(WaveformError):
        line_slope(time[:2], value[:2])
