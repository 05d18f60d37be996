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


NETLIST = """.subckt mdac_s1 inp inn sump sumn vdd vss
X0 xf1_bp xf1_upb vrefp vdd sg13_lv_pmos w=2u l=0.13u
X1 xf1_bp xf1_z xf1_bn vss sg13_lv_nmos w=2u l=1u
.ends mdac_s1
.subckt mdac_cal inp inn sump sumn vdd vss
xf0 inp inn sump sumn vdd vss mdac_fragment
.ends mdac_cal
.subckt mdac inp inn sump sumn vdd vss
xzn bp za bn vss sg13_lv_nmos w=2u l=1u
.ends mdac
"""


def test_inner_net_follows_extraction_or_schematic():
    assert loop_bench.inner_net(NETLIST, "mdac_s1", "xf1.bp") == "xf1_bp"
    assert loop_bench.inner_net(NETLIST, "mdac_cal", "xf0.bn") == "xf0.bn"
    assert loop_bench.inner_net(NETLIST, "mdac", "bn") == "bn"


@pytest.mark.parametrize("cell, path", [
    ("mdac_s1", "xf2.bp"),
    ("mdac_cal", "xf1.bp"),
    ("mdac", "bq"),
    ("stage", "bp"),
])
def test_missing_inner_net_fails(cell, path):
    with pytest.raises(ValueError):
        loop_bench.inner_net(NETLIST, cell, path)


def test_dc_levels_tie_every_plate_and_scale_the_chokes():
    text = loop_bench.dc_levels(NETLIST, 4, choke=1e10)
    assert "lplatep xmdac.bp vcm 1e+10" in text
    assert "lplaten xmdac.bn vcm 1e+10" in text
    assert "lboostp boostp xload.xbootp.top 1e+10" in text
    assert "lholdh loadh 0 1e+10" in text
    assert " 1e+09" not in text
    with pytest.raises(ValueError):
        loop_bench.dc_levels(NETLIST, 1)


def test_temperature_from_header():
    header = ".lib models.lib mos_ss\n.option seed=1 reltol=1e-4\n.temp -20\n"
    assert loop_bench.temperature(header) == -20
    assert loop_bench.temperature(".TEMP 85\n") == 85


@pytest.mark.parametrize("header", ["", ".lib models.lib mos_tt\n", ".temp 27\n.temp 85\n", ".temp cold\n"])
def test_missing_or_garbled_temperature_fails(header):
    with pytest.raises(ValueError):
        loop_bench.temperature(header)


def test_levels_control_sweeps_toward_the_corner():
    assert "dc temp 85 -20 -5" in loop_bench.levels_control(-20)
    assert "dc temp 87 27 -5" in loop_bench.levels_control(27)
    assert "dc temp 125 125 -5" in loop_bench.levels_control(125)
    assert "wrdata levels.txt all" in loop_bench.levels_control(27)


TABLE = """ temp-sweep  outp  lsump#branch  xbias.pg
 8.500000e+01  5.49e-01  1.0e-12  6.02e-01
 -2.000000e+01  5.42e-01  2.0e-12  5.59e-01
"""


def test_nodesets_take_the_last_point_and_skip_branches():
    lines = loop_bench.nodesets(TABLE, -20).splitlines()
    assert lines == [".nodeset v(outp)=0.542", ".nodeset v(xbias.pg)=0.559"]


@pytest.mark.parametrize("table, stop", [
    ("", -20),
    (TABLE, 27),
    (TABLE.replace("temp-sweep", "frequency"), -20),
    (TABLE.replace("5.59e-01", ""), -20),
    (" temp-sweep  lsump#branch\n -2.0e+01  1e-12\n", -20),
])
def test_missing_or_garbled_levels_fail(table, stop):
    with pytest.raises(ValueError):
        loop_bench.nodesets(table, stop)
