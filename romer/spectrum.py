# ------------------------------------------------------------------------------
# spectrum.py  SNDR of a coherently sampled tone
# ------------------------------------------------------------------------------

import numpy as np


class SpectrumError(RuntimeError):
    pass


def power_spectrum(values):
    """One-sided power of each bin of a real record, DC removed, in units^2."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 16:
        raise SpectrumError("a spectrum needs a record of at least 16 samples")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("non-finite value in the record")
    count = len(values)
    power = np.abs(np.fft.rfft(values - values.mean()) / count) ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def tone_bin(count, rate, frequency):
    """Bin of a tone that fits a whole number of cycles in the record."""
    cycles = frequency * count / rate
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise SpectrumError(f"{frequency} Hz makes {cycles:.6g} cycles in {count} samples, not a whole number")
    if round(cycles) >= count / 2:
        raise SpectrumError("the tone is not below half the sample rate")
    return int(round(cycles))


def sndr_db(values, rate, frequency, band):
    """Tone power over the power of every other bin from above DC to band.

    The record must hold a whole number of cycles, so no window is used and
    the tone sits in one bin.
    """
    if band <= frequency or band > rate / 2:
        raise SpectrumError("the band must hold the tone and end by half the sample rate")
    power = power_spectrum(values)
    tone = tone_bin(len(values), rate, frequency)
    top = int(np.floor(band * len(values) / rate))
    others = np.ones(top + 1, dtype=bool)
    others[[0, tone]] = False
    rest = power[:top + 1][others].sum()
    if power[tone] <= 0:
        raise SpectrumError("no tone in the record")
    # rounding alone leaves about 1e-30 of the tone in the other bins
    if rest <= 1e-20 * power[tone]:
        raise SpectrumError("nothing but the tone in the band, so the SNDR is unbounded")
    return float(10 * np.log10(power[tone] / rest))
