import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_reset_test(tmp_path, source):
    binary = tmp_path / "qgen_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "qgen_reset",
                    str(ROOT / "tests" / "qgen_reset.sv"), str(source)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    found = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.M)
    if not found:
        raise AssertionError(f"reset test printed no count:\n{result.stdout}")
    return int(found.group(1))


def test_no_unknown_output_after_reset(tmp_path):
    assert run_reset_test(tmp_path, ROOT / "rtl" / "arrpipe_qgen.sv") == 0


def test_missing_reset_is_seen(tmp_path):
    source = (ROOT / "rtl" / "arrpipe_qgen.sv").read_text()
    broken = re.sub(r"negedge rst_n", "posedge clk", source)
    broken = re.sub(r"if \(!rst_n\)", "if (1'b0)", broken)
    assert broken != source
    path = tmp_path / "qgen_without_reset.sv"
    path.write_text(broken)
    assert run_reset_test(tmp_path, path) > 0
