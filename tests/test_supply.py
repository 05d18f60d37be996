import numpy as np
import pytest

from arrpipe import supply


def test_mean_of_a_known_pulse_train():
    # 1 mA for 10 ns in every 100 ns period: 0.1 mA mean
    time = np.array([0, 10, 10, 100, 100, 110, 110, 200]) * 1e-9
    current = np.array([1, 1, 0, 0, 1, 1, 0, 0]) * 1e-3
    assert supply.mean_current(time, current, 0, 200e-9) == pytest.approx(1e-4, rel=1e-3)


def test_interval_ends_are_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    current = np.array([0.0, 2.0, 0.0])
    assert supply.mean_current(time, current, 0.5, 1.0) == pytest.approx(1.5)
    assert supply.mean_current(time, current, 1.0, 1.5) == pytest.approx(1.5)


def test_power_counts_sinking_references():
    assert supply.power(1.2, [3e-3, -0.5e-3, 0.5e-3]) == pytest.approx(1.2 * 4e-3)


@pytest.mark.parametrize("start,stop", [(-1.0, 1.0), (1.0, 1.0), (0.5, 3.0)])
def test_bad_interval_fails(start, stop):
    with pytest.raises(ValueError):
        supply.mean_current([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], start, stop)


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        supply.mean_current([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0)
    with pytest.raises(ValueError):
        supply.mean_current([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 0.0, 1.0)
