"""Coherent-sampling spectrum and in-band SNDR of a bitstream."""

import numpy as np

RECORD = 2 ** 14
LEAKAGE = 1e-6  # largest share of a stimulus's power allowed off its tone's main lobe
LOBE = 1        # bins each side of the tone and of DC that the Hann window spreads them into


class SpectrumError(ValueError):
    pass


class NoToneError(SpectrumError):
    """A valid stream that carries nothing on the tone's bin, such as a loop stuck at one level."""


def check_tone(tone_bin, band_bins, count=RECORD):
    if not float(tone_bin).is_integer():
        raise SpectrumError(f"tone at bin {tone_bin} is not on a bin, so the record is not coherent")
    tone_bin = int(tone_bin)
    if not (LOBE < tone_bin - LOBE and tone_bin + LOBE <= band_bins < count // 2):
        raise SpectrumError(f"tone bin {tone_bin} is not inside a band of {band_bins} bins of {count // 2}")
    if np.gcd(tone_bin, count) != 1:
        raise SpectrumError(f"tone bin {tone_bin} shares a factor with the record length {count}, so it repeats within the record")
    return tone_bin


def power_spectrum(samples):
    """One-sided power of each bin through a periodic Hann window.

    The tone is coherent, but the shaped quantization noise is not periodic in the record, and
    without a window its leakage from near fs/2 fills the band: an ideal loop then reads anywhere
    from 45 to 70 dB depending on where the record happens to end."""
    samples = np.asarray(samples, dtype=float)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples.size) / samples.size)
    return np.abs(np.fft.rfft(samples * window)) ** 2


def noise_bins(tone_bin, band_bins):
    """Band bins left for noise and distortion: DC, the tone and their window lobes taken out."""
    bins = np.arange(LOBE + 1, band_bins + 1)
    return bins[np.abs(bins - tone_bin) > LOBE]


def sndr_from_samples(samples, tone_bin, band_bins):
    """SNDR in dB over the band, DC and the tone with their window lobes excluded from the noise."""
    samples = np.asarray(samples, dtype=float)
    tone_bin = check_tone(tone_bin, band_bins, samples.size)
    power = power_spectrum(samples)
    signal = power[tone_bin - LOBE:tone_bin + LOBE + 1].sum()
    noise = power[noise_bins(tone_bin, band_bins)].sum()
    if signal <= 0:
        raise NoToneError("no tone in the record")
    if noise <= 0:
        raise SpectrumError("no noise in the band of the record")
    return 10 * np.log10(signal / noise)


def as_levels(bits, count=RECORD):
    """A stream of 0/1 or -1/+1 as -1/+1; anything else, or a record of the wrong length, is refused."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size != count:
        raise SpectrumError(f"bitstream holds {bits.size} bits, not {count}: truncated or padded")
    values = set(np.unique(bits).tolist())
    if values <= {0, 1}:
        return 2.0 * bits - 1.0
    if values <= {-1, 1}:
        return bits.astype(float)
    raise SpectrumError(f"bitstream is not binary: it holds {sorted(values)[:4]}")


def stimulus_phase(levels, stimulus, tone_bin):
    """Cosine of the phase between the stream's tone and the stimulus's, after checking the stimulus is coherent."""
    stimulus = np.asarray(stimulus, dtype=float)
    if stimulus.shape != levels.shape:
        raise SpectrumError(f"stimulus holds {stimulus.size} samples against {levels.size} bits")
    power = np.abs(np.fft.rfft(stimulus - stimulus.mean())) ** 2
    if power[tone_bin] <= 0 or (power.sum() - power[tone_bin]) > LEAKAGE * power[tone_bin]:
        raise SpectrumError(f"stimulus is not a coherent tone on bin {tone_bin}")
    product = np.fft.rfft(levels)[tone_bin] * np.conj(np.fft.rfft(stimulus)[tone_bin])
    if abs(product) == 0:
        raise NoToneError(f"bitstream holds nothing on bin {tone_bin}")
    return float(np.real(product) / abs(product))


def sndr_db(bits, tone_bin, band_bins, stimulus=None, count=RECORD):
    """SNDR of a bitstream. Given the stimulus, a stream whose tone is anti-correlated with it (swapped polarity) is refused."""
    levels = as_levels(bits, count)
    tone_bin = check_tone(tone_bin, band_bins, count)
    if stimulus is not None and stimulus_phase(levels, stimulus, tone_bin) < 0:
        raise SpectrumError("bitstream tone is anti-correlated with the stimulus: the bit polarity is swapped")
    return sndr_from_samples(levels, tone_bin, band_bins)


def spectrum_dbfs(bits, count=RECORD):
    """Bin power against a full-scale sine, for plots."""
    levels = as_levels(bits, count)
    power = power_spectrum(levels)
    full_scale = (count / 4) ** 2  # a full-scale sine's peak bin through the Hann window
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
