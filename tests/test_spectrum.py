"""Coherent SNDR tests."""

import numpy as np
import pytest

from ovecal import spectrum
from ovecal.spectrum import enob, sndr_db

COUNT = 65536
SIGNAL_BIN = 2039


def tone(amplitude=1.0, cycles=SIGNAL_BIN, count=COUNT):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)


def test_sine_with_known_noise():
    # 60 dB from the powers: A^2 / 2 over sigma^2
    amplitude = 0.8
    sigma = amplitude / np.sqrt(2) * 10 ** (-60 / 20)
    rng = np.random.default_rng(2024)
    record = tone(amplitude) + rng.normal(0.0, sigma, COUNT) + 0.25
    found = sndr_db(record)
    print(f"SNDR {found:.3f} dB against 60.000 dB, ENOB {enob(found):.3f}")
    assert found == pytest.approx(60.0, abs=0.1)
    assert sndr_db(record, SIGNAL_BIN) == pytest.approx(found)


def test_harmonic_and_nyquist():
    # a third harmonic 40 dB down gives exactly 40 dB
    record = tone(1.0) + tone(0.01, 3 * SIGNAL_BIN)
    assert sndr_db(record) == pytest.approx(40.0, abs=1e-6)

    # a Nyquist tone of the same power as the harmonic counts once
    nyquist = 0.01 * np.sqrt(0.5) * np.cos(np.pi * np.arange(COUNT))
    assert sndr_db(tone(1.0) + nyquist) == pytest.approx(40.0, abs=1e-6)


def test_quantised_sine():
    # a full-scale 10-bit sine comes near 6.02 N + 1.76 dB
    levels = np.round(511.5 + 511.5 * tone(1.0, 4093))
    found = sndr_db(levels)
    print(f"10-bit quantised sine: {found:.2f} dB, ENOB {enob(found):.3f}")
    assert found == pytest.approx(61.96, abs=0.3)
    assert enob(61.96) == pytest.approx(10.0, abs=1e-3)


def test_bad_records():
    with pytest.raises(ValueError):
        sndr_db([1.0, 2.0])
    with pytest.raises(ValueError):
        sndr_db(tone(1.0), signal_bin=0)
    with pytest.raises(ValueError):
        sndr_db(tone(1.0), signal_bin=COUNT // 2 + 1)


def test_sine_fit_leaves_only_the_harmonic():
    frequency = 2.35e6
    times = np.arange(16) * 62.5e-9 + 3e-9
    clean = 0.8 * np.sin(2 * np.pi * frequency * times + 0.4) + 0.01
    amplitude, error, remaining = spectrum.sine_fit(times, clean, frequency)
    assert amplitude == pytest.approx(0.8, rel=1e-9)
    assert error < 1e-9
    harmonic = 1e-3 * np.sin(2 * np.pi * 3 * frequency * times)
    _, error, remaining = spectrum.sine_fit(times, clean + harmonic, frequency)
    assert 0.5e-3 < error < 1.2e-3
    assert np.abs(remaining).max() < 2e-3


def test_sine_fit_needs_samples_that_resolve_the_phase():
    with pytest.raises(ValueError):
        spectrum.sine_fit(np.zeros(8), np.ones(8), 1e6)
    with pytest.raises(ValueError):
        spectrum.sine_fit(np.arange(4.0), np.ones(4), 1e6)


def test_added_error_lowers_sndr():
    assert spectrum.with_added_error(60.0, 1.0, 0.0) == pytest.approx(60.0)
    # an error equal to the existing noise costs 3 dB
    noise = (0.5 * 10 ** (-6.0)) ** 0.5
    assert spectrum.with_added_error(60.0, 1.0, noise) == pytest.approx(60.0 - 10 * np.log10(2), abs=1e-9)
    with pytest.raises(ValueError):
        spectrum.with_added_error(60.0, 0.0, 1e-3)


def test_added_error_takes_an_array():
    got = spectrum.with_added_error(np.array([60.0, 50.0]), 1.0, 0.0)
    assert got.shape == (2,) and got == pytest.approx([60.0, 50.0])
