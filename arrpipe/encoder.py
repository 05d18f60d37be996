"""Fragment levels and the output encoder D = sum W_j(D_j) / 2^j."""

from dataclasses import dataclass

import numpy as np

from . import levels


@dataclass
class Weights:
    """Weights in units of the backend code behind each stage (Vr = 1).

    fragment[j, k, 0] is the weight of fragment k of calibrated stage j driven to
    -1, fragment[j, k, 1] the weight driven to +1. plain[j, 0] and plain[j, 1] are
    the weights of D = -1 and D = +1 of the plain stages behind them.
    """

    fragment: np.ndarray
    plain: np.ndarray

    def __post_init__(self):
        self.fragment = np.asarray(self.fragment, dtype=float)
        self.plain = np.asarray(self.plain, dtype=float)
        shape = (levels.CALIBRATED, levels.FRAGMENTS, 2)
        if self.fragment.shape != shape:
            raise ValueError(f"fragment weights need shape {shape}, got {self.fragment.shape}")
        plain_shape = (levels.STAGES - levels.CALIBRATED, 2)
        if self.plain.shape != plain_shape:
            raise ValueError(f"plain weights need shape {plain_shape}, got {self.plain.shape}")
        if not (np.all(np.isfinite(self.fragment)) and np.all(np.isfinite(self.plain))):
            raise ValueError("weights must be finite")


def ideal_weights():
    fragment = np.empty((levels.CALIBRATED, levels.FRAGMENTS, 2))
    fragment[..., 0] = -1 / levels.FRAGMENTS
    fragment[..., 1] = 1 / levels.FRAGMENTS
    plain = np.tile([-1.0, 1.0], (levels.STAGES - levels.CALIBRATED, 1))
    return Weights(fragment, plain)


def decisions(high, low):
    """Stage level D from the two comparators (thresholds +Vr/4 and -Vr/4).

    A bubble (high set, low clear) reads as zero, as the DAC logic does.
    """
    high = np.asarray(high, dtype=int)
    low = np.asarray(low, dtype=int)
    if high.shape != low.shape:
        raise ValueError("comparator arrays differ in shape")
    if np.any((high != 0) & (high != 1)) or np.any((low != 0) & (low != 1)):
        raise ValueError("comparator bits must be 0 or 1")
    return np.where(high & low, 1, np.where((high | low) == 0, -1, 0))


def fragment_levels(d, q, sel, pol):
    """Level of each fragment of the calibrated stages.

    d, q, sel, pol: arrays of shape (N, CALIBRATED). Returns (N, CALIBRATED, FRAGMENTS).
    Where D = 0 and q = 1, the selected fragment goes to +1 (pol 0) or -1 (pol 1).
    """
    d = np.asarray(d, dtype=int)
    q = np.asarray(q, dtype=int)
    sel = np.asarray(sel, dtype=int)
    pol = np.asarray(pol, dtype=int)
    for name, value, top in (("q", q, 1), ("sel", sel, levels.FRAGMENTS - 1), ("pol", pol, 1)):
        if value.shape != d.shape:
            raise ValueError(f"{name} has shape {value.shape}, decisions {d.shape}")
        if np.any((value < 0) | (value > top)):
            raise ValueError(f"{name} out of range")
    if np.any(np.abs(d) > 1):
        raise ValueError("decisions must be -1, 0 or +1")

    fragments = np.repeat(d[..., None], levels.FRAGMENTS, axis=-1)
    dithered = (d == 0) & (q == 1)
    polarity = np.where(pol == 0, 1, -1)
    index = np.arange(levels.FRAGMENTS)
    chosen = dithered[..., None] & (index == sel[..., None])
    return np.where(chosen, polarity[..., None], fragments)


def _level_weight(table, level):
    """table[..., 0] for level -1, table[..., 1] for +1, zero for level 0."""
    return np.where(level > 0, table[..., 1], np.where(level < 0, table[..., 0], 0.0))


def encode(d, flash, q, sel, pol, weights, saturate=True):
    """Output code in LSB (Vr/512), with two fraction bits.

    d: (N, STAGES) stage levels; flash: (N,) flash code 0..3; q, sel, pol: (N, CALIBRATED).
    """
    d = np.asarray(d, dtype=int)
    flash = np.asarray(flash, dtype=int)
    if d.ndim != 2 or d.shape[1] != levels.STAGES:
        raise ValueError(f"decisions need shape (N, {levels.STAGES})")
    if flash.shape != (d.shape[0],) or np.any((flash < 0) | (flash > 3)):
        raise ValueError("flash codes must be 0..3, one a sample")

    calibrated = levels.CALIBRATED
    fragment = fragment_levels(d[:, :calibrated], q, sel, pol)

    # backend, last stage first
    z = (flash - 1.5) / 2
    for j in range(levels.STAGES - 1, calibrated - 1, -1):
        z = (_level_weight(weights.plain[j - calibrated], d[:, j]) + z) / 2
    for j in range(calibrated - 1, -1, -1):
        contribution = _level_weight(weights.fragment[j][None, :, :], fragment[:, j, :]).sum(axis=1)
        z = (contribution + z) / 2

    code = np.round(z * 512 * 4) / 4
    if saturate:
        code = np.clip(code, -512, 511.75)
    return code


def weights_from_stages(gain, shift, vr):
    """Fragment weights from stage simulations.

    gain[j]: small-signal gain of calibrated stage j; shift[j, k, 0/1]: drop of the
    residue (V) when fragment k goes from 0 to -1/+1; vr: reference span (V).
    Weights of stage j are expressed in the backend code behind it, which scales
    the residue by gain/2 of each later calibrated stage.
    """
    gain = np.asarray(gain, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if gain.shape != (levels.CALIBRATED,) or shift.shape != (levels.CALIBRATED, levels.FRAGMENTS, 2):
        raise ValueError("stage measurements have the wrong shape")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(shift)) and np.isfinite(vr) and vr > 0):
        raise ValueError("stage measurements must be finite and vr positive")
    if np.any(gain <= 0):
        raise ValueError("stage gain must be positive")

    fragment = shift / vr
    for j in range(levels.CALIBRATED):
        fragment[j] *= np.prod(gain[j + 1:] / 2)
    return Weights(fragment, ideal_weights().plain)
