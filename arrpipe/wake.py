"""Wake-up figures from the codes around power-down releases."""

import numpy as np

from . import levels


def settled_code(codes, count=5):
    codes = np.asarray(codes, dtype=float)
    if codes.size < count:
        raise ValueError(f"need {count} codes before power-down, got {codes.size}")
    return float(np.median(codes[-count:]))


def figures(edges, codes, windows, settled, period=levels.PERIOD, latency=levels.LATENCY, wait=1e-6, minimum=4):
    """Error and wake-up time over the converting windows after each release.

    edges: sampling edge of each code; windows: (release, end) of each converting
    interval, end being the next power-down entry or the end of the run. A code is
    judged when it leaves the converter (edge + latency periods) at least wait after
    its release, and every window must have at least `minimum` judged codes. Returns (error_lsb, wake_s); wake_s is inf where a window never settles.
    """
    edges = np.asarray(edges, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if edges.shape != codes.shape or edges.ndim != 1:
        raise ValueError("edges and codes must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(codes))):
        raise ValueError("non-finite edge or code")
    if not windows:
        raise ValueError("no release to judge")

    error = 0.0
    wake = 0.0
    for release, end in windows:
        if not end > release:
            raise ValueError("window ends before its release")
        inside = (edges > release) & (edges < end)
        judged = inside & (edges + latency * period >= release + wait)
        if np.count_nonzero(judged) < minimum:
            raise ValueError(f"{np.count_nonzero(judged)} codes leave the converter in the window after "
                             f"{release:g} s, {minimum} needed")
        deviation = np.abs(codes - settled)
        error = max(error, float(deviation[judged].max()))

        window_edges = edges[inside]
        window_bad = deviation[inside] > 1.0
        if window_bad[-1]:
            wake = np.inf
            continue
        last_bad = np.nonzero(window_bad)[0]
        first_good = window_edges[last_bad[-1] + 1] if last_bad.size else window_edges[0]
        wake = max(wake, first_good - release)
    return error, wake
