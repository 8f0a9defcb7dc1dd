import math
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from laven import build, crossings, shapes

DOC = build.load_script("doc/primitives.py", "primitives_doc")
CASE = Path(__file__).resolve().parent / "cases" / "primitives_run"
CORNERS = [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27},
           {"name": "ss_hot", "process": "ss", "vdd": 3.3, "temp": 125, "res": "wcs", "cap": "wcs"},
           {"name": "ff_cold", "process": "ff", "vdd": 3.3, "temp": -40, "res": "bcs", "cap": "bcs"}]
CELLS = DOC.PAIRS + DOC.MIRRORS + DOC.ARRAYS
SAMPLES = 3


def copy(tmp_path):
    """A run folder laid out as signoff leaves it; the logs are kept as .out because .log is not committed."""
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASE / "report.json", run / "report.json")
    shutil.copy(CASE / "values.csv", run / "spec" / "values.csv")
    for bench in ("mirror", "rppd", "cmim"):
        for corner in CORNERS:
            folder = run / "spec" / bench / corner["name"]
            folder.mkdir(parents=True)
            shutil.copy(CASE / f"{bench}_{corner['name']}.out", folder / "run.log")
    for sample in range(1, SAMPLES + 1):
        folder = run / "spec" / "pair" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        shutil.copy(CASE / f"pair_tt_sample_{sample}.out", folder / "run.log")
    return run


def results(run):
    return DOC.run_results(run, CELLS, CORNERS, SAMPLES)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """Every cell drawn by its script, written as build/gds would hold it and as the run's flat copy."""
    root = tmp_path_factory.mktemp("layouts")
    cells = DOC.drawn(CELLS)
    paths = DOC.layout_paths(CELLS, "gds/{cell}.gds", root)
    for name, (layout, _, _) in cells.items():
        paths[name].parent.mkdir(exist_ok=True)
        layout.write(str(paths[name]))
        flat = root / "run" / "cells" / name / "flat.gds"
        flat.parent.mkdir(parents=True)
        layout.write(str(flat))
    return cells, paths, root / "run"


# RUN FIGURES
def test_pair_sigma_by_hand(tmp_path):
    found = results(copy(tmp_path))["pair"]
    offsets = [-2.37946, -6.9012, 0.0599236]
    mean = sum(offsets) / 3
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / 2)
    assert found["sigma"]["vos_n_mv"] == pytest.approx(sigma)
    assert found["mean"]["vos_n_mv"] == pytest.approx(mean)
    assert found["series"]["vos_mv"] == [-2.37946, -6.9012, 0.170025]


@pytest.mark.parametrize("first, second, worst", [
    ("0.5", "-0.9", ("mirror_p", -0.9)),
    ("-0.9", "0.5", ("mirror_n", -0.9)),
])
def test_largest_magnitude_in_both_orders(tmp_path, first, second, worst):
    assert DOC.largest({"a": float(first), "b": float(second)})[1] == -0.9
    run = copy(tmp_path)
    log = run / "spec" / "mirror" / "tt" / "run.log"
    edit(log, "err_mirror_n = 0.0376228", f"err_mirror_n = {first}")
    edit(log, "err_mirror_p = 0.01917", f"err_mirror_p = {second}")
    edit(log, "error_pct = 0.41487", "error_pct = 0.9")
    edit(run / "spec" / "values.csv", "mirror_error,tt,0.41487", "mirror_error,tt,0.9")
    edit(run / "report.json", '"spec.mirror_error": 0.451582', '"spec.mirror_error": 0.9')
    assert results(run)["mirror"]["tt"]["worst"] == worst


@pytest.mark.parametrize("log", [
    Path("mirror") / "ss_hot" / "run.log",
    Path("rppd") / "ff_cold" / "run.log",
    Path("pair") / "tt_sample_2" / "run.log",
])
def test_missing_log_fails(tmp_path, log):
    run = copy(tmp_path)
    (run / "spec" / log).unlink()
    with pytest.raises(DOC.RunError, match=f"{log.parent.name}.* is missing"):
        results(run)


@pytest.mark.parametrize("path, old, new, message", [
    ("spec/cmim/tt/run.log", "c_b_ff = 1284.96\n", "", "no c_b_ff"),
    ("spec/pair/tt_sample_3/run.log", "vos_p_mv = 0.170025\n", "", "no vos_p_mv"),
    ("report.json", '"pair_p.wiring_fF"', '"other"', "pair_p.wiring_fF is missing"),
    ("spec/values.csv", "rppd_ratio,ss_hot", "rppd_ratio,ss_cold", "no row rppd_ratio at ss_hot"),
])
def test_missing_figure_fails(tmp_path, path, old, new, message):
    run = copy(tmp_path)
    edit(run / path, old, new)
    with pytest.raises(DOC.RunError, match=message):
        results(run)


@pytest.mark.parametrize("path, old, new, message", [
    ("spec/rppd/tt/run.log", "r_a_ohm = 15847.4", "r_a_ohm = 15847.4.1", "r_a_ohm has no number"),
    ("spec/mirror/ff_cold/run.log", "err_cascode_p_2v7 = 0.019282", "err_cascode_p_2v7 = nan", "not finite"),
    ("spec/values.csv", "cap_ratio,tt,6.31273e-11", "cap_ratio,tt,6.3x", "cap_ratio at tt has no number"),
    ("report.json", '"cascode_n.area_um2": 264.96', '"cascode_n.area_um2": "264.96"', "not a finite number"),
])
def test_garbled_figure_fails(tmp_path, path, old, new, message):
    run = copy(tmp_path)
    edit(run / path, old, new)
    with pytest.raises(DOC.RunError, match=message):
        results(run)


