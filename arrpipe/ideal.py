"""Behavioural 1.5-bit pipeline with the fragment dither, for checks of the encoder."""

import numpy as np

from . import levels
from .encoder import fragment_levels


def convert(x, q, sel, pol, gain=2.0, threshold_error=None):
    """Stage levels and flash codes of inputs x (units of Vr, full scale +-1).

    threshold_error: optional (STAGES, 2) offsets of the high and low thresholds (Vr).
    Returns d (N, STAGES) and flash (N,).
    """
    x = np.asarray(x, dtype=float)
    count = x.shape[0]
    errors = np.zeros((levels.STAGES, 2)) if threshold_error is None else np.asarray(threshold_error, float)
    d = np.zeros((count, levels.STAGES), dtype=int)
    residue = x.copy()
    for j in range(levels.STAGES):
        high = residue > levels.THRESHOLD + errors[j, 0]
        low = residue > -levels.THRESHOLD + errors[j, 1]
        d[:, j] = np.where(high & low, 1, np.where(~high & ~low, -1, 0))
        if j < levels.CALIBRATED:
            fragments = fragment_levels(d[:, j:j + 1], q[:, j:j + 1], sel[:, j:j + 1], pol[:, j:j + 1])
            dac = fragments[:, 0, :].sum(axis=1) / levels.FRAGMENTS
        else:
            dac = d[:, j]
        residue = gain * residue - dac
    flash = np.searchsorted(np.array(levels.FLASH_THRESHOLDS), residue, side="right")
    return d, flash
