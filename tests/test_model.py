import dataclasses

import numpy as np
import pytest

from duiramp.model import (HALF_SCALE, BlockParameters, ModelError, calibrate, integrator_step, simulate, stage_capacitors,
                           tone)
from duiramp.spectrum import RECORD, SpectrumError, sndr_db

TONE = 67
BAND = RECORD // 128


def delayed(delay=1.0e-9, turn_off=0.3e-9, lsb=2e-3, **changes):
    return dataclasses.replace(BlockParameters.ideal(), delay_s=[delay], turn_off_s=turn_off, lsb_v=lsb, **changes)


def test_ideal_transfer_follows_the_loop_equation():
    params = BlockParameters.ideal()
    step = integrator_step(params, 0.05, 0.0, 0.2, 1, 0)
    assert step.y == pytest.approx(0.05 + 0.25 * (0.2 - 0.4), abs=1e-6)
    assert step.x == pytest.approx(0, abs=1e-6) and not step.timeout
    second = integrator_step(params, 0.02, 0.0, 0.1, -1, 0, stage=2)
    assert second.y == pytest.approx(0.02 + 0.25 * 0.1 + 0.0625 * 0.4, abs=1e-6)


def test_overshoot_is_slope_times_delay_and_turn_off():
    params = delayed()
    step = integrator_step(params, 0.0, 0.0, 0.0, 1, 0)
    # x moves at C2/Ctot of the differential output slope: 0.5 x 100 mV/ns for 1.3 ns
    assert step.overshoot == pytest.approx(0.5 * 100e6 * 1.3e-9, rel=1e-3)
    trimmed = integrator_step(params, 0.0, 0.0, 0.0, 1, 10)
    assert trimmed.overshoot - trimmed.x == pytest.approx(0.5 * 2 * 10 * 2e-3, rel=1e-6)


def test_residual_carries_into_the_next_transfer():
    params = BlockParameters.ideal()
    c_in, c_int, _, c_x, c_total = stage_capacitors(params, 1)
    first = integrator_step(delayed(), 0.0, 0.0, 0.1, 1, 0)
    second = integrator_step(params, first.y, first.x, 0.1, 1, 0)
    expected = first.y + c_in / c_int * (0.1 - 0.4) - (c_int + c_x) / c_int * first.x
    assert second.y == pytest.approx(expected, abs=1e-6)
    # the ideal loop's output is where charge balance puts it, not where the delayed one left it
    assert second.y != pytest.approx(first.y + 0.25 * (0.1 - 0.4), abs=1e-3)


def test_ramp_that_cannot_reach_times_out():
    params = delayed(ramp_window_s=2e-9)
    step = integrator_step(params, 0.0, 0.0, 0.0, 1, 40)
    assert step.timeout
    assert step.y == pytest.approx(-0.6 + 100e6 * 2.3e-9, abs=1e-4)


def test_calibration_finds_the_code_of_the_overshoot():
    params = delayed()
    found = calibrate(params, 1)
    expected = 0.5 * 100e6 * 1.3e-9 / (0.5 * 2 * 2e-3)
    assert not found["error"] and abs(found["code"] - expected) <= 1.5
    assert found["clocks"] <= 128


def test_calibration_ends_half_a_step_above_the_lower_code():
    params = delayed()
    found = calibrate(params, 1)
    lower = found["code"] - 0.5
    assert lower == int(lower)
    assert integrator_step(params, 0.0, 0.0, 0.0, 0, int(lower)).x > 0
    assert integrator_step(params, 0.0, 0.0, 0.0, 0, int(lower) + 1).x < 0


def test_calibration_pinned_at_the_top_raises_its_error():
    found = calibrate(delayed(delay=3e-9, lsb=0.5e-3), 1)
    assert found["error"] and found["code"] == 63


