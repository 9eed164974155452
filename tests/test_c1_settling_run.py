import numpy as np
import pytest

from duiramp.c1_settling_run import figures
from duiramp.waveforms import WaveformError

VDD = 1.08
PERIOD = 25e-9
STEP = 0.02e-9
NS = 1e-9
STROBE, END = 20.0 * NS, 23.0 * NS   # within each clock
TAU = 0.4 * NS
KICK = 30e-3


def record(clocks=24, tau=TAU, leave=4, strobe=True):
    """C1's right plates settle towards x from a kick at each strobe with time constant tau."""
    time = np.arange(0, clocks * PERIOD, STEP)
    within = time % PERIOD
    high = lambda on: np.where(on, VDD, 0.0)
    since = within - STROBE
    error = np.where(since >= 0, KICK * np.exp(-np.clip(since, 0, None) / tau), 0.0)
    xp, xn = 0.7 + 0 * time, 0.7 + 0 * time
    wave = {
        "time": time,
        "clk": high(within < PERIOD / 2),
        "rst_n": high(time > 2 * PERIOD),
        "tre": high((within > 13 * NS) & (within < END)),
        "cal": high(time < leave * PERIOD + 5 * NS),
        "xp": xp,
        "xn": xn,
        "rp": xp + error / 2,
        "rn": xn - error / 2,
        "corr": high(strobe & (within > STROBE) & (within < STROBE + 1 * NS)),
        "yp": 0.6 + 0 * time,
        "yn": 0.5 + 0 * time,
        "bit": 0 * time,
        "timeout": 0 * time,
    }
    for bit in range(6):
        wave[f"k{bit}"] = high(bit == 1) + 0 * time
    wave["kh"] = high(True) + 0 * time
    return wave


def test_time_constants_from_the_tail():
    found = figures(record(), VDD, 100.0)
    assert found["tau_ns"] == pytest.approx(0.4, rel=0.02)
    assert found["time_constants"] == pytest.approx(3.0 / 0.4, rel=0.03)
    assert found["c1_error_mv"] == pytest.approx(KICK * np.exp(-3.0 / 0.4) * 1e3, rel=0.05)
    assert found["code"] == 2.5


def test_a_settled_plate_prints_no_time_constant():
    found = figures(record(tau=0.02 * NS), VDD, 100.0)
    assert found["tail_transfers"] == 0
    assert "tau_ns" not in found and "time_constants" not in found
    assert found["c1_error_mv"] < 0.05


def test_a_slow_plate_fails_five_time_constants():
    found = figures(record(tau=1.0 * NS), VDD, 100.0)
    assert found["time_constants"] < 5
    assert found["c1_error_mv"] > 1


def test_no_strobe_is_refused():
    with pytest.raises(WaveformError):
        figures(record(strobe=False), VDD, 100.0)


def test_a_record_that_never_leaves_calibration_is_refused():
    with pytest.raises(WaveformError):
        figures(record(leave=100), VDD, 100.0)
