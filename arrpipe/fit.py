"""Code error against a straight-line fit of the ideal input."""

import numpy as np


def best_fit_error(codes, reference):
    """Largest |code - (a * reference + b)| with a and b from least squares (both in LSB)."""
    codes = np.asarray(codes, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if codes.shape != reference.shape or codes.ndim != 1:
        raise ValueError("codes and reference must be one-dimensional and of equal length")
    if codes.size < 3:
        raise ValueError("need at least three codes")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(reference))):
        raise ValueError("non-finite value in the record")
    if np.ptp(reference) == 0:
        raise ValueError("reference does not move, so no gain can be fitted")
    matrix = np.column_stack([reference, np.ones_like(reference)])
    (gain, offset), *_ = np.linalg.lstsq(matrix, codes, rcond=None)
    return float(np.max(np.abs(codes - (gain * reference + offset))))
