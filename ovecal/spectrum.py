"""Coherent spectrum figures."""

import numpy as np


def sndr_db(samples, signal_bin=None):
    """SNDR in dB of a coherent record, without a window.

    The signal must sit exactly on one bin, which is the largest non-DC bin when
    signal_bin is None. DC is left out, and every other bin up to Nyquist counts
    as noise and distortion.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4:
        raise ValueError("a record of at least 4 samples is needed")
    count = samples.size

    # fold to one-sided power
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:] *= 2.0
    if count % 2 == 0:
        power[-1] /= 2.0

    # split signal from the rest
    if signal_bin is None:
        signal_bin = int(np.argmax(power[1:])) + 1
    if not 1 <= signal_bin < power.size:
        raise ValueError(f"signal bin {signal_bin} is outside 1..{power.size - 1}")
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal == 0:
        raise ValueError("the signal bin is empty")
    if rest <= 0:
        return float("inf")
    return float(10.0 * np.log10(signal / rest))


def enob(sndr):
    """Effective number of bits of an SNDR in dB."""
    return (sndr - 1.76) / 6.02


def sine_fit(times, samples, frequency):
    """Three-parameter sine fit at a known frequency.

    Returns the fitted amplitude, the rms of what the fit leaves with its three degrees of
    freedom taken out, and the residues themselves.
    """
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.shape != samples.shape or times.ndim != 1 or times.size < 5:
        raise ValueError("at least 5 samples with their times are needed")
    phase = 2.0 * np.pi * frequency * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    if np.linalg.matrix_rank(basis) < 3:
        raise ValueError("the sampling instants do not resolve the sine's phase")
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    remaining = samples - basis @ solution
    error = float(np.sqrt(np.sum(remaining ** 2) / (samples.size - 3)))
    return float(np.hypot(solution[0], solution[1])), error, remaining


def with_added_error(sndr, amplitude, error):
    """SNDR in dB once an rms error, uncorrelated with the rest, is added to a sine of this peak amplitude."""
    if amplitude <= 0 or error < 0:
        raise ValueError("the amplitude must be positive and the error not negative")
    total = -10.0 * np.log10(10.0 ** (-np.asarray(sndr, dtype=float) / 10.0) + error ** 2 / (amplitude ** 2 / 2.0))
    return float(total) if total.ndim == 0 else total
