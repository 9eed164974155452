import numpy as np
import pytest

from duiramp.modulator_run import figures
from duiramp.waveforms import WaveformError
from tests.test_bitstream import first_order_bits

VDD = 1.2
PERIOD = 25e-9
STEP = 0.5e-9


def record(clocks=200, done_clock=40, bits=None, current=500e-6, cm_step_clock=20):
    """A synthetic run: dout holds each bit from a falling edge and its inverse after the rising edge."""
    time = np.arange(0, clocks * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, VDD, 0.0)
    index = (time // PERIOD).astype(int)
    if bits is None:
        bits = np.concatenate([np.zeros(done_clock + 3, int), first_order_bits(0.5, clocks)])
    held = bits[index]
    dout = np.where(phase >= 0.5, held, 1 - held) * VDD
    cm = np.where(index < cm_step_clock, 0.5, VDD / 2)
    return {
        "time": time, "clk": clock, "dout": dout,
        "cal_done": np.where(index >= done_clock, VDD, 0.0), "cal_error": np.zeros_like(time),
        "inp": np.full_like(time, 0.7), "inn": np.full_like(time, 0.5),
        "vrefp": np.full_like(time, 0.8), "vrefn": np.full_like(time, 0.4),
        "qvdd": current * time,
        "y1p": cm + 0.05, "y1n": cm - 0.05, "y2p": cm, "y2n": cm,
        "rst_n": np.where(index >= 4, VDD, 0.0), "vcm": np.full_like(time, VDD / 2),
        "x1p": np.full_like(time, 0.76), "x1n": np.full_like(time, 0.74),
        "x2p": np.where(index < 10, 0.4, 0.75), "x2n": np.where(index < 10, 0.4, 0.75),
    }


def test_known_run():
    result = figures(record(), VDD, 100.0)
    assert result["dc_error_mv"] < 3
    assert result["input_mv"] == pytest.approx(200)
    assert result["power_mw"] == pytest.approx(0.6, rel=1e-3)
    assert result["cal_done_us"] == pytest.approx(1.0, abs=0.02)
    assert result["x1_cm_cal_min_v"] == pytest.approx(0.75)
    assert result["x2_cm_cal_min_v"] == pytest.approx(0.4)
    assert result["x2_cm_cal_max_v"] == pytest.approx(0.75)
    assert result["cm_settled_us"] == pytest.approx(20 * PERIOD * 1e6, abs=0.03)
    assert result["ready_us"] == pytest.approx(1.0, abs=0.02)
    assert result["cpu_s_per_clock"] == pytest.approx(0.5, rel=0.01)


def test_bits_are_taken_before_the_rising_edge():
    wave = record()
    wave["dout"] = VDD - wave["dout"]
    assert figures(wave, VDD, 100.0)["dc_error_mv"] > 300


def test_late_common_mode_sets_ready():
    result = figures(record(cm_step_clock=60), VDD, 100.0)
    assert result["ready_us"] == pytest.approx(60 * PERIOD * 1e6, abs=0.03)


def test_unsettled_common_mode_leaves_out_ready_only():
    wave = record()
    wobble = np.where((wave["time"] // PERIOD).astype(int) % 2 == 0, 0.03, -0.03)
    wave["y1p"] = wave["y1p"] + wobble
    wave["y1n"] = wave["y1n"] + wobble
    result = figures(wave, VDD, 100.0)
    assert "ready_us" not in result and "cm_settled_us" not in result
    assert result["dc_error_mv"] < 3


def test_short_record_fails():
    with pytest.raises(WaveformError):
        figures(record(clocks=150, done_clock=40), VDD, 100.0)


def test_no_cal_done_fails():
    wave = record()
    wave["cal_done"] = np.zeros_like(wave["time"])
    with pytest.raises(WaveformError):
        figures(wave, VDD, 100.0)
