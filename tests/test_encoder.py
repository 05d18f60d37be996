import numpy as np
import pytest

from arrpipe import encoder, ideal, levels


def random_dither(count, seed):
    generator = np.random.default_rng(seed)
    shape = (count, levels.CALIBRATED)
    return generator.integers(0, 2, shape), generator.integers(0, 4, shape), generator.integers(0, 2, shape)


def test_ideal_pipeline_with_dither_gives_1024_codes():
    x = np.linspace(-0.99999, 0.99999, 200001)
    q, sel, pol = random_dither(x.size, 1)
    d, flash = ideal.convert(x, q, sel, pol)
    codes = encoder.encode(d, flash, q, sel, pol, encoder.ideal_weights())
    assert np.unique(codes).size == 1024
    assert np.max(np.abs(codes - x * 512)) <= 0.5


def test_dither_cancels_and_lands_in_range():
    x = np.linspace(-0.2, 0.2, 4001)
    q = np.ones((x.size, 3), int)
    plain = ideal.convert(x, 0 * q, 0 * q, 0 * q)
    for polarity in (0, 1):
        pol = np.full_like(q, polarity)
        sel = np.full_like(q, 2)
        d, flash = ideal.convert(x, q, sel, pol)
        assert np.any(d != plain[0])
        codes = encoder.encode(d, flash, q, sel, pol, encoder.ideal_weights())
        reference = encoder.encode(*plain, 0 * q, 0 * q, 0 * q, encoder.ideal_weights())
        assert np.array_equal(codes, reference)


def test_selected_fragment_takes_the_polarity():
    d = np.array([[0, 0, 1], [0, -1, 0]])
    q = np.array([[1, 0, 1], [1, 1, 0]])
    sel = np.array([[3, 1, 0], [0, 2, 1]])
    pol = np.array([[1, 0, 0], [0, 0, 1]])
    fragments = encoder.fragment_levels(d, q, sel, pol)
    assert fragments[0, 0].tolist() == [0, 0, 0, -1]
    assert fragments[0, 1].tolist() == [0, 0, 0, 0]
    assert fragments[0, 2].tolist() == [1, 1, 1, 1]
    assert fragments[1, 0].tolist() == [1, 0, 0, 0]
    assert fragments[1, 1].tolist() == [-1, -1, -1, -1]


def test_known_code_and_weight_sign():
    # stage 1 up, everything behind it at zero, flash 2: (1 + 0.25 / 2^7) / 2 of Vr
    d = np.zeros((1, 8), int)
    d[0, 0] = 1
    zeros = np.zeros((1, 3), int)
    code = encoder.encode(d, np.array([2]), zeros, zeros, zeros, encoder.ideal_weights())
    assert code[0] == pytest.approx(256.5)
    d[0, 0] = -1
    code = encoder.encode(d, np.array([2]), zeros, zeros, zeros, encoder.ideal_weights())
    assert code[0] == pytest.approx(-255.5)


def test_saturates_at_range_ends():
    weights = encoder.ideal_weights()
    weights.fragment[0] *= 1.2
    d = np.ones((2, 8), int)
    d[1] = -1
    zeros = np.zeros((2, 3), int)
    codes = encoder.encode(d, np.array([3, 0]), zeros, zeros, zeros, weights)
    assert codes.tolist() == [511.75, -512.0]


def test_decisions_from_comparators():
    assert encoder.decisions([1, 0, 0, 1], [1, 1, 0, 0]).tolist() == [1, 0, -1, 0]
    with pytest.raises(ValueError):
        encoder.decisions([2], [1])


def test_weights_from_stages_scale_by_later_gains():
    shift = np.tile([-0.2, 0.2], (3, 4, 1))
    weights = encoder.weights_from_stages([2.0, 1.9, 1.8], shift, 0.8)
    assert weights.fragment[2, 0, 1] == pytest.approx(0.25)
    assert weights.fragment[1, 0, 1] == pytest.approx(0.25 * 0.9)
    assert weights.fragment[0, 0, 0] == pytest.approx(-0.25 * 0.95 * 0.9)


def test_stage_gain_errors_are_calibrated_out():
    # stage 1 amplifies by 1.9 and its fragments are 3 % apart; measured weights undo it
    generator = np.random.default_rng(3)
    x = generator.uniform(-0.95, 0.95, 20000)
    q, sel, pol = random_dither(x.size, 4)
    fragments = np.array([0.25, 0.2575, 0.2425, 0.25]) * 1.9 / 2
    residue = x.copy()
    d = np.zeros((x.size, 8), int)
    for j in range(8):
        high, low = residue > 0.25, residue > -0.25
        d[:, j] = np.where(high & low, 1, np.where(~high & ~low, -1, 0))
        if j < 3:
            level = encoder.fragment_levels(d[:, j:j + 1], q[:, j:j + 1], sel[:, j:j + 1], pol[:, j:j + 1])
            gain, split = (1.9, fragments) if j == 0 else (2.0, np.full(4, 0.25))
            residue = gain * residue - level[:, 0, :] @ split
        else:
            residue = 2 * residue - d[:, j]
    flash = np.searchsorted([-0.5, 0, 0.5], residue, side="right")
    shift = np.stack([np.tile(np.array([-0.25, 0.25]), (4, 1)) * 0.8] * 3)
    shift[0] = np.column_stack([-fragments, fragments]) * 0.8
    calibrated = encoder.encode(d, flash, q, sel, pol, encoder.weights_from_stages([1.9, 2, 2], shift, 0.8))
    naive = encoder.encode(d, flash, q, sel, pol, encoder.ideal_weights())
    ideal_line = x * 512 * 1.9 / 2
    assert np.max(np.abs(calibrated - ideal_line)) < 0.8
    assert np.max(np.abs(naive - x * 512)) > 4


@pytest.mark.parametrize("bad", ["shape", "flash", "sel"])
def test_garbled_input_fails(bad):
    d = np.zeros((2, 8), int)
    flash = np.array([1, 2])
    zeros = np.zeros((2, 3), int)
    sel = zeros.copy()
    if bad == "shape":
        d = d[:, :7]
    if bad == "flash":
        flash = np.array([1, 4])
    if bad == "sel":
        sel[0, 0] = 5
    with pytest.raises(ValueError):
        encoder.encode(d, flash, zeros, sel, zeros, encoder.ideal_weights())


def test_weights_reject_nan():
    weights = encoder.ideal_weights()
    fragment = weights.fragment.copy()
    fragment[0, 0, 0] = np.nan
    with pytest.raises(ValueError):
        encoder.Weights(fragment, weights.plain)
