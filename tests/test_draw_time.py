"""Tests of doc/draw_time.py on made-up times; neither the generators nor KLayout are timed."""

import json
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from laven import build

DOC = build.load_script("doc/draw_time.py", "draw_time_doc")
CASE = Path(__file__).resolve().parent / "cases" / "draw_time"
CELLS = [  # not in name order, to show that the table keeps the grid's order
    {"name": "grid_p02", "device": "pmos", "w": 0.6, "l": 1.0, "nf": 2, "contacts": "two", "dummies": True},
    {"name": "grid_n01", "device": "nmos", "w": 0.3, "l": 0.45, "nf": 1, "contacts": "one", "dummies": False},
]
NAMES = [cell["name"] for cell in CELLS]
START, END = "<!-- draw time, typed by doc/draw_time.py -->", "<!-- end of draw time -->"


def result():
    return json.loads((CASE / "result.json").read_text())


def typed(klayout=None):
    return DOC.table(CELLS, [0.9, 0.7, 0.8], [0.1, 0.3, 0.2], klayout or result(), 3, "the run")


# TABLE
def test_medians_and_ratio():
    lines = typed().splitlines()
    assert "| amplifier groups, LAVEN generators | project Python | 34 | 800.0 |" in lines
    assert "| size grid, laven.mos | project Python | 2 | 200.0 |" in lines
    assert "| size grid, laven.mos | KLayout | 2 | 5.0 |" in lines  # repeat sums 5, 7, 5 ms
    assert "| size grid, SG13_dev PCells | KLayout | 2 | 4.0 |" in lines  # repeat sums 4, 4, 3 ms
    assert "In the KLayout process laven.mos took 1.25 times the PCells' time over the size grid." in lines
    assert lines[-1] == "the run"


def test_cells_in_grid_order():
    rows = [line for line in typed().splitlines() if line.startswith("| grid_")]
    assert rows == [
        "| grid_p02 | pmosHV | 0.6 | 1 | 2 | 3.00 | 2.00 | 1.50 |",
        "| grid_n01 | nmosHV | 0.3 | 0.45 | 1 | 2.00 | 2.00 | 1.00 |",
    ]


def test_repeats_in_either_order():
    reversed_times = result()
    for side in ("ours", "pcell"):
        reversed_times[side] = {name: values[::-1] for name, values in reversed_times[side].items()}
    assert typed(reversed_times) == typed()


# TARGET DOCUMENT
def test_typed_between_markers(tmp_path):
    target = tmp_path / "design.md"
    target.write_text((CASE / "design.md").read_text())
    DOC.type_into(target, "body")
    text = target.read_text()
    assert f"{START}\nbody\n{END}" in text
    assert "Not typed yet." not in text
    assert text.endswith("Text below the section.\n")


@pytest.mark.parametrize("marker", [START, END])
def test_missing_marker(tmp_path, marker):
    target = tmp_path / "design.md"
    target.write_text((CASE / "design.md").read_text().replace(marker + "\n", ""))
    with pytest.raises(DOC.RunError, match="draw time"):
        DOC.type_into(target, "body")


def test_markers_out_of_order(tmp_path):
    target = tmp_path / "design.md"
    text = (CASE / "design.md").read_text()
    target.write_text(text.replace(START, "@").replace(END, START).replace("@", END))
    with pytest.raises(DOC.RunError, match="draw time"):
        DOC.type_into(target, "body")


def test_missing_target(tmp_path):
    with pytest.raises(DOC.RunError, match="is missing"):
        DOC.type_into(tmp_path / "design.md", "body")


def test_main_fails_without_markers(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(DOC, "load_grid", lambda: SimpleNamespace(cells=lambda: CELLS))
    monkeypatch.setattr(DOC, "time_groups", lambda repeats: [0.9, 0.7, 0.8])
    monkeypatch.setattr(DOC, "time_grid", lambda cells, repeats: [0.1, 0.3, 0.2])
    monkeypatch.setattr(DOC, "time_in_klayout", lambda cells, repeats: result())
    monkeypatch.setattr(DOC, "date", lambda: "Thu Jan  1 00:00:00 UTC 2026")
    target = tmp_path / "design.md"
    target.write_text("# Design note\n")
    assert DOC.main([str(target), "--repeats", "3"]) == 1
    assert "draw_time:" in capsys.readouterr().err
    assert target.read_text() == "# Design note\n"


def test_repeats_at_least_one(capsys):
    with pytest.raises(SystemExit):
        DOC.main(["--repeats", "0"])
    assert "at least 1" in capsys.readouterr().err


# KLAYOUT RESULT
def fake_klayout(monkeypatch, returncode=0, writes=None):
    def run(command, **options):
        jobs = json.loads(Path(command[command.index("-rd") + 1].partition("=")[2]).read_text())
        if writes is not None:
            Path(jobs["result"]).write_text(writes)
        return subprocess.CompletedProcess(command, returncode, "", "")
    monkeypatch.setattr(DOC.subprocess, "run", run)


def test_run_without_result_fails(tmp_path, monkeypatch):
    (tmp_path / "result.json").write_text((CASE / "result.json").read_text())  # a stale result is removed first
    fake_klayout(monkeypatch)
    with pytest.raises(DOC.RunError, match="wrote no result"):
        DOC.time_in_klayout(CELLS, 3, tmp_path)


def test_run_with_exit_code_fails(tmp_path, monkeypatch):
    fake_klayout(monkeypatch, returncode=1, writes=(CASE / "result.json").read_text())
    with pytest.raises(DOC.RunError, match="exited with 1"):
        DOC.time_in_klayout(CELLS, 3, tmp_path)


def test_run_with_result(tmp_path, monkeypatch):
    fake_klayout(monkeypatch, writes=(CASE / "result.json").read_text())
    assert DOC.time_in_klayout(CELLS, 3, tmp_path) == result()


@pytest.mark.parametrize("garble", ["not json", "no python", "no pcell", "cell missing", "short", "zero", "negative", "text"])
def test_garbled_result_fails(tmp_path, garble):
    found = result()
    if garble == "no python":
        del found["python"]
    elif garble == "no pcell":
        del found["pcell"]
    elif garble == "cell missing":
        del found["ours"]["grid_n01"]
    elif garble == "short":
        found["pcell"]["grid_p02"].pop()
    elif garble == "zero":
        found["pcell"]["grid_p02"][2] = 0
    elif garble == "negative":
        found["ours"]["grid_p02"][1] = -0.002
    elif garble == "text":
        found["pcell"]["grid_n01"][0] = "2 ms"
    path = tmp_path / "result.json"
    path.write_text("{" if garble == "not json" else json.dumps(found))
    with pytest.raises(DOC.RunError, match="result"):
        DOC.read_result(path, NAMES, 3)


def test_result_of_enough_repeats_read():
    assert DOC.read_result(CASE / "result.json", NAMES, 3)["klayout"] == "KLayout 0.30.8"
    with pytest.raises(DOC.RunError, match="4 ours times"):
        DOC.read_result(CASE / "result.json", NAMES, 4)
