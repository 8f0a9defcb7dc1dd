import math
import subprocess
import sys

import klayout.db as kdb
import pytest

from laven import build, tech
from laven.checks import CheckError, latchup

CUT = 0.16  # um, one contact


def write(path, shapes):
    """A GDS of one cell 'dut' from [(layer, (x1, y1, x2, y2) in um), ...], drawn in the order given."""
    layout = build.new_layout()
    cell = layout.create_cell("dut")
    for name, box in shapes:
        cell.shapes(layout.layer(*tech.layer(name))).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def contact(x1, y1, x2, y2):
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    return ("Cont", (x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))


def substrate_tie(*box):
    return [("Activ", box), ("pSD", box), contact(*box)]


def well_tie(*box):
    return [("Activ", box), contact(*box)]


def n_plus(*box):
    return [("Activ", box)]


def p_plus(*box):
    return [("Activ", box), ("pSD", box)]


def result(path, rule):
    found = [m for m in latchup.measure(path) if m.rule == rule]
    assert len(found) == 1
    return found[0]


def test_limits_from_the_kit():
    assert tech.rule("LU.a") == 20.0
    assert tech.rule("LU.b") == 20.0


# LU.b
@pytest.mark.parametrize("reach, passed", [(19.99, True), (20.01, False)])
def test_n_plus_at_the_limit(tmp_path, reach, passed):
    # the whole right edge of the area is `reach` from the tie's right edge
    path = write(tmp_path / "dut.gds", substrate_tie(0, 0, 1, 10) + n_plus(3, 0, 1 + reach, 10))
    found = result(path, "LU.b")
    assert found.value == pytest.approx(reach, abs=0.0015)
    assert found.where[0] == pytest.approx(1 + reach, abs=0.0015)
    assert 0 <= found.where[1] <= 10
    assert found.passed is passed
    assert result(path, "LU.a").value is None


NEAR = n_plus(-6, -4, -3, -2)  # corner (-6, -4) is sqrt(6^2 + 4^2) from the tie
FAR = n_plus(10, 5, 14, 8)  # corner (14, 8) is sqrt(13^2 + 7^2) from the tie


@pytest.mark.parametrize("areas", [NEAR + FAR, FAR + NEAR])
def test_farther_area_reported(tmp_path, areas):
    path = write(tmp_path / "dut.gds", areas + substrate_tie(0, 0, 1, 1))
    found = result(path, "LU.b")
    assert found.value == pytest.approx(math.hypot(13, 7), abs=0.0015)
    assert found.where == pytest.approx((14, 8), abs=0.0015)
    assert found.passed


def test_euclidean_not_manhattan(tmp_path):
    # corner (10, 13) is 9 across and 12 up from the tie corner (1, 1): 15 um, where Manhattan gives 21
    path = write(tmp_path / "dut.gds", substrate_tie(0, 0, 1, 1) + n_plus(6, 8, 10, 13))
    found = result(path, "LU.b")
    assert found.value == pytest.approx(15.0, abs=0.0015)
    assert found.where == pytest.approx((10, 13), abs=0.0015)
    assert found.passed


def test_farthest_point_between_corners(tmp_path):
    # Midway between two ties, (15, 11) is 14 across and 10 up from both; no corner of the area is over 10.
    ties = substrate_tie(0, 0, 1, 1) + substrate_tie(29, 0, 30, 1)
    path = write(tmp_path / "dut.gds", ties + n_plus(1, 10, 29, 11))
    found = result(path, "LU.b")
    assert found.value == pytest.approx(math.hypot(14, 10), abs=0.0015)
    assert found.where == pytest.approx((15, 11), abs=0.005)


def test_channel_counts_as_n_plus(tmp_path):
    gate = [("GatPoly", (12, -0.5, 13, 10.5))]
    path = write(tmp_path / "dut.gds", substrate_tie(0, 0, 1, 10) + n_plus(3, 0, 15, 10) + gate)
    assert result(path, "LU.b").value == pytest.approx(14.0, abs=0.0015)


