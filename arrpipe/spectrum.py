"""Spectrum, SNDR and SFDR of a coherently sampled record."""

import numpy as np


def power_spectrum(codes):
    """One-sided power of each bin (0 .. N/2), DC removed, scaled so that bins add to the mean square."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise ValueError("need a one-dimensional record of at least 8 samples")
    if not np.all(np.isfinite(codes)):
        raise ValueError("record holds a non-finite code")
    count = codes.size
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2 / count**2
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def figures(codes, signal_bin):
    """SNDR and SFDR in dB for a sine that lies exactly on signal_bin."""
    spectrum = power_spectrum(codes)
    if not 0 < signal_bin < spectrum.size:
        raise ValueError(f"signal bin {signal_bin} outside 1..{spectrum.size - 1}")
    signal = spectrum[signal_bin]
    rest = np.delete(spectrum[1:], signal_bin - 1)
    if signal <= 0:
        raise ValueError("no signal in the signal bin")
    noise = rest.sum()
    sndr = np.inf if noise == 0 else 10 * np.log10(signal / noise)
    spur = rest.max() if rest.size else 0.0
    sfdr = np.inf if spur == 0 else 10 * np.log10(signal / spur)
    return sndr, sfdr


def plot(codes, signal_bin, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spectrum = power_spectrum(codes)
    full_scale = 512.0**2 / 2
    bins = np.arange(spectrum.size) / len(codes)
    level = 10 * np.log10(np.maximum(spectrum, 1e-30) / full_scale)
    sndr, sfdr = figures(codes, signal_bin)
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.stem(bins[1:], level[1:], basefmt=" ", markerfmt=".")
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-110, 5)
    axes.set_title(f"{title}: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
