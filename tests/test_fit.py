import numpy as np
import pytest

from arrpipe.fit import best_fit_error, sine_fit_error


def test_gain_and_offset_are_removed():
    reference = np.linspace(-400, 400, 16)
    codes = 0.97 * reference + 3.0
    assert best_fit_error(codes, reference) == pytest.approx(0.0, abs=1e-9)


def test_one_bad_code_is_found_with_its_size():
    reference = np.linspace(-400, 400, 17)
    codes = 1.02 * reference - 1.0
    codes[5] += 3.0
    error = best_fit_error(codes, reference)
    assert 2.6 < error < 3.0
    codes[5] -= 6.0
    assert best_fit_error(codes, reference) == pytest.approx(error)


def test_order_does_not_matter():
    generator = np.random.default_rng(2)
    reference = generator.uniform(-500, 500, 16)
    codes = reference + generator.normal(0, 1, 16)
    order = np.argsort(reference)
    assert best_fit_error(codes, reference) == pytest.approx(best_fit_error(codes[order], reference[order]))


@pytest.mark.parametrize("codes,reference", [
    (np.ones(3), np.ones(4)),
    (np.ones(4), np.ones(4)),
    (np.array([1.0, np.nan, 2.0]), np.array([0.0, 1.0, 2.0])),
])
def test_bad_input_fails(codes, reference):
    with pytest.raises(ValueError):
        best_fit_error(codes, reference)


FREQUENCY = 3.125e6
TIMES = 20e-9 + (5 + np.arange(16)) * 100e-9 + 50e-9


@pytest.mark.parametrize("delay", [0.3e-9, -0.3e-9])
def test_sine_fit_removes_a_sampling_delay_and_gives_its_sign(delay):
    codes = 480 * np.sin(2 * np.pi * FREQUENCY * (TIMES + delay)) - 2.0
    error, found = sine_fit_error(codes, TIMES, FREQUENCY)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert found == pytest.approx(delay, rel=1e-6)
    assert best_fit_error(codes, 480 * np.sin(2 * np.pi * FREQUENCY * TIMES)) > 0.5


def test_sine_fit_finds_one_bad_code_either_way():
    codes = 470 * np.sin(2 * np.pi * FREQUENCY * TIMES) + 1.0
    codes[7] += 3.0
    error, _ = sine_fit_error(codes, TIMES, FREQUENCY)
    assert 2.2 < error < 3.0
    codes[7] -= 6.0
    assert sine_fit_error(codes, TIMES, FREQUENCY)[0] == pytest.approx(error)


@pytest.mark.parametrize("codes,times,frequency", [
    (np.ones(16), TIMES[:15], FREQUENCY),
    (np.ones(3), TIMES[:3], FREQUENCY),
    (np.r_[np.nan, np.ones(15)], TIMES, FREQUENCY),
    (np.ones(16), TIMES, 0.0),
    (np.ones(16), 20e-9 + np.arange(16) * 320e-9, FREQUENCY),
])
def test_sine_fit_bad_input_fails(codes, times, frequency):
    with pytest.raises(ValueError):
        sine_fit_error(codes, times, frequency)
