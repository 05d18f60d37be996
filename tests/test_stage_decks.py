from arrpipe import bench


def cap_lines(text, ground):
    lines = []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if len(words) > 3 and words[3] == "cap_cmim" and words[0].startswith("xd"):
            lines.append(" ".join(words).replace(f" {ground} ", " 0 "))
    return sorted(lines)


def test_stage_deck_decoupling_is_the_macros():
    macro = (bench.ROOT / "circuits" / "arrpipe.spice").read_text()
    expected = cap_lines(macro, "vss")
    assert len(expected) == 4
    assert cap_lines(bench.decoupling(), "0") == expected