@pytest.mark.parametrize("path, old, new, message", [
    ("spec/values.csv", "mirror_error,ss_hot,0.445701", "mirror_error,ss_hot,0.4", "mirror_error at ss_hot"),
    ("spec/pair/tt_sample_1/run.log", "vos_mv = -2.37946", "vos_mv = 2.17347", "larger magnitude"),
    ("report.json", '"spec.rppd_ratio": 0.00773426', '"spec.rppd_ratio": 0.007', "spec.rppd_ratio"),
])
def test_copies_that_disagree_fail(tmp_path, path, old, new, message):
    run = copy(tmp_path)
    edit(run / path, old, new)
    with pytest.raises(DOC.RunError, match=message):
        results(run)


def test_missing_run_or_report_fails(tmp_path):
    with pytest.raises(DOC.RunError, match="run is missing"):
        results(tmp_path / "run")
    run = copy(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(DOC.RunError, match="report.json is missing"):
        results(run)


def test_main_fails_with_a_message(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(DOC, "RUN", tmp_path / "none")
    monkeypatch.setattr(DOC, "TARGET", tmp_path / "primitives.md")
    assert DOC.main() == 1
    assert capsys.readouterr().err.startswith("primitives: ")
    assert not (tmp_path / "primitives.md").exists()


# LAYOUT
def test_rings_and_latchup_on_the_drawn_cells(layouts):
    cells, paths, run = layouts
    DOC.as_run(paths, run)
    found = DOC.layout_results(cells, paths)
    assert found["pair_n"]["ring"].passed and found["pair_n"]["ring"].fingers == 10
    assert found["pair_n"]["latchup"]["LU.a"].value is None
    assert found["pair_p"]["latchup"]["LU.a"].value > 0
    assert found["cmim_array"]["ring"] is None


def test_layout_unlike_the_run_fails(layouts, tmp_path):
    cells, paths, _ = layouts
    changed = tmp_path / "pair_n.gds"
    moved = kdb.Layout()
    moved.read(str(paths["pair_n"]))
    shapes.rect(moved.top_cells()[0], "Activ", -5000, -5000, -4000, -4000)
    moved.write(str(changed))
    with pytest.raises(DOC.RunError, match="is not what cells/pair_n/pair_n.py draws"):
        DOC.layout_results({"pair_n": cells["pair_n"]}, {"pair_n": changed})
    run = tmp_path / "run"
    (run / "cells" / "pair_n").mkdir(parents=True)
    shutil.copy(paths["pair_n"], run / "cells" / "pair_n" / "flat.gds")
    with pytest.raises(DOC.RunError, match="differs in Activ"):
        DOC.as_run({"pair_n": changed}, run)


# DOCUMENT
def test_document_names_the_run(tmp_path, layouts):
    cells, paths, _ = layouts
    limits = {"mirror_error": {"name": "mirror_error", "max": 2, "unit": "%"},
              "cap_ratio": {"name": "cap_ratio", "max": 0.5, "unit": "%"},
              "rppd_ratio": {"name": "rppd_ratio", "max": 0.5, "unit": "%"},
              "pair_offset_sigma": {"name": "pair_offset_sigma", "unit": "mV", "samples": 3, "stretch": True}}
    found = results(copy(tmp_path))
    text = DOC.markdown(cells, found, DOC.layout_results(cells, paths), CORNERS, limits, "2026-01-01")
    sigma = found["pair"]["sigma"]["vos_p_mv"]
    assert f"| pair_p, vos_p_mv | 3 | {sigma:.3f} |" in text
    assert "| the larger, vos_mv (row pair_offset_sigma) | 3 | 3.581 |" in text
    assert "No limit applies to it." in text
    assert "| tt | +0.038 | +0.019 | +0.152 | +0.415 | +0.029 | +0.014 | +0.066 | +0.026 | 0.415 |" in text
    assert "| pair_n | not applicable, no P+ active in an n-well | 3.715 um, margin +16.285 um" in text
    assert text.endswith("(signoff 1.6c, verdict PASS) of 2026-01-01, typed by doc/primitives.py.\n")
    for blank in ("| |", "||", "None", "nan"):
        assert blank not in text


def test_crossings_section_is_kept(tmp_path, layouts):
    cells, paths, _ = layouts
    start, end = "<!-- crossings, typed by laven/crossings.py -->", "<!-- end of crossings -->"
    target = tmp_path / "primitives.md"
    target.write_text(f"# old\n\n{start}\nRun on 2026-01-01 with signoff.\n{end}\n\n## The run\n")
    limits = {"mirror_error": {"name": "mirror_error", "max": 2, "unit": "%"},
              "cap_ratio": {"name": "cap_ratio", "max": 0.5, "unit": "%"},
              "rppd_ratio": {"name": "rppd_ratio", "max": 0.5, "unit": "%"},
              "pair_offset_sigma": {"name": "pair_offset_sigma", "unit": "mV", "samples": 3, "stretch": True}}
    found = results(copy(tmp_path))
    text = DOC.markdown(cells, found, DOC.layout_results(cells, paths), CORNERS, limits, "2026-01-01",
                        crossings.kept_section(target))
    assert f"{start}\nRun on 2026-01-01 with signoff.\n{end}\n\n## The run\n" in text
    assert text.count(start) == 1
    assert crossings.kept_section(tmp_path / "none.md") is None
