import numpy as np
import pytest

from arrpipe import converter, levels

VDD = 1.2


def synthetic(levels_by_sample, flash, dither, shift_edges=0.0):
    """Waveform table in which stage j holds the level of sample n from its decision on."""
    count = len(flash)
    period = levels.PERIOD
    time = np.arange(0, converter.START + (count + 6) * period, 0.5e-9)
    columns = {"time": time}
    phase = (time - converter.START) % period
    columns["v(xadc.p1e)"] = np.where((phase > 1e-9) & (phase < period / 2 + shift_edges), VDD, 0.0)

    def hold(stage, values):
        wave = np.zeros_like(time)
        for sample, value in enumerate(values):
            start = converter.START + sample * period + period / 2 + (stage - 1) * period / 2
            wave[(time >= start) & (time < start + period)] = VDD * value
        return wave

    for stage in range(1, 9):
        d = np.array([row[stage - 1] for row in levels_by_sample])
        columns[f"v(d{stage}h)"] = hold(stage, d == 1)
        columns[f"v(d{stage}l)"] = hold(stage, d >= 0)
    for bit, pin in enumerate(converter.FLASH_PINS):
        columns[f"v({pin})"] = hold(9, np.array(flash) > bit)
    q, sel, pol = dither
    for stage in range(1, 4):
        # logic moves the pins half a period before the stage decides
        columns[f"v(q{stage})"] = hold(stage - 1, q[:, stage - 1])
        columns[f"v(sel{stage}a)"] = hold(stage - 1, sel[:, stage - 1] & 1)
        columns[f"v(sel{stage}b)"] = hold(stage - 1, sel[:, stage - 1] >> 1)
        columns[f"v(pol{stage})"] = hold(stage - 1, pol[:, stage - 1])
    return columns


def test_decode_recovers_levels_and_dither():
    generator = np.random.default_rng(5)
    count = 6
    d = generator.integers(-1, 2, (count + 2, 8))
    flash = generator.integers(0, 4, count + 2)
    dither = tuple(generator.integers(0, top, (count + 2, 3)) for top in (2, 4, 2))
    record = converter.decode(synthetic(d, flash, dither), VDD, converter.sample_times(1, count))
    assert np.array_equal(record.d, d[1:count + 1])
    assert np.array_equal(record.flash, flash[1:count + 1])
    assert np.array_equal(record.sel, dither[1][1:count + 1])
    assert np.array_equal(record.pol, dither[2][1:count + 1])
    expected = converter.START + np.arange(1, count + 1) * levels.PERIOD + levels.PERIOD / 2
    assert np.allclose(record.edges, expected, atol=1e-9)


def test_missing_sampling_edge_fails():
    d = np.zeros((4, 8), int)
    columns = synthetic(d, [1, 1, 1, 1], tuple(np.zeros((4, 3), int) for _ in range(3)))
    columns["v(xadc.p1e)"] = np.zeros_like(columns["time"])
    with pytest.raises(ValueError):
        converter.decode(columns, VDD, converter.sample_times(1, 2))
