import numpy as np
import pytest

from arrpipe import waves


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_reads_columns_and_samples(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 0 1.2\n 1e-9 1.2 0\n 2e-9 1.2 0\n")
    columns = waves.read(path)
    assert waves.sample(columns, "v(a)", [0.5e-9]).tolist() == pytest.approx([0.6])
    assert waves.bits(columns, "v(b)", [0.1e-9, 1.5e-9], 1.2).tolist() == [1, 0]
    rising = waves.crossings(columns, "v(a)", 0.6, rising=True)
    assert rising.tolist() == pytest.approx([0.5e-9])
    assert waves.crossings(columns, "v(b)", 0.6, rising=True).size == 0
    assert waves.crossings(columns, "v(b)", 0.6, rising=False).tolist() == pytest.approx([0.5e-9])


def test_undecided_bit_fails(tmp_path):
    columns = waves.read(write(tmp_path, "time v(a)\n0 0\n1e-9 1.2\n"))
    with pytest.raises(ValueError):
        waves.bits(columns, "v(a)", [0.5e-9], 1.2)


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1 2\n", "time v(a)\n0 nan\n", "time v(a)\n0 x\n"])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(ValueError):
        waves.read(write(tmp_path, text))


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(OSError):
        waves.read(tmp_path / "absent.txt")
    columns = waves.read(write(tmp_path, "time v(a)\n0 0\n1 1\n"))
    with pytest.raises(KeyError):
        waves.sample(columns, "v(z)", [0.5])
    with pytest.raises(ValueError):
        waves.sample(columns, "v(a)", [2.0])


def test_nearest_edge():
    assert waves.nearest([1.0, 2.0, 3.0], [2.9, 1.2], 0.25).tolist() == [3.0, 1.0]
    with pytest.raises(ValueError):
        waves.nearest([1.0, 2.0], [2.6], 0.25)
    with pytest.raises(ValueError):
        waves.nearest([], [1.0], 0.25)
