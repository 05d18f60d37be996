import pytest

from arrpipe import bench


def write_deck(folder, models, cells_comment="* cells of bench convert"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* typical\n{models}\n")
    (folder / "cells.spice").write_text(f"{cells_comment}\n.subckt a x\nr1 x 0 1k\n.ends\n")
    return f"title\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\nxa n a\n.end\n"


def test_same_contents_under_other_paths_give_one_key(tmp_path):
    first = write_deck(tmp_path / "convert", ".lib m.lib tt")
    second = write_deck(tmp_path / "wake", ".lib m.lib tt", "* cells of bench wake")
    assert bench.content_key(first) == bench.content_key(second)


def test_other_models_or_deck_lines_change_the_key(tmp_path):
    typical = write_deck(tmp_path / "a", ".lib m.lib tt")
    slow = write_deck(tmp_path / "b", ".lib m.lib ss")
    assert bench.content_key(typical) != bench.content_key(slow)
    assert bench.content_key(typical) != bench.content_key(typical.replace("xa n a", "xa m a"))


def test_missing_include_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench.content_key(f"title\n.include {tmp_path / 'none.spice'}\n.end\n")


def test_second_bench_copies_the_first_run(tmp_path, monkeypatch):
    calls = []

    def fake_run(text, folder, name):
        calls.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.txt").write_text(f"result of {len(calls)}\n")
        return 12.5

    monkeypatch.setattr(bench, "run", fake_run)
    store = tmp_path / "store"
    deck = write_deck(tmp_path / "convert", ".lib m.lib tt")
    other = write_deck(tmp_path / "wake", ".lib m.lib tt")
    assert bench.run_shared(deck, tmp_path / "convert" / "stage1", "stage", store) == 12.5
    assert bench.run_shared(other, tmp_path / "wake" / "stage1", "stage", store) == 0.0
    assert len(calls) == 1
    assert (tmp_path / "wake" / "stage1" / "stage.txt").read_text() == "result of 1\n"
    slow = write_deck(tmp_path / "slow", ".lib m.lib ss")
    assert bench.run_shared(slow, tmp_path / "slow" / "stage1", "stage", store) == 12.5
    assert len(calls) == 2


def test_a_failed_run_is_not_shared(tmp_path, monkeypatch):
    def failing_run(text, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        raise SystemExit("stage: ngspice failed")

    monkeypatch.setattr(bench, "run", failing_run)
    deck = write_deck(tmp_path / "convert", ".lib m.lib tt")
    for bench_name in ("convert", "wake"):
        with pytest.raises(SystemExit):
            bench.run_shared(deck, tmp_path / bench_name / "stage1", "stage", tmp_path / "store")
    assert not any(path.is_dir() for path in (tmp_path / "store").iterdir())

