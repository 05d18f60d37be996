import numpy as np
import pytest

from arrpipe.fit import best_fit_error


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
