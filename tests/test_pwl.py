import numpy as np

from arrpipe import bench


def times(text):
    points = [line.lstrip("+ ").split() for line in text.splitlines() if line.startswith("+ ")]
    return np.array([float(point[0]) for point in points if len(point) == 2])


def test_clock_edges_keep_their_rise_time_after_a_millisecond():
    edges = 1e-3 + np.array([0.0, 50e-9, 100e-9])
    points = times(bench.pwl_clock("clk", "clk", edges, 1.2))
    assert np.all(np.diff(points) > 0)
    assert abs((points[2] - points[1]) - bench.EDGE) < 1e-15


def test_steps_rise_in_order_after_a_millisecond():
    points = times(bench.pwl_steps("pd", "pd", [5e-9, 1.0017e-3], [1.2, 0, 1.2]))
    assert np.all(np.diff(points) > 0)
    assert abs((points[-1] - points[-2]) - bench.EDGE) < 1e-15
