import numpy as np
import pytest

from duiramp import block_parameters
from duiramp.block_parameters import (CMIM_AREA, CORRECTION_CODE, SEQUENCE, START_LINES, MeasureError, cap_scale,
                                      delay_deck, figure, integrator_deck, integrator_figures, measure,
                                      netlist_capacitors)

LOG = "tests/cases/model/sources.log"


def test_last_printed_figure_is_read():
    text = open(LOG).read()
    assert figure(text, "set_delay") == pytest.approx(2.03534e-10)
    assert figure(text, "slope_p_0") == pytest.approx(5.305513e7)


def test_failed_or_missing_figure_is_refused():
    text = open(LOG).read()
    with pytest.raises(MeasureError, match="not a number"):
        figure(text, "turn_off")
    with pytest.raises(MeasureError, match="no figure"):
        figure(text, "lsb_mv")


def test_capacitors_of_the_cells():
    caps = netlist_capacitors()
    # C1 is 11.5 um square, C2 23 um: 200 and 797 fF with the perimeter
    assert caps["c1"] == pytest.approx(200.2e-15, rel=1e-3)
    assert caps["c2"] == pytest.approx(797.2e-15, rel=1e-3)
    assert caps["c5"] == pytest.approx(50.0e-15, rel=1e-2)
    assert caps["c1"] / caps["c2"] == pytest.approx(0.25, rel=0.01)
    assert 560e-15 < caps["cx_mim_wire"][0] < 600e-15


def test_corner_mim_scale(tmp_path):
    lib = tmp_path / "cornerCAP.lib"
    lib.write_text(".LIB cap_wcs\n.param cap_carea = 1.1*1.5E-15\n.ENDL cap_wcs\n.LIB cap_wcs_mismatch\n"
                   ".param cap_carea = 2E-15\n.ENDL\n.LIB cap_bcs\n.param cap_carea = 1.4E-15\n.ENDL\n")
    assert cap_scale(f".lib {lib} cap_bcs\n") == pytest.approx(1.4e-15 / CMIM_AREA)
    assert cap_scale(f".lib {lib} cap_wcs\n") == pytest.approx(1.1)
    with pytest.raises(MeasureError, match="no cap_carea"):
        cap_scale(f".lib {lib} cap_typ\n")


def test_delay_deck_ramps_at_the_asked_slopes():
    deck = delay_deck("fast")
    # 0.728 V of differential swing at 52 mV/ns takes 14 ns after t0 = 2 ns
    assert "alterparam t1=1.6e-08" in deck
    assert "fast=1" in deck and "fast=0" in delay_deck("slow")


def test_measure_refuses_without_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        measure("fast", tmp_path)
    with pytest.raises(MeasureError, match="fast or slow"):
        measure("medium", tmp_path)


def test_integrator_deck_holds_the_bias_and_steps_the_sequence():
    start = {name: 0.1 * (index + 1) for index, name in enumerate(START_LINES)}
    deck = integrator_deck("fast", "../..", start)
    assert "sstart7 vcmx start7 start 0 startup" in deck and "pwl(0 0 1n 0.8)" in deck
    assert "sstart8 xi1.vbpc start8 start 0 startup" in deck and ".include ../../cells/cbsc_integrator.spice" in deck
    # the reset ends and the code first changes a quarter period before the third clock
    assert "vshort short 0 pwl(0 0 1e-09 {vdd} 4.375e-08 {vdd} 4.385e-08 0)" in deck
    assert "vk5 k1_5 0 pwl(0 0 1e-09 0 4.375e-08 0 4.385e-08 {vdd} 6.875e-08 {vdd}" in deck
    assert f"tran 100p {(len(SEQUENCE['fast']) - 0.45) * PERIOD:.4g} 0 0.1n" in deck
    slow = integrator_deck("slow", "../..", start)
    assert "fclk=1e+07 fast=0" in slow and f"tran 200p {(len(SEQUENCE['slow']) - 0.45) * 1e-7:.4g} 0 0.2n" in slow


def test_integrator_deck_takes_only_its_two_codes(monkeypatch):
    monkeypatch.setitem(SEQUENCE, "fast", SEQUENCE["fast"] + (("read", 0.0, 1, 5),))
    with pytest.raises(MeasureError, match="codes are 0 or 32"):
        integrator_deck("fast", "../..", dict.fromkeys(START_LINES, 0.5))


# SYNTHETIC INTEGRATOR RECORD
# Straight ramps from the presets at known slopes, a fixed detector delay and turn-off, and the
# array's step at a fixed time after the trip, so that the figures come back exactly.
PERIOD = 25e-9
VDD = 1.2
SLOPE_P, SLOPE_N = 45e6, 35e6
DELAY, TURN_OFF, LSB = 1.2e-9, 0.2e-9, 1.6e-3
CORRECTION_DELAY, CORRECTION_RISE = 0.8e-9, 0.4e-9
SHARE = 0.45