def test_n_plus_inside_a_well_is_not_held_to_lu_b(tmp_path):
    shapes = [("NWell", (-1, -1, 40, 11))] + n_plus(0, 0, 30, 10) + substrate_tie(50, 0, 51, 10)
    found = result(write(tmp_path / "dut.gds", shapes), "LU.b")
    assert found.value is None
    assert found.note == "no N+ active outside an n-well"


UNCONTACTED = [("Activ", (0, 0, 1, 10)), ("pSD", (0, 0, 1, 10))]


@pytest.mark.parametrize("tie", [[], UNCONTACTED], ids=["none", "no contact"])
def test_no_substrate_tie_fails(tmp_path, tie):
    path = write(tmp_path / "dut.gds", tie + n_plus(3, 0, 5, 10))
    found = result(path, "LU.b")
    assert found.value == math.inf
    assert found.note == "no substrate tie"
    assert not found.passed
    assert "FAIL" in found.line()
    assert latchup.main([str(path)]) == 1


# LU.a
@pytest.mark.parametrize("reach, passed", [(19.99, True), (20.01, False)])
def test_p_plus_in_a_well_at_the_limit(tmp_path, reach, passed):
    shapes = [("NWell", (-1, -1, reach + 2, 11))] + well_tie(0, 0, 1, 10) + p_plus(3, 0, 1 + reach, 10)
    path = write(tmp_path / "dut.gds", shapes)
    found = result(path, "LU.a")
    assert found.value == pytest.approx(reach, abs=0.0015)
    assert found.passed is passed
    assert result(path, "LU.b").value is None


def test_tie_in_another_well_does_not_count(tmp_path):
    shapes = ([("NWell", (-1, -1, 2, 11)), ("NWell", (4, -1, 10, 11))]
              + well_tie(0, 0, 1, 10) + p_plus(5, 0, 9, 10))
    found = result(write(tmp_path / "dut.gds", shapes), "LU.a")
    assert found.value == math.inf
    assert found.note == "no n-well tie"
    assert found.where == pytest.approx((5, 0))
    assert not found.passed


def test_worst_well_reported(tmp_path):
    shapes = ([("NWell", (-1, -1, 10, 11)), ("NWell", (20, -1, 40, 11))]
              + well_tie(0, 0, 1, 10) + p_plus(3, 0, 9, 10)
              + well_tie(21, 0, 22, 10) + p_plus(24, 0, 38, 10))
    found = result(write(tmp_path / "dut.gds", shapes), "LU.a")
    assert found.value == pytest.approx(16.0, abs=0.0015)
    assert found.where[0] == pytest.approx(38, abs=0.0015)


# BAD FILES
def test_missing_gds(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(CheckError, match="missing"):
        latchup.measure(path)
    assert latchup.main([str(path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    with pytest.raises(CheckError, match="cannot be read"):
        latchup.measure(path)
    assert latchup.main([str(path)]) == 1
    assert "cannot be read" in capsys.readouterr().err


# COMMAND LINE
def test_command_line(tmp_path):
    good = write(tmp_path / "good.gds", substrate_tie(0, 0, 1, 10) + n_plus(3, 0, 10, 10))
    command = [sys.executable, "-m", "laven.checks.latchup", str(good)]
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "LU.b     pass 9.000 um" in run.stdout
    assert "LU.a     not applicable" in run.stdout

    run = subprocess.run(command + [str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert run.returncode == 1
    assert "LU.b     pass" in run.stdout
    assert "absent.gds is missing" in run.stderr


# GRID CELLS
GRID = build.load_grid()


@pytest.mark.parametrize("cell", GRID.cells(), ids=lambda cell: cell["name"])
def test_grid_cell_passes(tmp_path, cell):
    parameters = {key: value for key, value in cell.items() if key != "name"}
    path = tmp_path / f"{cell['name']}.gds"
    build.write_mos(path, cell["name"], **parameters)
    measured = {m.rule: m for m in latchup.measure(path)}
    body = "LU.b" if cell["device"] == "nmos" else "LU.a"
    assert measured[body].value is not None
    assert all(m.passed for m in measured.values()), [m.line() for m in measured.values()]
