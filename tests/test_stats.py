import pytest

from arrpipe import stats

LOG = """Total iterations = 32812
Transient iterations = 32008
Transient timepoints = 8962
Accepted timepoints = 6395
Rejected timepoints = 2567
Total analysis time (seconds) = 861.666
Transient analysis time = 839.683
Transient load time = 767.947
"""


def test_reads_a_known_log():
    run = stats.read(LOG)
    assert (run.accepted, run.rejected, run.iterations) == (6395, 2567, 32008)
    assert run.seconds == pytest.approx(839.683)
    assert run.iterations_per_point == pytest.approx(32008 / 8962)


def test_runs_add_up():
    other = stats.RunStats(5, 1, 20, 1.5)
    total = stats.read(LOG) + other
    assert (total.accepted, total.rejected, total.iterations) == (6400, 2568, 32028)
    assert total.seconds == pytest.approx(841.183)


def test_missing_field_fails():
    with pytest.raises(ValueError, match="Rejected timepoints"):
        stats.read(LOG.replace("Rejected timepoints = 2567\n", ""))


def test_garbled_field_fails():
    with pytest.raises(ValueError):
        stats.read(LOG.replace("= 6395", "= 6x95"))
    with pytest.raises(ValueError):
        stats.read(LOG.replace("= 6395", "= 63.5"))
    with pytest.raises(ValueError):
        stats.read(LOG + "Accepted timepoints = 1\n")
