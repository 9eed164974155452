import numpy as np
import pytest

from duiramp.modulator_run import figures
from duiramp.waveforms import WaveformError
from tests.test_bitstream import first_order_bits

VDD = 1.2
VCM = VDD / 2
PERIOD = 25e-9
STEP = 0.1e-9
START = 43            # first record clock: cal_done at clock 40, two clocks skipped

# Ramp slopes in V/ns below and above vcm; unequal so that a swapped window or sign shows
P_BOTTOM, P_TOP = 0.050, 0.040
N_BOTTOM, N_TOP = 0.045, 0.060


def ramp(since, preset, first, second, final):
    """An output ramping from preset at slope first until vcm and at slope second after it, held at final."""
    direction = 1 if preset < VCM else -1
    to_vcm = (VCM - preset) / (direction * first)
    level = np.where(since < to_vcm, preset + direction * first * since, VCM + direction * second * (since - to_vcm))
    return np.minimum(level, final) if direction > 0 else np.maximum(level, final)


def record(clocks=200, done_clock=40, bits=None, current=500e-6, cm_step_clock=20, swing=None):
    """A synthetic run: dout holds each bit from a falling edge and its inverse after the rising edge.

    y1 ramps in the clock's low half while on1 is high, from the presets to cm +- swing (per clock).
    """
    time = np.arange(0, clocks * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, VDD, 0.0)
    index = (time // PERIOD).astype(int)
    if bits is None:
        bits = np.concatenate([np.zeros(done_clock + 3, int), first_order_bits(0.5, clocks)])
    held = bits[index]
    dout = np.where(phase >= 0.5, held, 1 - held) * VDD
    cm = np.where(index < cm_step_clock, 0.5, VCM)
    swing = np.full(clocks, 0.15) if swing is None else swing

    on = (phase >= 0.54) & (phase < 0.94)
    since = np.maximum(phase - 0.54, 0) * PERIOD * 1e9
    y1p = ramp(since, 0.3, P_BOTTOM, P_TOP, VCM + swing[index])
    y1n = ramp(since, 0.9, N_TOP, N_BOTTOM, VCM - swing[index])
    y1p = np.where(on, y1p, np.where(phase >= 0.5, 0.3, VCM + swing[index])) + cm - VCM
    y1n = np.where(on, y1n, np.where(phase >= 0.5, 0.9, VCM - swing[index])) + cm - VCM

    return {
        "time": time, "clk": clock, "dout": dout,
        "cal_done": np.where(index >= done_clock, VDD, 0.0), "cal_error": np.zeros_like(time),
        "inp": np.full_like(time, 0.7), "inn": np.full_like(time, 0.5),
        "vrefp": np.full_like(time, 0.8), "vrefn": np.full_like(time, 0.4),
        "qvdd": current * time,
        "y1p": y1p, "y1n": y1n, "y2p": cm, "y2n": cm.copy(), "on1": np.where(on, VDD, 0.0),
        "rst_n": np.where(index >= 4, VDD, 0.0), "vcm": np.full_like(time, VCM),
        "x1p": np.full_like(time, 0.7505), "x1n": np.full_like(time, 0.7495),
        "x2p": np.where(index < 10, 0.4, 0.75), "x2n": np.where(index < 10, 0.4, 0.75),
        "vcas_p": np.where(index < START - 2, 0.5, 0.40), "vcas_n": np.where(index < START - 2, 0.6, 0.72),
        "vbn_chg": np.full_like(time, 0.45), "vbref": np.full_like(time, 0.55), "vbpc1": np.full_like(time, 0.62),
        "p1e": np.where((phase >= 0.02) & (phase < 0.47), VDD, 0.0),
        "p2e": np.where((phase >= 0.52) & (phase < 0.97), VDD, 0.0),
        "bit": held * VDD,
    }


def clock_of(wave):
    return (wave["time"] // PERIOD).astype(int)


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
    assert result["y1_cm_error_mv"] == pytest.approx(0, abs=0.01)
    assert result["y1_cm_scatter_mv"] == pytest.approx(0, abs=0.01)
    assert result["cpu_s_per_clock"] == pytest.approx(0.5, rel=0.01)
    assert result["x1_end_max_mv"] == pytest.approx(1.0, abs=1e-6)
    assert result["x2_end_max_mv"] == pytest.approx(0.0, abs=1e-6)


def test_bits_are_taken_before_the_rising_edge():
    wave = record()
    wave["dout"] = VDD - wave["dout"]
    assert figures(wave, VDD, 100.0)["dc_error_mv"] > 300


def test_late_common_mode_sets_ready():
    result = figures(record(cm_step_clock=60), VDD, 100.0)
    assert result["ready_us"] == pytest.approx(60 * PERIOD * 1e6, abs=0.03)


def test_unsettled_common_mode_leaves_out_ready_only():
    wave = record()
    wobble = np.where(clock_of(wave) % 2 == 0, 0.03, -0.03)
    wave["y1p"] = wave["y1p"] + wobble
    wave["y1n"] = wave["y1n"] + wobble
    result = figures(wave, VDD, 100.0)
    assert "ready_us" not in result and "cm_settled_us" not in result
    assert result["dc_error_mv"] < 3


@pytest.mark.parametrize("output", ["y1", "y2"])
def test_a_common_mode_that_never_returns_gives_no_ready(output):
    wave = record()
    step = np.where(clock_of(wave) >= 30, 0.2, 0.0)
    wave[f"{output}p"] = wave[f"{output}p"] + step
    wave[f"{output}n"] = wave[f"{output}n"] + step
    result = figures(wave, VDD, 100.0)
    assert "ready_us" not in result and "cm_settled_us" not in result
    assert result[f"{output}_cm_error_mv"] == pytest.approx(200, abs=0.1)
    assert result["dc_error_mv"] < 3 and result["power_mw"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("output", ["y1", "y2"])
def test_a_common_mode_beside_vcm_gives_no_ready(output):
    wave = record()
    wave[f"{output}p"] = wave[f"{output}p"] - 0.015
    wave[f"{output}n"] = wave[f"{output}n"] - 0.015
    result = figures(wave, VDD, 100.0)
    assert "ready_us" not in result and "cm_settled_us" not in result
    assert result[f"{output}_cm_error_mv"] == pytest.approx(-15, abs=0.1)
    assert result[f"{output}_cm_v"] == pytest.approx(VCM - 0.015, abs=1e-4)
    assert result["dc_error_mv"] < 3


@pytest.mark.parametrize("first, second", [(0.005, -0.007), (-0.007, 0.005), (0.007, -0.005)])
def test_common_mode_error_and_scatter_over_the_record(first, second):
    wave = record()
    clock = clock_of(wave)
    shift = np.where(clock >= START, 0.003, 0.0)
    shift = shift + np.where(clock == 70, first, 0.0) + np.where(clock == 150, second, 0.0)
    # A large excursion before the record counts for neither figure
    shift = shift + np.where(clock == 30, 0.05, 0.0)
    wave["y2p"] = wave["y2p"] + shift
    wave["y2n"] = wave["y2n"] + shift
    result = figures(wave, VDD, 100.0)
    mean = 3 + (first + second) * 1e3 / 128
    assert result["y2_cm_error_mv"] == pytest.approx(mean, abs=0.01)
    assert result["y2_cm_scatter_mv"] == pytest.approx(7 - abs(first + second) * 1e3 / 128, abs=0.01)
    assert result["y1_cm_scatter_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("early, late", [(0.012, 0.008), (0.008, 0.012)])
def test_bias_line_means_and_swings(early, late):
    wave = record()
    clock = clock_of(wave)
    phase = (wave["time"] % PERIOD) / PERIOD
    square = np.where(phase < 0.5, 0.5, -0.5)
    amplitude = np.where(clock == 60, early, np.where(clock == 160, late, 0.004))
    wave["vcas_p"] = wave["vcas_p"] + amplitude * square
    wave["vcas_n"] = wave["vcas_n"] - 0.003 * square
    result = figures(wave, VDD, 100.0)
    assert result["vcas_p_mean_v"] == pytest.approx(0.40, abs=1e-4)
    assert result["vcas_n_mean_v"] == pytest.approx(0.72, abs=1e-4)
    assert result["vcas_p_swing_mv"] == pytest.approx(12, abs=0.05)
    assert result["vcas_n_swing_mv"] == pytest.approx(3, abs=0.05)
    assert result["vbn_chg_mean_v"] == pytest.approx(0.45)
    assert result["vbref_mean_v"] == pytest.approx(0.55)
    assert result["vbpc1_mean_v"] == pytest.approx(0.62)


def test_ramp_slopes_at_bottom_and_top():
    result = figures(record(), VDD, 100.0)
    assert result["p_slope_bottom_mv_ns"] == pytest.approx(P_BOTTOM * 1e3, rel=1e-3)
    assert result["p_slope_top_mv_ns"] == pytest.approx(P_TOP * 1e3, rel=1e-3)
    assert result["n_slope_bottom_mv_ns"] == pytest.approx(N_BOTTOM * 1e3, rel=1e-3)
    assert result["n_slope_top_mv_ns"] == pytest.approx(N_TOP * 1e3, rel=1e-3)


def test_a_window_crossed_by_four_ramps_gets_no_slope(capsys):
    swing = np.full(200, 0.10)  # ends inside the top window, so those ramps do not cross it
    swing[[50, 80, 110, 140]] = 0.15
    result = figures(record(swing=swing), VDD, 100.0)
    assert "p_slope_top_mv_ns" not in result and "n_slope_bottom_mv_ns" not in result
    assert result["p_slope_bottom_mv_ns"] == pytest.approx(P_BOTTOM * 1e3, rel=1e-3)
    assert result["n_slope_top_mv_ns"] == pytest.approx(N_TOP * 1e3, rel=1e-3)
    assert "p_slope_top_mv_ns is not printed" in capsys.readouterr().err

    swing[170] = 0.15
    assert "p_slope_top_mv_ns" in figures(record(swing=swing), VDD, 100.0)


def test_ramp_enable_stuck_low_gives_no_slopes(capsys):
    wave = record()
    wave["on1"] = np.zeros_like(wave["time"])
    result = figures(wave, VDD, 100.0)
    assert not any(name.endswith("_mv_ns") for name in result)
    assert result["dc_error_mv"] < 3
    assert capsys.readouterr().err.count("is not printed") == 4


def test_short_record_fails():
    with pytest.raises(WaveformError):
        figures(record(clocks=150, done_clock=40), VDD, 100.0)


def test_no_cal_done_fails():
    wave = record()
    wave["cal_done"] = np.zeros_like(wave["time"])
    with pytest.raises(WaveformError):
        figures(wave, VDD, 100.0)


def test_missing_vector_fails():
    wave = record()
    del wave["vcas_n"]
    with pytest.raises(WaveformError):
        figures(wave, VDD, 100.0)


def test_a_short_record_gives_power_but_no_dc_error():
    wave = record(clocks=90, done_clock=40)
    result = figures(wave, VDD, 100.0, record=32)
    assert "dc_error_mv" not in result
    assert result["power_mw"] == pytest.approx(0.6, rel=1e-3)
    with pytest.raises(WaveformError):
        figures(wave, VDD, 100.0)


def end_window(wave, phase_from, phase_to):
    phase = (wave["time"] % PERIOD) / PERIOD
    return (phase >= phase_from) & (phase < phase_to)


def test_a_residual_that_follows_the_bit_is_read_at_the_end_of_the_transfer():
    """A first integrator that leaves 16 mV at x at the end of every transfer with the low bit, as
    one whose C1 joins x late does, reads 16 mV against the 3 mV of the residual row."""
    wave = record()
    low = wave["bit"] < VDD / 2
    late = end_window(wave, 0.9, 0.97) & low
    wave["x1p"] = np.where(late, wave["x1p"] - 0.0085, wave["x1p"])
    wave["x1n"] = np.where(late, wave["x1n"] + 0.0085, wave["x1n"])
    result = figures(wave, VDD, 100.0)
    assert result["x1_end_max_mv"] == pytest.approx(16.0, abs=1e-6)
    assert result["x1_end_worst_mv"] == pytest.approx(-16.0, abs=1e-6)
    assert result["x1_end_mean_bit_low_mv"] == pytest.approx(-16.0, abs=1e-6)
    assert result["x1_end_max_bit_high_mv"] == pytest.approx(1.0, abs=1e-6)
    assert result["x2_end_max_mv"] == pytest.approx(0.0, abs=1e-6)


def test_x_before_the_end_and_after_the_phase_does_not_count():
    wave = record()
    ramping = end_window(wave, 0.55, 0.9) | end_window(wave, 0.97, 1.0)
    wave["x1p"] = np.where(ramping, wave["x1p"] + 0.05, wave["x1p"])
    second = end_window(wave, 0.0, 0.4)
    wave["x2p"] = np.where(second, wave["x2p"] + 0.004, wave["x2p"])
    result = figures(wave, VDD, 100.0)
    assert result["x1_end_max_mv"] == pytest.approx(1.0, abs=1e-6)
    assert result["x2_end_max_mv"] == pytest.approx(0.0, abs=1e-6)
    wave["x2p"] = np.where(end_window(wave, 0.0, 0.47), wave["x2p"] + 0.004, wave["x2p"])
    assert figures(wave, VDD, 100.0)["x2_end_max_mv"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("broken", ["p2e stuck", "p1e missing", "bit between the rails"])
def test_unreadable_transfers_fail(broken):
    wave = record()
    if broken == "p2e stuck":
        wave["p2e"] = np.zeros_like(wave["time"])
    elif broken == "p1e missing":
        del wave["p1e"]
    else:
        wave["bit"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(WaveformError):
        figures(wave, VDD, 100.0)
