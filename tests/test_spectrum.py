# ------------------------------------------------------------------------------
# test_spectrum.py  known answers of the SNDR
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from romer.spectrum import SpectrumError, power_spectrum, sndr_db

RATE = 100e3
COUNT = 10000


def tone(amplitude=1.0, frequency=500.0, phase=0.3):
    time = np.arange(COUNT) / RATE
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_power_of_a_tone_is_half_its_square():
    power = power_spectrum(tone(0.4))
    assert power[50] == pytest.approx(0.08, rel=1e-9)
    assert power.sum() == pytest.approx(0.08, rel=1e-9)


def test_harmonic_at_minus_40_db():
    values = tone(1.0) + 0.01 * tone(1.0, 1500.0)
    assert sndr_db(values, RATE, 500.0, 50e3) == pytest.approx(40.0, abs=1e-6)


def test_amplitude_twice_gives_six_db():
    spur = 0.01 * tone(1.0, 2500.0)
    one = sndr_db(tone(1.0) + spur, RATE, 500.0, 50e3)
    two = sndr_db(tone(2.0) + spur, RATE, 500.0, 50e3)
    assert two - one == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_white_noise_against_its_variance():
    generator = np.random.default_rng(7)
    noise = generator.normal(0, 0.01, COUNT)
    expected = 10 * np.log10(0.5 / np.var(noise))
    assert sndr_db(tone(1.0) + noise, RATE, 500.0, 50e3) == pytest.approx(expected, abs=0.05)


def test_band_leaves_out_what_lies_above_it():
    values = tone(1.0) + 0.01 * tone(1.0, 1500.0) + 0.1 * tone(1.0, 20e3)
    assert sndr_db(values, RATE, 500.0, 10e3) == pytest.approx(40.0, abs=1e-6)
    assert sndr_db(values, RATE, 500.0, 50e3) < 20.1


def test_a_tone_off_its_bin_fails():
    with pytest.raises(SpectrumError):
        sndr_db(tone(1.0, 503.0), RATE, 503.0, 50e3)


def test_a_pure_tone_fails():
    with pytest.raises(SpectrumError):
        sndr_db(tone(1.0), RATE, 500.0, 50e3)


def test_garbled_record_fails():
    values = tone(1.0)
    values[10] = np.nan
    with pytest.raises(SpectrumError):
        sndr_db(values, RATE, 500.0, 50e3)
    with pytest.raises(SpectrumError):
        sndr_db(values[:8], RATE, 500.0, 50e3)
