"""Code error against a fit of the ideal input."""

import numpy as np


def _record(codes, other, name, minimum):
    """codes and a second series of equal length as float arrays, checked."""
    codes = np.asarray(codes, dtype=float)
    other = np.asarray(other, dtype=float)
    if codes.shape != other.shape or codes.ndim != 1:
        raise ValueError(f"codes and {name} must be one-dimensional and of equal length")
    if codes.size < minimum:
        raise ValueError(f"need at least {minimum} codes")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(other))):
        raise ValueError("non-finite value in the record")
    return codes, other


def best_fit_error(codes, reference):
    """Largest |code - (a * reference + b)| with a and b from least squares (both in LSB)."""
    codes, reference = _record(codes, reference, "reference", 3)
    if np.ptp(reference) == 0:
        raise ValueError("reference does not move, so no gain can be fitted")
    matrix = np.column_stack([reference, np.ones_like(reference)])
    (gain, offset), *_ = np.linalg.lstsq(matrix, codes, rcond=None)
    return float(np.max(np.abs(codes - (gain * reference + offset))))


def sine_fit_error(codes, times, frequency):
    """Largest code error against a three-parameter sine fit at a known frequency.

    Amplitude, phase and offset are fitted, so a constant sampling delay is not an error. Returns
    (error in LSB, delay in s of the sampling instant after the given times, for an input sin(2 pi f t)).
    """
    codes, times = _record(codes, times, "times", 4)
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError("frequency must be finite and positive")
    omega = 2 * np.pi * frequency
    matrix = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)])
    if np.linalg.matrix_rank(matrix) < 3:
        raise ValueError("the sampling times do not determine amplitude and phase")
    (sine, cosine, offset), *_ = np.linalg.lstsq(matrix, codes, rcond=None)
    error = float(np.max(np.abs(codes - matrix @ np.array([sine, cosine, offset]))))
    phase = np.arctan2(cosine, sine)
    return error, float(phase / omega)
