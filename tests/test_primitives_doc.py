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
CELLS = DOC.SECTIONS
SAMPLES = 3
LIMITS = {"mirror_error": {"name": "mirror_error", "max": 2, "unit": "%"},
          "cap_ratio": {"name": "cap_ratio", "max": 0.5, "unit": "%"},
          "rppd_ratio": {"name": "rppd_ratio", "max": 0.5, "unit": "%"},
          "pair_offset_sigma": {"name": "pair_offset_sigma", "unit": "mV", "samples": 3, "stretch": True}}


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
            if bench == "mirror":
                shutil.copy(CASE / "mirror_deck.sp", folder / "run.sp")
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


@pytest.mark.parametrize("first, second, worst", [
    ("-1.3", "1.1", ("mirror_p_mb3_vabn", -1.3)),
    ("1.1", "-1.3", ("cascode_n_mn36_2v7", -1.3)),
])
def test_worst_of_the_unit_mirrors_in_both_orders(tmp_path, layouts, first, second, worst):
    cells, paths, _ = layouts
    run = copy(tmp_path)
    log = run / "spec" / "mirror" / "tt" / "run.log"
    edit(log, "err_mirror_p_mb3_vabn = -0.159892", f"err_mirror_p_mb3_vabn = {first}")
    edit(log, "err_cascode_n_mn36_2v7 = 0.0700802", f"err_cascode_n_mn36_2v7 = {second}")
    edit(log, "error_pct = 0.41487", "error_pct = 1.3")
    edit(run / "spec" / "values.csv", "mirror_error,tt,0.41487", "mirror_error,tt,1.3")
    edit(run / "report.json", '"spec.mirror_error": 0.451582', '"spec.mirror_error": 1.3')
    found = results(run)
    assert found["mirror"]["tt"]["worst"] == worst
    text = DOC.markdown(CELLS, cells, found, DOC.layout_results(cells, paths), CORNERS, LIMITS, "2026-01-01")
    label = DOC.MIRROR_RUNS[worst[0]][2]
    assert f"| tt | -1.300 | {label} | 1.300 |" in text


def test_single_passives_against_their_nominal_by_hand(tmp_path, layouts):
    cells, paths, _ = layouts
    found = results(copy(tmp_path))
    assert found["single"]["ss_hot"] == {"rs_kohm": 227.123, "cmn_pf": 4.22533}
    nominal = cells["rppd_rs"][2].resistance() / 1000
    assert nominal == pytest.approx(204.992, abs=1e-3)
    text = DOC.markdown(CELLS, cells, found, DOC.layout_results(cells, paths), CORNERS, LIMITS, "2026-01-01")
    rs = 100 * (202.89 / 204.99237154 - 1)
    cmn = 100 * (3.84161 / 3.82966444 - 1)
    assert (round(rs, 2), round(cmn, 2)) == (-1.03, 0.31)
    assert "| tt | 202.89 | -1.03 | 3.842 | +0.31 |" in text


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
    ("spec/mirror/tt/run.log", "err_cascode_n_mn36_2v7 = 0.0700802\n", "", "no err_cascode_n_mn36_2v7"),
    ("spec/rppd/ss_hot/run.log", "rs_kohm = 227.123\n", "", "no rs_kohm"),
    ("spec/cmim/ff_cold/run.log", "cmn_pf = 3.45865\n", "", "no cmn_pf"),
    ("report.json", '"matched_p_mp56.area_um2"', '"other"', "matched_p_mp56.area_um2 is missing"),
    ("spec/mirror/ss_hot/run.sp", "let err_mirror_p_mb3_a2 =", "let a2 =", "no ratio for err_mirror_p_mb3_a2"),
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
    ("spec/mirror/tt/run.log", "err_mirror_p_mb3_a1 = -0.02815", "err_mirror_p_mb3_a1 = -0.02.815", "has no number"),
    ("spec/cmim/tt/run.log", "cmn_pf = 3.84161", "cmn_pf = inf", "not finite"),
    ("spec/rppd/tt/run.log", "rs_kohm = 202.89", "rs_kohm = -202.89", "rs_kohm is -202.89, not a positive value"),
    ("spec/mirror/ff_cold/run.sp", "(i(va1_mb) / (5 *", "(i(va1_mb) / (5x *", "mirror_p_mb3_a1 takes the ratio '5x'"),
])
def test_garbled_figure_fails(tmp_path, path, old, new, message):
    run = copy(tmp_path)
    edit(run / path, old, new)
    with pytest.raises(DOC.RunError, match=message):
        results(run)


@pytest.mark.parametrize("path, old, new, message", [
    ("spec/values.csv", "mirror_error,ss_hot,0.445701", "mirror_error,ss_hot,0.4", "mirror_error at ss_hot"),
    ("spec/pair/tt_sample_1/run.log", "vos_mv = -2.37946", "vos_mv = 2.17347", "larger magnitude"),
    ("spec/mirror/tt/run.log", "error_pct = 0.41487", "error_pct = 0.189184", "error_pct is not the largest"),
    ("report.json", '"spec.rppd_ratio": 0.00773426', '"spec.rppd_ratio": 0.007', "spec.rppd_ratio"),
])
def test_copies_that_disagree_fail(tmp_path, path, old, new, message):
    run = copy(tmp_path)
    edit(run / path, old, new)
    with pytest.raises(DOC.RunError, match=message):
        results(run)