def balance(y_previous, x_previous, u, bit):
    return y_previous + 0.25 * (u - bit * 0.4) - 2.0 * x_previous


def synthetic_record():
    time = np.arange(0, (len(SEQUENCE["fast"]) - 0.45) * PERIOD, 0.01e-9)
    wave = {name: np.zeros_like(time) for name in ("pre", "tre", "on", "trip", "yp", "yn", "xp", "xn")}
    wave["time"], wave["vh"] = time, np.full_like(time, VDD)
    y = x = 0.0
    for clock, (step, u, v, code) in enumerate(SEQUENCE["fast"]):
        begin = clock * PERIOD
        if step == "reset":
            y = x = 0.0
            continue
        target = balance(y, x, u, 1 if v else -1)
        start, end = begin + 2.5e-9, begin + PERIOD / 2
        wave["pre"][(time > begin + 1e-9) & (time < start - 0.7e-9)] = VDD
        wave["tre"][(time > begin + 1e-9) & (time < end)] = VDD
        ramp = np.clip(time - start, 0, None)
        preset = -0.5
        trip = np.inf if step == "through" else start + (target - preset) / (SLOPE_P + SLOPE_N) + DELAY
        wave["trip"][(time > trip) & (time < begin + 0.9 * PERIOD)] = VDD
        stop = min(trip + TURN_OFF, end)
        wave["on"][(time > start) & (time < stop)] = VDD
        moving = np.minimum(ramp, stop - start)
        made = np.clip((time - trip - CORRECTION_DELAY) / CORRECTION_RISE + 0.5, 0, 1) * code * LSB
        inside = (time > begin + 1e-9) & (time < begin + PERIOD)
        positive = 0.3 + SLOPE_P * moving - made
        negative = 0.8 - SLOPE_N * moving + made
        wave["yp"][inside], wave["yn"][inside] = positive[inside], negative[inside]
        difference = positive - negative
        wave["xp"][inside] = SHARE * (difference[inside] - target) / 2
        wave["xn"][inside] = -wave["xp"][inside]
        after = time >= begin + PERIOD
        wave["yp"][after], wave["yn"][after] = positive[inside][-1], negative[inside][-1]
        wave["xp"][after], wave["xn"][after] = wave["xp"][inside][-1], wave["xn"][inside][-1]
        read = end - 0.02 * PERIOD
        index = np.searchsorted(time, read)
        y, x = difference[index], 2 * wave["xp"][index]
    return wave


def test_integrator_record_gives_back_its_ramp_turn_off_and_array_step():
    found = integrator_figures(synthetic_record(), PERIOD, "fast", balance, SHARE, lambda slope: DELAY)
    assert found["slope_p"] == pytest.approx([SLOPE_P] * 6, rel=1e-3)
    assert found["slope_n"] == pytest.approx([SLOPE_N] * 6, rel=1e-3)
    # the through ramp is read for 9.5 ns from 0.3 and 0.8 V, inside which both outputs share 0.47 to 0.73 V
    assert found["levels"][0] == pytest.approx(0.8 - SLOPE_N * 9.5e-9 + 0.03, abs=2e-3)
    assert found["levels"][-1] == pytest.approx(0.3 + SLOPE_P * 9.5e-9 - 0.03, abs=2e-3)
    assert found["times_p"][0] == pytest.approx((found["levels"][0] - 0.3) / SLOPE_P, abs=0.02e-9)
    assert found["times_n"][0] == pytest.approx((0.8 - found["levels"][0]) / SLOPE_N, abs=0.02e-9)
    assert found["set_delay"] == pytest.approx(0.7e-9, abs=0.02e-9)
    assert found["turn_off"] == pytest.approx(TURN_OFF, abs=0.01e-9)
    assert found["lsb"] == pytest.approx(LSB, rel=0.01)
    # the outputs still ramp for the turn-off after the trip, which the step's reading takes in
    assert found["correction_delay"] == pytest.approx(CORRECTION_DELAY, abs=0.05e-9)
    assert found["correction_rise"] == pytest.approx(CORRECTION_RISE, rel=0.2)
    assert found["preset_p"] == pytest.approx(0.3, abs=1e-3) and found["preset_n"] == pytest.approx(0.8, abs=1e-3)


def test_integrator_record_without_a_code_step_is_refused(monkeypatch):
    flat = tuple((step, u, v, 0) for step, u, v, _ in SEQUENCE["fast"])
    monkeypatch.setitem(block_parameters.SEQUENCE, "fast", flat)
    with pytest.raises(MeasureError, match="codes 0 and 32"):
        integrator_figures(synthetic_record(), PERIOD, "fast", balance, SHARE, lambda slope: DELAY)
