import dataclasses

import numpy as np
import pytest

from duiramp.model import HALF_SCALE, BlockParameters, simulate, tone
from duiramp.spectrum import RECORD, SpectrumError, as_levels, sndr_db, sndr_from_samples

TONE = 67
BAND = RECORD // 128


def noisy_sine(sigma, band_bins, seed=5):
    rng = np.random.default_rng(seed)
    n = np.arange(RECORD)
    samples = np.sin(2 * np.pi * TONE * n / RECORD) + rng.normal(0, sigma, RECORD)
    counted = band_bins - 4  # DC's lobe bin and the tone's three bins are left out
    expected = 10 * np.log10(RECORD / (4 * counted * sigma ** 2))
    return samples, expected


@pytest.mark.parametrize("sigma", [0.01, 0.1])
def test_known_snr_is_read_back(sigma):
    samples, expected = noisy_sine(sigma, 2048)
    assert sndr_from_samples(samples, TONE, 2048) == pytest.approx(expected, abs=0.5)


def test_twice_the_noise_power_reads_3_db_lower():
    quiet, _ = noisy_sine(0.05, 2048)
    loud, _ = noisy_sine(0.05 * np.sqrt(2), 2048)
    drop = sndr_from_samples(quiet, TONE, 2048) - sndr_from_samples(loud, TONE, 2048)
    assert drop == pytest.approx(3.0, abs=0.5)


def test_tone_off_a_bin_is_refused():
    samples, _ = noisy_sine(0.01, BAND)
    with pytest.raises(SpectrumError, match="not on a bin"):
        sndr_from_samples(samples, TONE + 0.5, BAND)
    with pytest.raises(SpectrumError, match="shares a factor"):
        sndr_from_samples(samples, 64, BAND)
    with pytest.raises(SpectrumError, match="inside a band"):
        sndr_from_samples(samples, BAND + 3, BAND)


@pytest.fixture(scope="module")
def ideal_run():
    params = BlockParameters.ideal()
    stimulus = tone(params, HALF_SCALE, TONE, RECORD)
    return stimulus, simulate(params, stimulus, seed=1, codes=(0, 0), noise=False)


def test_ideal_modulator_reads_its_sqnr():
    # One deterministic record reads within about 1 dB of the loop's SQNR, so four tones are averaged.
    params = BlockParameters.ideal()
    readings = []
    for tone_bin in (31, 37, 61, 67):
        stimulus = tone(params, HALF_SCALE, tone_bin, RECORD)
        result = simulate(params, stimulus, seed=1, codes=(0, 0), noise=False)
        readings.append(sndr_db(result.bits, tone_bin, BAND, stimulus))
    assert 69.5 <= np.mean(readings) <= 70.5
    assert min(readings) > 68


def test_halved_first_coefficient_is_caught():
    params = BlockParameters.ideal()
    halved = dataclasses.replace(params, c2=1600e-15, cx1=1400e-15 - 200e-15)
    stimulus = tone(params, HALF_SCALE, TONE, RECORD)
    result = simulate(halved, stimulus, seed=1, codes=(0, 0), noise=False)
    assert not 69.5 <= sndr_db(result.bits, TONE, BAND, stimulus) <= 70.5


def test_swapped_polarity_is_refused(ideal_run):
    stimulus, result = ideal_run
    same = sndr_db(result.bits, TONE, BAND)
    assert sndr_db(-result.bits, TONE, BAND) == pytest.approx(same)
    with pytest.raises(SpectrumError, match="polarity is swapped"):
        sndr_db(-result.bits, TONE, BAND, stimulus)
    with pytest.raises(SpectrumError, match="polarity is swapped"):
        sndr_db((1 - result.bits) // 2, TONE, BAND, stimulus)


def test_truncated_bitstream_is_refused(ideal_run):
    _, result = ideal_run
    with pytest.raises(SpectrumError, match="truncated"):
        sndr_db(result.bits[:-1], TONE, BAND)
    with pytest.raises(SpectrumError, match="truncated"):
        sndr_db(result.bits[: RECORD // 2], TONE, BAND)


def test_non_binary_stream_is_refused(ideal_run):
    _, result = ideal_run
    garbled = result.bits.copy()
    garbled[100] = 2
    with pytest.raises(SpectrumError, match="not binary"):
        sndr_db(garbled, TONE, BAND)
    mixed = (result.bits > 0).astype(int)
    mixed[5] = -1
    with pytest.raises(SpectrumError, match="not binary"):
        as_levels(mixed)


def test_incoherent_stimulus_is_refused(ideal_run):
    stimulus, result = ideal_run
    smeared = np.sin(2 * np.pi * (TONE + 0.3) * np.arange(RECORD) / RECORD)
    with pytest.raises(SpectrumError, match="not a coherent tone"):
        sndr_db(result.bits, TONE, BAND, smeared)


def test_a_stream_without_a_tone_is_told_apart():
    from duiramp.spectrum import NoToneError, RECORD, sndr_db
    stuck = np.ones(RECORD, dtype=int)
    stimulus = np.sin(2 * np.pi * 31 * np.arange(RECORD) / RECORD)
    with pytest.raises(NoToneError):
        sndr_db(stuck, 31, RECORD // 128, stimulus)