def test_mirror_deck_is_read_and_held_to_the_drawn_ratios(tmp_path, layouts):
    cells, _, _ = layouts
    run = copy(tmp_path)
    ratios = DOC.bench_ratios(cells, results(run))
    assert ratios["mirror_n"] == 4
    assert ratios["mirror_p_mb3_nbb2"] == pytest.approx(2 / 5)
    assert ratios["cascode_n_mn36_2v7"] == 1
    edit(run / "spec" / "mirror" / "ss_hot" / "run.sp", "(0.4 * i(vref_mb))", "(0.5 * i(vref_mb))")
    with pytest.raises(DOC.RunError, match="at ss_hot takes mirror_p_mb3 NBB2 against another ratio"):
        DOC.bench_ratios(cells, results(run))
    (run / "spec" / "mirror" / "tt" / "run.sp").unlink()
    with pytest.raises(DOC.RunError, match="tt/run.sp is missing"):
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


@pytest.mark.parametrize("listed", [
    list(DOC.SECTIONS) + ["mirror_x"],
    [name for name in DOC.SECTIONS if name != "cmim_cmn"],
])
def test_cell_without_a_section_is_refused(tmp_path, monkeypatch, capsys, listed):
    config = tmp_path / "cells.toml"
    config.write_text(f'[library]\ncells = {listed!r}\nlayout = "build/gds/{{cell}}.gds"\n'.replace("'", '"'))
    monkeypatch.setattr(DOC, "CONFIG", config)
    monkeypatch.setattr(DOC, "TARGET", tmp_path / "primitives.md")
    assert DOC.main() == 1
    assert "where the document has sections for" in capsys.readouterr().err
    assert not (tmp_path / "primitives.md").exists()


# LAYOUT
def test_rings_and_latchup_on_the_drawn_cells(layouts):
    cells, paths, run = layouts
    DOC.as_run(paths, run)
    found = DOC.layout_results(cells, paths)
    assert found["pair_n"]["ring"].passed and found["pair_n"]["ring"].fingers == 12
    assert found["pair_n"]["latchup"]["LU.a"].value is None
    assert found["pair_p"]["latchup"]["LU.a"].value > 0
    assert found["cmim_array"]["ring"].passed and found["cmim_array"]["ring"].plates == 36
    assert found["pair_p_mp12"]["ring"].fingers == 132
    assert found["rppd_rs"]["ring"].bodies == 23
    assert DOC.held_text(found["cmim_cmn"]["ring"]) == "1 MIM plate"
    assert DOC.held_text(found["rppd_rs"]["ring"]) == "23 rppd bodies"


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
    found = results(copy(tmp_path))
    text = DOC.markdown(CELLS, cells, found, DOC.layout_results(cells, paths), CORNERS, LIMITS, "2026-01-01")
    sigma = found["pair"]["sigma"]["vos_p_mv"]
    assert f"| pair_p, vos_p_mv | 3 | {sigma:.3f} |" in text
    assert "| the larger, vos_mv (row pair_offset_sigma) | 3 | 3.581 |" in text
    assert "No limit applies to it." in text
    assert "The library holds 16 cells in all." in text
    assert "| tt | +0.038 | +0.019 | +0.152 | +0.415 | +0.029 | +0.014 | +0.066 | +0.026 |\n" in text
    assert "| pair_n | not applicable, no P+ active in an n-well | 3.715 um, margin +16.285 um" in text
    assert ("| pair_p_mp12 | differential pair, source TAIL | sg13_hv_pmos | 9.905 | 1 | 62 | 614.11 | 4 | "
            "8, 8, 8 and 7 | 4 on DA and 4 on DB |") in text
    assert ("| matched_p_mp56 | matched, gate G | sg13_hv_pmos | 9 | 2 | 18 | 162 | 2 | 5 and 4 | 2 on SA and 2 on SB "
            "|") in text
    assert "| pair_n | sg13_hv_nmos | 2 | 1 | 4 | 8 | D ABBA D / D BAAB D | 2 on DA and 2 on DB |" in text
    assert "No bench of laven_cells measures these two cells." in text
    assert "| mirror_p_mb3 | NBB | 5 | 1 | -1.5e-05 | -1.2e-05 | -1.8e-05 |" in text
    assert "| mirror_p_mb3 | VABN | 2 | 0.4 | -0.160 | -0.131 | -0.189 |" in text
    assert "| cascode_n_mn36 | at 2.7 V | 6 | 1 | +0.070 | +0.079 | +0.078 |" in text
    assert "| ff_cold | +0.452 | cascode_n at 2.7 V | 0.452 |" in text
    assert "| rppd_rs | 0.5 | 18.725 | 21 | 1 D, 21 R, 1 D | 204.99 |" in text
    assert "| ss_hot | 227.12 | +10.80 | 4.225 | +10.33 |" in text
    for name in DOC.SECTIONS:
        assert f"| {name} |" in text
    assert text.endswith("(signoff 1.6c, verdict PASS) of 2026-01-01, typed by doc/primitives.py.\n")
    for blank in ("| |", "||", "None", "nan"):
        assert blank not in text


def test_crossings_section_is_kept(tmp_path, layouts):
    cells, paths, _ = layouts
    start, end = "<!-- crossings, typed by laven/crossings.py -->", "<!-- end of crossings -->"
    target = tmp_path / "primitives.md"
    target.write_text(f"# old\n\n{start}\nRun on 2026-01-01 with signoff.\n{end}\n\n## The run\n")
    found = results(copy(tmp_path))
    text = DOC.markdown(CELLS, cells, found, DOC.layout_results(cells, paths), CORNERS, LIMITS, "2026-01-01",
                        crossings.kept_section(target))
    assert f"{start}\nRun on 2026-01-01 with signoff.\n{end}\n\n## The run\n" in text
    assert text.count(start) == 1
    assert crossings.kept_section(tmp_path / "none.md") is None
