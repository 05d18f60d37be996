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


RAW = """Title: arrpipe stage 1 amplifier loops
Date: Sun Dec 20 16:34:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(outp)\tvoltage
\t2\txbias.pg\tvoltage
\t3\tvsupply#branch\tcurrent
Values:
 0\t1.98e-06
\t0.50
\t0.70
\t-1e-3
 1\t2.00e-06
\t0.54
\t0.66
\t-2e-3
"""


def test_final_state_takes_the_last_point_and_only_voltages():
    assert loop_bench.final_state(RAW) == {"outp": 0.54, "xbias.pg": 0.66}


def test_nodeset_names_bench_and_bias_nodes_only():
    state = {"outp": 0.54, "xbias.pg": 0.66, "a": 1.0, "xload.xbootp.top": 2.4}
    lines = loop_bench.nodeset(state, per_line=2)
    assert lines == ".nodeset v(a)=1 v(outp)=0.54\n.nodeset v(xbias.pg)=0.66\n"


@pytest.mark.parametrize("raw", [
    "",
    RAW.replace("No. Variables: 4", "No. Variables: 5"),
    RAW.replace("\t0.66\n", "\tnan\n"),
    RAW.replace("\t-2e-3\n", ""),
])
def test_missing_or_garbled_raw_fails(raw):
    with pytest.raises(ValueError):
        loop_bench.final_state(raw)
