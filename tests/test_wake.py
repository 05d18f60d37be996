import numpy as np
import pytest

from arrpipe import wake

PERIOD = 100e-9


def record(release, errors):
    edges = release + 50e-9 + PERIOD * np.arange(len(errors))
    return edges, 300.0 + np.asarray(errors, dtype=float)


def test_error_counts_only_codes_out_after_one_microsecond():
    # codes sampled 0.05 .. 0.45 us after release leave before 1 us and are not judged
    errors = [40, 30, 20, 10, 5, 0.75, 0.5, 0, 0, 0, 0, 0.25, 0, 0, 0, 0]
    edges, codes = record(2e-6, errors)
    error, wake_time = wake.figures(edges, codes, [(2e-6, 4e-6)], 300.0, PERIOD)
    assert error == pytest.approx(0.75)
    assert wake_time == pytest.approx(50e-9 + 5 * PERIOD)


def test_late_error_fails_and_worst_window_wins_in_both_orders():
    first = record(2e-6, [0] * 16)
    second = record(10e-6, [9, 0, 0, 0, 0, 0, 0, 0, 3, 0, 0, 0, 0, 0, 0, 0])
    edges = np.concatenate([first[0], second[0]])
    codes = np.concatenate([first[1], second[1]])
    windows = [(2e-6, 4e-6), (10e-6, 12e-6)]
    error, wake_time = wake.figures(edges, codes, windows, 300.0, PERIOD)
    assert error == pytest.approx(3.0)
    assert wake_time == pytest.approx(50e-9 + 9 * PERIOD)
    swapped = wake.figures(edges, codes, windows[::-1], 300.0, PERIOD)
    assert swapped == (error, wake_time)


def test_never_settles():
    edges, codes = record(2e-6, [0] * 15 + [4])
    error, wake_time = wake.figures(edges, codes, [(2e-6, 4e-6)], 300.0, PERIOD)
    assert error == pytest.approx(4.0)
    assert wake_time == np.inf


def test_settled_code_is_median_of_last_five():
    assert wake.settled_code([0, 0, 9, 1, 1, 2, 2, 2, 50]) == 2.0
    assert wake.settled_code([5, 5, 1, 1, 1, 2, 2]) == 1.0
    assert wake.settled_code([5, 5, 2, 2, 2, 1, 1]) == 2.0
    with pytest.raises(ValueError):
        wake.settled_code([1, 2, 3, 4])


def test_four_judged_codes_needed():
    # edges 0.05 + k * 0.1 us after release; k = 5 .. 8 leave 1 us or more after it
    edges, codes = record(2e-6, [0] * 9)
    assert wake.figures(edges, codes, [(2e-6, 4e-6)], 300.0, PERIOD) == (0.0, pytest.approx(50e-9))
    with pytest.raises(ValueError):
        wake.figures(edges[:8], codes[:8], [(2e-6, 4e-6)], 300.0, PERIOD)


def test_window_without_codes_fails():
    edges, codes = record(2e-6, [0] * 4)
    with pytest.raises(ValueError):
        wake.figures(edges, codes, [(2e-6, 4e-6)], 300.0, PERIOD)
    with pytest.raises(ValueError):
        wake.figures(edges, codes, [], 300.0, PERIOD)
