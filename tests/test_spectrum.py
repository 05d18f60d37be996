import numpy as np
import pytest

from arrpipe import spectrum


def quantised_sine(count, cycles, amplitude=511.0, phase=0.3):
    n = np.arange(count)
    return np.round(amplitude * np.sin(2 * np.pi * cycles * n / count + phase) - 0.5) + 0.5


def test_ideal_ten_bit_quantiser():
    sndr, sfdr = spectrum.figures(quantised_sine(4096, 1999), 1999)
    assert sndr == pytest.approx(6.02 * 10 + 1.76, abs=0.3)
    assert sfdr > 70


def test_known_noise_level():
    # a 100 LSB sine (5000 LSB^2) with 0.5 LSB rms of noise (0.25 LSB^2): 43 dB
    generator = np.random.default_rng(7)
    n = np.arange(8192)
    codes = 100 * np.sin(2 * np.pi * 1001 * n / 8192) + generator.normal(0, 0.5, n.size)
    sndr, _ = spectrum.figures(codes, 1001)
    assert sndr == pytest.approx(43.01, abs=0.2)


def test_spur_sets_sfdr_and_side_matters():
    n = np.arange(64)
    codes = 400 * np.sin(2 * np.pi * 31 * n / 64) + 4 * np.sin(2 * np.pi * 7 * n / 64)
    sndr, sfdr = spectrum.figures(codes, 31)
    assert sfdr == pytest.approx(40.0, abs=0.01)
    assert sndr == pytest.approx(40.0, abs=0.01)
    swapped_sndr, _ = spectrum.figures(codes, 7)
    assert swapped_sndr == pytest.approx(-40.0, abs=0.01)


def test_nyquist_bin_counted_once():
    n = np.arange(64)
    codes = 400 * np.sin(2 * np.pi * 31 * n / 64 + 0.4) + 4 * np.cos(np.pi * n)
    _, sfdr = spectrum.figures(codes, 31)
    assert sfdr == pytest.approx(20 * np.log10(400 / np.sqrt(2) / 4), abs=0.01)


@pytest.mark.parametrize("codes,bin_", [(np.zeros(4), 1), (np.r_[np.ones(63), np.nan], 31), (np.ones(64), 40)])
def test_garbled_record_fails(codes, bin_):
    with pytest.raises(ValueError):
        spectrum.figures(codes, bin_)
