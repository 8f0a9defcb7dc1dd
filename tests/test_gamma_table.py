import shutil
from pathlib import Path

import pytest

from laven import build

DOC = build.load_script("doc/gamma_table.py", "gamma_table")
CASE = Path(__file__).resolve().parent / "cases" / "gamma_run"
CORNERS = ["tt", "ss_hot", "ff_cold"]


def copy(tmp_path):
    """A run folder laid out as signoff leaves it; the post logs are kept as .out because .log is not committed."""
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(CASE / "report.json", run / "report.json")
    for corner in CORNERS:
        folder = run / "spec" / "gamma" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASE / f"post_{corner}.out", folder / "post.log")
    return run


def test_table_has_every_corner_and_overdrive(tmp_path):
    text = DOC.table(copy(tmp_path), CORNERS)
    assert "| tt | 0.1 | 0.772 | 0.768 | 0.40 |" in text
    assert "| ff_cold | 0.5 | 0.604 | 1.301 | 1.58 |" in text
    assert "| ss_hot | 1.0000 | 1.01e+05 |" in text
    assert "signoff 1.6c, verdict PASS" in text


def test_missing_post_log_fails(tmp_path):
    run = copy(tmp_path)
    (run / "spec" / "gamma" / "ss_hot" / "post.log").unlink()
    with pytest.raises(DOC.RunError, match="ss_hot"):
        DOC.table(run, CORNERS)


def test_missing_figure_fails(tmp_path):
    run = copy(tmp_path)
    log = run / "spec" / "gamma" / "tt" / "post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "model_ov300" not in line))
    with pytest.raises(DOC.RunError, match="model_ov300"):
        DOC.table(run, CORNERS)


def test_garbled_figure_fails(tmp_path):
    run = copy(tmp_path)
    log = run / "spec" / "gamma" / "tt" / "post.log"
    log.write_text(log.read_text().replace("resistor = 1", "resistor = one"))
    with pytest.raises(DOC.RunError, match="resistor"):
        DOC.table(run, CORNERS)


def test_fill_replaces_only_the_marked_part():
    text = f"head\n{DOC.START}\nold\n{DOC.END}\ntail\n"
    assert DOC.fill(text, "new") == f"head\n{DOC.START}\nnew\n{DOC.END}\ntail\n"
    with pytest.raises(DOC.RunError):
        DOC.fill("no markers", "new")
