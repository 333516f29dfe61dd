import numpy as np
import pytest

from model import spectrum

FS = 640e3
BAND = 10e3


def tone_with_noise(noise_rms, length=2 ** 14, frequency=5e3, amplitude=1.0, seed=3):
    rng = np.random.default_rng(seed)
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * frequency / FS * n) + noise_rms * rng.standard_normal(length)


def expected_db(noise_rms, amplitude=1.0):
    inband_noise = noise_rms ** 2 * BAND / (FS / 2)
    return 10 * np.log10(amplitude ** 2 / 2 / inband_noise)


def test_known_white_noise():
    assert spectrum.sndr_db(tone_with_noise(1e-2), 5e3, FS, BAND) == pytest.approx(expected_db(1e-2), abs=0.5)


def test_double_noise_costs_six_db():
    single = spectrum.sndr_db(tone_with_noise(1e-2), 5e3, FS, BAND)
    double = spectrum.sndr_db(tone_with_noise(2e-2), 5e3, FS, BAND)
    assert single - double == pytest.approx(6.02, abs=0.5)


def test_out_of_band_tone_is_ignored():
    n = np.arange(2 ** 14)
    clean = tone_with_noise(1e-3)
    spur = clean + 0.1 * np.sin(2 * np.pi * 50e3 / FS * n)
    assert spectrum.sndr_db(spur, 5e3, FS, BAND) == pytest.approx(spectrum.sndr_db(clean, 5e3, FS, BAND), abs=0.3)


def test_inband_harmonic_counts():
    n = np.arange(2 ** 14)
    record = tone_with_noise(1e-4) + 1e-3 * np.sin(2 * np.pi * 7.5e3 / FS * n)
    assert spectrum.sndr_db(record, 5e3, FS, BAND) == pytest.approx(60.0, abs=0.5)


@pytest.mark.parametrize("record", [np.zeros(10), np.full(4096, np.nan), np.zeros((64, 64))])
def test_garbled_record_fails(record):
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, 5e3, FS, BAND)


def test_tone_outside_band_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone_with_noise(1e-3), 20e3, FS, BAND)