def test_untrimmed_overshoot_widens_the_swing_and_trim_restores_it():
    params = delayed()
    stimulus = tone(params, HALF_SCALE, TONE, RECORD)
    trimmed = simulate(params, stimulus, seed=1, noise=False)
    untrimmed = simulate(params, stimulus, seed=1, codes=(0, 0), noise=False)
    assert trimmed.codes[0] > 20
    assert np.abs(untrimmed.y1).max() > 0.26 and np.abs(trimmed.y1).max() < 0.235
    assert sndr_db(trimmed.bits, TONE, BAND, stimulus) > 68


def test_swapped_feedback_sign_reads_far_lower_or_is_refused():
    params = dataclasses.replace(BlockParameters.ideal(), vref=-0.4)
    stimulus = tone(params, HALF_SCALE, TONE, RECORD)
    result = simulate(params, stimulus, seed=1, codes=(0, 0), noise=False)
    try:
        assert sndr_db(result.bits, TONE, BAND, stimulus) < 30
    except SpectrumError:
        pass


def test_noise_lowers_sndr_by_the_budget():
    params = dataclasses.replace(BlockParameters.ideal(), temp_c=85, detector_noise_v=200e-6)
    stimulus = tone(params, HALF_SCALE, TONE, RECORD)
    quiet = sndr_db(simulate(params, stimulus, seed=1, codes=(0, 0), noise=False).bits, TONE, BAND)
    noisy = sndr_db(simulate(params, stimulus, seed=1, codes=(0, 0), noise=True).bits, TONE, BAND)
    # quantization 1.8e-9, kT/C of C1 1.5e-9 and more from C3, C5 and the detector: 67 dB or a little less
    assert 64 < noisy < quiet - 1.5


def test_parameters_round_trip_and_garbled_ones_are_refused():
    params = delayed()
    assert BlockParameters.from_json(params.to_json()) == params
    with pytest.raises(ModelError, match="lack"):
        BlockParameters.from_json('{"vdd": 1.2}')
    broken = dataclasses.replace(params, slope_p_v_per_s=[50e6])
    with pytest.raises(ModelError, match="slope tables"):
        BlockParameters.from_json(broken.to_json())


def test_measured_ramp_holds_a_slow_start():
    # the n sink takes 4 ns for its first 0.1 V, then runs at 50 mV/ns
    params = dataclasses.replace(BlockParameters.ideal(), output_levels_v=[0.4, 0.6, 0.8],
                                 slope_p_v_per_s=[50e6] * 3, slope_n_v_per_s=[50e6, 50e6, 10e6],
                                 ramp_times_p_s=[2e-9, 6e-9, 10e-9], ramp_times_n_s=[12e-9, 8e-9, 4e-9])
    step = integrator_step(params, 0.0, 0.0, 0.0, 1, 0)
    # target -0.1 V: p - n = -0.1 between 6 ns (p 0.6, n 0.7) and 8 ns (p 0.7, n 0.6)
    assert step.y == pytest.approx(-0.1, abs=1e-4)
    with pytest.raises(ModelError, match="ramp times"):
        dataclasses.replace(params, ramp_times_n_s=[1e-9]).check()


def test_correction_counts_only_as_far_as_the_array_has_moved_at_the_read():
    # target -0.1 V: a trip 5 ns into the ideal ramp, and y read at 24.5 ns, 0.5 ns before the window ends
    params = delayed(delay=0.0, turn_off=0.0)
    early = integrator_step(dataclasses.replace(params, correction_delay_s=10e-9), 0.0, 0.0, 0.0, 1, 10)
    assert early.y == pytest.approx(-0.1 - 2 * 10 * 2e-3, abs=1e-4)
    late = integrator_step(dataclasses.replace(params, correction_delay_s=20e-9), 0.0, 0.0, 0.0, 1, 10)
    assert late.y == pytest.approx(-0.1, abs=1e-4) and not late.timeout
    half = integrator_step(dataclasses.replace(params, correction_delay_s=19.5e-9, correction_rise_s=1e-9),
                           0.0, 0.0, 0.0, 1, 10)
    assert half.y == pytest.approx(-0.1 - 10 * 2e-3, abs=1e-4)
    with pytest.raises(ModelError, match="array's step"):
        dataclasses.replace(params, correction_rise_s=-1e-9).check()
