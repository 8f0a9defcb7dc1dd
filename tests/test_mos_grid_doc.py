import shutil
from pathlib import Path

import pytest

from laven import build, crossings

DOC = build.load_script("doc/mos_grid.py", "mos_grid_doc")
CASE = Path(__file__).resolve().parent / "cases" / "mos_grid_run"
CORNERS = ["tt", "ss_hot", "ff_cold"]
CELLS = [cell for cell in build.load_grid().cells() if cell["name"] in ("grid_n01", "grid_p01")]


def copy(tmp_path):
    """A run folder laid out as signoff leaves it; the logs are kept as .out because .log is not committed."""
    run = tmp_path / "run"
    run.mkdir(parents=True)
    shutil.copy(CASE / "report.json", run / "report.json")
    for corner in CORNERS:
        folder = run / "spec" / "grid" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASE / f"grid_{corner}.out", folder / "run.log")
    return run


def test_rows_carry_each_corner_and_the_worst(tmp_path):
    report, table = DOC.rows(copy(tmp_path), CELLS, CORNERS)
    by_name = {row["name"]: row for row in table}
    assert by_name["grid_n01"]["errors"] == [-0.2, 0.5, -0.1]
    assert by_name["grid_n01"]["worst"] == 0.5
    assert by_name["grid_p01"]["worst"] == -0.6
    assert by_name["grid_p01"]["area_um2"] == 9.25


def test_worst_does_not_depend_on_order(tmp_path):
    _, forward = DOC.rows(copy(tmp_path), CELLS, CORNERS)
    _, backward = DOC.rows(copy(tmp_path / "again"), CELLS[::-1], CORNERS[::-1])
    assert {row["name"]: row["worst"] for row in forward} == {row["name"]: row["worst"] for row in backward}


def test_markdown_names_the_largest_error(tmp_path):
    report, table = DOC.rows(copy(tmp_path), CELLS, CORNERS)
    text = DOC.markdown(report, table, CORNERS, "2026-01-01")
    assert "The largest error is -0.600 % in grid_p01" in text
    assert "verdict OPEN" in text
    assert "| grid_n01 | nmos |" in text


@pytest.mark.parametrize("corner, old, new, message", [
    ("ss_hot", "err_grid_p01 = -0.1\n", "", "no error printed for grid_p01"),
    ("tt", "= -0.2", "= -0.2.1", "no number"),
    ("ff_cold", "= -0.6", "= nan", "not finite"),
])
def test_broken_log_fails(tmp_path, corner, old, new, message):
    run = copy(tmp_path)
    log = run / "spec" / "grid" / corner / "run.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(DOC.RunError, match=message):
        DOC.rows(run, CELLS, CORNERS)


def test_missing_corner_fails(tmp_path):
    run = copy(tmp_path)
    shutil.rmtree(run / "spec" / "grid" / "ff_cold")
    with pytest.raises(DOC.RunError, match="missing"):
        DOC.rows(run, CELLS, CORNERS)


def test_missing_figure_fails(tmp_path):
    run = copy(tmp_path)
    report = run / "report.json"
    report.write_text(report.read_text().replace('"grid_p01.wiring_fF": 0.5', '"other": 0.5'))
    with pytest.raises(DOC.RunError, match="grid_p01.wiring_fF"):
        DOC.rows(run, CELLS, CORNERS)


def test_corners_come_from_the_limits():
    assert DOC.corners() == CORNERS


# CROSSINGS SECTION
START, END = "<!-- crossings, typed by laven/crossings.py -->", "<!-- end of crossings -->"


def test_crossings_section_is_kept(tmp_path):
    report, table = DOC.rows(copy(tmp_path), CELLS, CORNERS)
    target = tmp_path / "mos_grid.md"
    target.write_text(f"# old\n\n{START}\nRun on 2026-01-01 with signoff.\n\n| crossing |\n{END}\n")
    kept = crossings.kept_section(target)
    text = DOC.markdown(report, table, CORNERS, "2026-01-01", kept)
    assert f"{START}\nRun on 2026-01-01 with signoff.\n\n| crossing |\n{END}\n" in text
    assert text.index("typed by doc/mos_grid.py.") < text.index("## Crossings of the operating range")
    fresh = DOC.markdown(report, table, CORNERS, "2026-01-01", crossings.kept_section(tmp_path / "none.md"))
    assert fresh.endswith(f"{START}\nThe crossings have not been typed into this document yet.\n{END}\n")
    target.write_text(f"{START}\nhalf\n")
    with pytest.raises(crossings.CrossingError, match="mos_grid.md"):
        crossings.kept_section(target)
