import pytest

from arrpipe import loop_bench


def test_margins_read_in_order():
    log = "output_cm_v = 0.54\nmargins 72.5 66.2 crossings 61.2 32.4 lf_gain 45.3\n"
    assert loop_bench.margins(log) == (72.5, 66.2, 61.2, 32.4, 45.3)
    swapped = "margins 66.2 72.5 crossings 32.4 61.2 lf_gain 45.3\n"
    assert loop_bench.margins(swapped) == (66.2, 72.5, 32.4, 61.2, 45.3)


@pytest.mark.parametrize("log", [
    "",
    "a loop gain never crosses 0 dB\n",
    "margins 72.5 66.2 crossings 61.2 32.4\n",
    "margins 72.5 66.2 lf_gain 61.2 32.4 crossings 45.3\n",
    "margins 72.5 66.2 crossings 61.2 32.4 lf_gain 45.3\nmargins 1 2 crossings 3 4 lf_gain 5\n",
])
def test_missing_or_garbled_margins_fail(log):
    with pytest.raises(ValueError):
        loop_bench.margins(log)
