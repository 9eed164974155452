import numpy as np
import pytest

from duiramp.calibration_run import figures
from duiramp.waveforms import WaveformError

VDD = 1.2
PERIOD = 25e-9
STEP = 0.05e-9
NS = 1e-9

# Transfer in the clock's low half: the ramp crosses zero at 19.5 ns, trips at 20.6, the strobe rises
# at 20.7, on falls at 20.9, the sources stop at 21.0 and the plates switch from 21.1 to 21.15 ns.
SLOPE = 0.06 / NS
ZERO, TRIP, STROBE, OFF, STOP = 19.5 * NS, 20.6 * NS, 20.7 * NS, 20.9 * NS, 21.0 * NS
PLATES, PLATES_END = 21.1 * NS, 21.15 * NS
LSB = 2.2e-3
GAIN = 21.0
OVERSHOOT = SLOPE * (STOP - ZERO)  # 90 mV


def codes(frozen_at=30, clocks=60):
    """Mid-code, eight steps up, reversals, then frozen at 40."""
    walk = [32 + min(k, 8) for k in range(frozen_at - 4)] + [41, 40, 41, 40]
    return np.array(walk + [40] * (clocks - frozen_at))


def record(code=None, residuals=None, clocks=60, lsb=LSB, tail=False, plates=PLATES, static=0.0, gain=GAIN):
    """Synthetic waves of the first integrator's transfers at a known overshoot and array step.

    With tail set the sources fade out linearly from the strobe to 0.3 ns after it instead of
    stopping at once. residuals, where given, shift each clock's transfer to end at that x difference.
    The detector balances at an x difference of static, and its copy steps from +1 to -1 mV halfway.
    """
    code = codes(clocks=clocks) if code is None else code
    time = np.arange(0, clocks * PERIOD, STEP)
    within = time % PERIOD
    phase = within / PERIOD
    index = (time // PERIOD).astype(int)

    if tail:
        fade = np.clip((within - STROBE) / (0.3 * NS), 0, 1)
        ramp = SLOPE * (np.minimum(within, STROBE) - ZERO) + SLOPE * 0.3 * NS * (fade - fade**2 / 2)
        overshoot = SLOPE * (STROBE - ZERO + 0.15 * NS)
    else:
        ramp = SLOPE * (np.minimum(within, STOP) - ZERO)
        overshoot = OVERSHOOT
    switched = np.clip((within - plates) / (PLATES_END - PLATES), 0, 1)
    difference = ramp - code[index] * lsb * switched
    if residuals is not None:
        settled = overshoot - code[index] * lsb
        difference = difference + residuals[index] - settled
    difference = np.where(phase < 0.54, -0.3, difference)  # preset

    wave = {
        "time": time,
        "clk": np.where(phase < 0.5, VDD, 0.0),
        "rst_n": np.where(time > 1.2 * PERIOD, VDD, 0.0),
        "tre": np.where((phase > 0.5) & (phase < 0.98), VDD, 0.0),
        "corr": np.where((within >= STROBE) & (phase < 0.98), VDD, 0.0),
        "trip": np.where((within >= TRIP) & (phase < 0.98), VDD, 0.0),
        "on": np.where((phase > 0.54) & (within < OFF), VDD, 0.0),
        "timeout": np.zeros_like(time),
        "xp": 0.9 + difference / 2,
        "xn": 0.9 - difference / 2,
    }
    steps = np.floor(code[index]).astype(int)
    for bit in range(6):
        wave[f"k{bit}"] = ((steps >> bit) & 1) * VDD
    wave["kh"] = (code[index] != steps) * VDD
    latch = np.clip(gain * (difference - static), -0.5, 0.5)
    wave["dp"], wave["dn"] = 0.7 + latch / 2, 0.7 - latch / 2
    wave["gain_in"] = np.where(time < clocks * PERIOD / 2, 1e-3, -1e-3)
    wave["gain_out"] = gain * wave["gain_in"] + 0.03
    return wave


def test_known_run():
    result = figures(record(), VDD, 60.0)
    assert result["clocks"] == 27          # last move at clock 29, counted from the edge at clock 2
    assert result["code"] == 40
    assert result["residual_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["untrimmed_mv"] == pytest.approx(90.0, abs=0.05)
    assert result["correction_mv"] == pytest.approx(88.0, abs=0.05)
    assert result["lsb_mv"] == pytest.approx(2.2, abs=0.002)
    assert result["trip_to_off_ns"] == pytest.approx(0.3, abs=0.01)
    assert result["timeouts"] == 0
    assert result["cpu_s_per_clock"] == pytest.approx(1.0, rel=0.01)


def test_old_reading_before_the_strobe_is_not_taken():
    result = figures(record(), VDD, 60.0)
    assert result["untrimmed_mv"] > SLOPE * (STROBE - ZERO) * 1e3 + 10


def test_sources_fading_after_the_strobe():
    result = figures(record(tail=True), VDD, 60.0)
    overshoot = SLOPE * (STROBE - ZERO + 0.15 * NS) * 1e3
    assert result["untrimmed_mv"] == pytest.approx(overshoot, abs=0.2)
    assert result["correction_mv"] == pytest.approx(88.0, abs=0.2)
    assert result["residual_mv"] == pytest.approx(88.0 - overshoot, abs=0.01)


@pytest.mark.parametrize("where", [31, 44])
def test_worst_residual_is_found_in_either_place(where):
    residuals = np.full(60, 1.0e-3)
    residuals[where] = -2.5e-3
    residuals[75 - where] = 2.0e-3
    result = figures(record(residuals=residuals), VDD, 60.0)
    assert result["residual_mv"] == pytest.approx(2.5, abs=0.01)
    assert result["untrimmed_mv"] == pytest.approx(90.0, abs=0.05)
    assert result["correction_mv"] == pytest.approx(88.0, abs=0.05)


def test_timeouts_are_counted():
    wave = record()
    phase = (wave["time"] % PERIOD) / PERIOD
    index = (wave["time"] // PERIOD).astype(int)
    wave["timeout"] = np.where((index % 10 == 3) & (phase > 0.98), VDD, 0.0)
    wave["timeout"] = np.where((index % 10 == 4) & (phase < 0.5), VDD, wave["timeout"])
    assert figures(wave, VDD, 60.0)["timeouts"] == 6


def test_unsettled_search_fails():
    code = 32 + (np.arange(60) % 2)
    with pytest.raises(WaveformError):
        figures(record(code=code), VDD, 60.0)


def test_missing_reset_fails():
    wave = record()
    wave["rst_n"] = np.zeros_like(wave["time"])
    with pytest.raises(WaveformError):
        figures(wave, VDD, 60.0)


def array_refused(wave, capsys):
    """The array's figures are left out with a reason, while the residual is still printed."""
    result = figures(wave, VDD, 60.0)
    assert not {"untrimmed_mv", "correction_mv", "lsb_mv"} & set(result)
    assert "not printed" in capsys.readouterr().err
    return result


def test_array_strapped_the_wrong_way_is_refused(capsys):
    array_refused(record(lsb=-LSB), capsys)


@pytest.mark.parametrize("lsb", [0.0, 0.1e-3])
def test_array_that_applies_nothing_is_refused(lsb, capsys):
    result = array_refused(record(lsb=lsb), capsys)
    assert result["residual_mv"] > 80


def test_array_switching_while_the_ramp_still_runs_is_refused(capsys):
    array_refused(record(plates=20.95 * NS), capsys)


def test_array_switching_before_on_falls_is_refused(capsys):
    wave = record()
    within = wave["time"] % PERIOD
    wave["on"] = np.where((within > 0.54 * PERIOD) & (within < 21.2 * NS), VDD, 0.0)
    array_refused(wave, capsys)


def test_array_that_is_never_strobed_leaves_a_failing_residual(capsys):
    """Both arrays strapped alike: the search pins, the strobe stops and the overshoot stays."""
    wave = record(lsb=0.0)
    wave["corr"] = np.zeros_like(wave["time"])
    result = array_refused(wave, capsys)
    assert result["residual_mv"] == pytest.approx(OVERSHOOT * 1e3, abs=0.05)


def test_a_second_trip_after_the_array_is_ignored():
    wave = record()
    within = wave["time"] % PERIOD
    phase = within / PERIOD
    wave["trip"] = np.where((within >= TRIP) & ((within < 22 * NS) | (within >= 23 * NS)) & (phase < 0.98), VDD, 0.0)
    result = figures(wave, VDD, 60.0)
    assert result["untrimmed_mv"] == pytest.approx(90.0, abs=0.05)
    assert result["trip_to_off_ns"] == pytest.approx(0.3, abs=0.01)


def test_residual_against_the_balance_point():
    result = figures(record(static=1.5e-3), VDD, 60.0)
    assert result["x_residual_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["residual_mv"] == pytest.approx(0.5, abs=0.01)
    assert result["static_offset_mv"] == pytest.approx(1.5, abs=0.01)
    assert result["detector_gain"] == pytest.approx(GAIN, rel=1e-3)


def test_half_step_is_read_into_the_code():
    code = codes().astype(float)
    code[30:] = 39.5
    result = figures(record(code=code), VDD, 60.0)
    assert result["code"] == 39.5
    assert result["residual_mv"] == pytest.approx(3.1, abs=0.01)


def test_detector_copy_that_never_steps_is_refused():
    wave = record()
    wave["gain_in"] = np.full_like(wave["time"], 1e-3)
    with pytest.raises(WaveformError):
        figures(wave, VDD, 60.0)


def test_detector_copy_without_gain_is_refused():
    wave = record()
    wave["gain_out"] = 0.5 * wave["gain_in"]
    with pytest.raises(WaveformError):
        figures(wave, VDD, 60.0)


def test_clipped_latch_inputs_leave_x_as_the_residual(capsys):
    result = array_refused(record(lsb=0.0), capsys)
    assert result["residual_mv"] == pytest.approx(OVERSHOOT * 1e3, abs=0.05)
