import numpy as np
import pytest

from duiramp.cmfb_run import figures
from duiramp.waveforms import WaveformError

VDD = 1.2
PERIOD = 25e-9
STEP = 0.1e-9


def record(settle_clocks=12, kick_clock=20, clocks=80, kick_volts=0.5, jump=0.06, error=0.0, step=0.155):
    """The common mode jumps by jump at the kick and returns in a straight line over settle_clocks to error above vcm."""
    time = np.arange(0, clocks * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    after = np.clip((time - kick_clock * PERIOD) / PERIOD, 0, None)
    offset = np.where(time < kick_clock * PERIOD, 0.0, jump * np.clip(1 - after / settle_clocks, 0, 1))
    cm = VDD / 2 + error - offset
    return {
        "time": time,
        "clk": np.where(phase < 0.5, VDD, 0.0),
        "kick": np.where(time > (kick_clock + 0.25) * PERIOD, kick_volts, 0.0),
        "vbpc": 0.7 + np.where(time > (kick_clock + 0.25) * PERIOD, step, 0.0),
        "yp": cm + 0.05,
        "yn": cm - 0.05,
        "vcm": np.full_like(time, VDD / 2),
    }


@pytest.mark.parametrize("clocks", [5, 12])
def test_settling_is_counted(clocks):
    result = figures(record(settle_clocks=clocks), VDD, 800.0)
    # within 10 mV of 60 mV after five sixths of the line
    assert result["settle_clocks"] == pytest.approx(np.ceil(clocks * 5 / 6), abs=1)
    assert result["kick_mv"] == pytest.approx(155, abs=1)
    assert result["cm_peak_mv"] == pytest.approx(60 * (1 - 0.95 / clocks), abs=0.5)   # first end 0.95 clocks in
    assert result["cpu_s_per_clock"] == pytest.approx(10, rel=0.01)   # 800 s over 80 clocks


@pytest.mark.parametrize("error", [0.006, -0.004])
def test_common_mode_error_is_signed(error):
    result = figures(record(error=error), VDD, 800.0)
    assert result["cm_error_mv"] == pytest.approx(error * 1e3, abs=0.01)


def test_common_mode_error_follows_vcm():
    wave = record()
    wave["vcm"] = wave["vcm"] + 0.005
    assert figures(wave, VDD, 800.0)["cm_error_mv"] == pytest.approx(-5, abs=0.01)


@pytest.mark.parametrize("error", [0.015, -0.015])
def test_common_mode_beside_vcm_never_settles(error):
    result = figures(record(error=error), VDD, 800.0)
    assert "settle_clocks" not in result
    assert result["cm_error_mv"] == pytest.approx(error * 1e3, abs=0.01)


def test_missing_vcm_fails():
    wave = record()
    del wave["vcm"]
    with pytest.raises(WaveformError):
        figures(wave, VDD, 800.0)


def test_short_kick_fails():
    with pytest.raises(WaveformError):
        figures(record(step=0.14), VDD, 800.0)


def test_no_kick_fails():
    with pytest.raises(WaveformError):
        figures(record(kick_volts=0.0), VDD, 800.0)


def test_unsettled_fails():
    assert "settle_clocks" not in figures(record(settle_clocks=200, jump=0.5), VDD, 800.0)


def test_a_step_that_never_returns_never_settles():
    """A CMFB with no feedback: the common mode steps by 200 mV at the kick and parks there."""
    result = figures(record(settle_clocks=1e9, jump=0.2), VDD, 800.0)
    assert "settle_clocks" not in result
    assert abs(result["cm_error_mv"]) == pytest.approx(200, abs=0.01)
