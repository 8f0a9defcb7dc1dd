import subprocess
import sys

import klayout.db as kdb
import pytest

from laven import build, tech
from laven.checks import CheckError, widemetal

# layer, rule, space, width and run limits from the layout rules, neighbour width
FAMILIES = [
    ("Metal1", "M1.e", 0.22, 0.3, 1.0, 0.2),
    ("Metal1", "M1.f", 0.60, 10.0, 10.0, 0.2),
    ("Metal4", "M4.e", 0.24, 0.39, 1.0, 0.2),
    ("Metal3", "M3.f", 0.60, 10.0, 10.0, 0.2),
    ("TopMetal2", "TM2.bR", 5.0, 5.0, 50.0, 2.0),
]


def write(path, shapes):
    """A GDS of one cell 'dut' from {layer: [(x1, y1, x2, y2) in um, ...]}, drawn in the order given."""
    layout = build.new_layout()
    cell = layout.create_cell("dut")
    for name, boxes in shapes.items():
        index = layout.layer(*tech.layer(name))
        for box in boxes:
            cell.shapes(index).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def pair(width, space, run, neighbour=0.2):
    """A line of `width` and a neighbour `run` long above it at `space`; the line overhangs both ends by its width."""
    return [(-width, 0, run + width, width), (0, width + space, run, width + space + neighbour)]


def result(measurements, rule):
    found = [m for m in measurements if m.rule == rule]
    assert len(found) == 1
    return found[0]


def check(tmp_path, shapes, rule):
    return result(widemetal.measure(write(tmp_path / "dut.gds", shapes)), rule)


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "laven.checks.widemetal", *map(str, arguments)],
                          cwd=build.ROOT, capture_output=True, text=True)


# RULE TABLE
def test_kit_values():
    for _, rule, space, width, run, _ in FAMILIES:
        key = "Mn" + rule[2:] if rule[1] in "2345" else rule
        assert (tech.rule(key), tech.rule(f"{key}_w"), tech.rule(f"{key}_cr")) == (space, width, run)


def test_every_rule_reported(tmp_path):
    measurements = widemetal.measure(write(tmp_path / "empty.gds", {"Metal1": [(0, 0, 1, 1)]}))
    names = [m.rule for m in measurements]
    assert names == ["M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
    assert all(m.value is None and m.passed for m in measurements)
    assert widemetal.worst(measurements) is None


# METAL1 WIDE LINE
def test_space_under_rule_fails(tmp_path):
    found = check(tmp_path, {"Metal1": pair(0.31, 0.219, 1.1)}, "M1.e")
    assert found.value == pytest.approx(0.219)
    assert found.margin == pytest.approx(-0.001)
    assert not found.passed
    assert found.where == pytest.approx((0.55, 0.4195))


def test_space_over_rule_passes(tmp_path):
    found = check(tmp_path, {"Metal1": pair(0.31, 0.221, 1.1)}, "M1.e")
    assert found.value == pytest.approx(0.221)
    assert found.passed


def test_narrow_line_not_held(tmp_path):
    found = check(tmp_path, {"Metal1": pair(0.29, 0.219, 1.1)}, "M1.e")
    assert found.value is None
    assert found.passed


def test_short_run_not_held(tmp_path):
    found = check(tmp_path, {"Metal1": pair(0.31, 0.219, 0.9)}, "M1.e")
    assert found.value is None
    assert found.passed


def test_two_wide_lines(tmp_path):
    found = check(tmp_path, {"Metal1": pair(0.31, 0.219, 1.1, neighbour=0.31)}, "M1.e")
    assert found.value == pytest.approx(0.219)
    assert not found.passed


def test_notch_measured(tmp_path):
    wide_arm, foot, narrow_arm = (0, 0, 0.4, 3.0), (0, 0, 1.0, 0.2), (0.619, 0, 0.8, 3.0)
    found = check(tmp_path, {"Metal1": [wide_arm, foot, narrow_arm]}, "M1.e")
    assert found.value == pytest.approx(0.219)
    assert not found.passed


def test_far_neighbour_not_measured(tmp_path):
    far = 3 * 0.22 + 0.01
    found = check(tmp_path, {"Metal1": pair(0.31, far, 1.1)}, "M1.e")
    assert found.value is None


# EACH FAMILY AT ITS LIMITS
@pytest.mark.parametrize("layer, rule, space, width, run, neighbour", FAMILIES)
def test_space_just_under(tmp_path, layer, rule, space, width, run, neighbour):
    found = check(tmp_path, {layer: pair(width + 0.01, space - 0.001, run + 0.01, neighbour)}, rule)
    assert found.value == pytest.approx(space - 0.001)
    assert not found.passed


@pytest.mark.parametrize("layer, rule, space, width, run, neighbour", FAMILIES)
def test_space_just_over(tmp_path, layer, rule, space, width, run, neighbour):
    found = check(tmp_path, {layer: pair(width + 0.01, space + 0.001, run + 0.01, neighbour)}, rule)
    assert found.value == pytest.approx(space + 0.001)
    assert found.passed


@pytest.mark.parametrize("layer, rule, space, width, run, neighbour", FAMILIES)
def test_width_at_limit_not_held(tmp_path, layer, rule, space, width, run, neighbour):
    found = check(tmp_path, {layer: pair(width, space - 0.001, run + 0.01, neighbour)}, rule)
    assert found.value is None


@pytest.mark.parametrize("layer, rule, space, width, run, neighbour", FAMILIES)
def test_run_at_limit_not_held(tmp_path, layer, rule, space, width, run, neighbour):
    found = check(tmp_path, {layer: pair(width + 0.01, space - 0.001, run, neighbour)}, rule)
    assert found.value is None


def test_inductor_not_held(tmp_path):
    shapes = {"TopMetal2": pair(5.01, 4.999, 50.01, 2.0), "IND": [(-1, -1, 51, 6)]}
    assert check(tmp_path, shapes, "TM2.bR").value is None


# WORST
@pytest.mark.parametrize("near_first", [True, False])
def test_nearer_neighbour_reported(tmp_path, near_first):
    line, near, far = (0, 0, 2, 0.31), (0, 0.54, 2, 0.74), (0, -0.45, 2, -0.25)
    boxes = [line, near, far] if near_first else [line, far, near]
    found = check(tmp_path, {"Metal1": boxes}, "M1.e")
    assert found.value == pytest.approx(0.23)
    assert found.where[1] == pytest.approx(0.425)


@pytest.mark.parametrize("metal1_first", [True, False])
@pytest.mark.parametrize("short_on", ["Metal1", "Metal2"])
def test_worst_of_unequal_margins(tmp_path, metal1_first, short_on):
    spaces = {"Metal1": 0.23, "Metal2": 0.25, short_on: 0.219 if short_on == "Metal1" else 0.239}
    layers = ["Metal1", "Metal2"] if metal1_first else ["Metal2", "Metal1"]
    shapes = {layer: pair(0.4, spaces[layer], 1.1) for layer in layers}
    measurements = widemetal.measure(write(tmp_path / "dut.gds", shapes))

    least = widemetal.worst(measurements)
    assert least.rule == ("M1.e" if short_on == "Metal1" else "M2.e")
    assert least.margin == pytest.approx(-0.001)
    assert widemetal.worst(list(reversed(measurements))) is least


# BAD FILES
def test_missing_gds(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        widemetal.measure(tmp_path / "none.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(CheckError, match="cannot be read"):
        widemetal.measure(path)


# COMMAND LINE
def test_command_passes(tmp_path):
    path = write(tmp_path / "good.gds", {"Metal1": pair(0.31, 0.221, 1.1)})
    done = run_module(path)
    assert done.returncode == 0, done.stderr
    assert "M1.e     pass 0.221 um" in done.stdout
    assert "dut              worst    M1.e margin +0.001 um" in done.stdout


def test_command_fails(tmp_path):
    good = write(tmp_path / "good.gds", {"Metal1": pair(0.31, 0.221, 1.1)})
    bad = write(tmp_path / "bad.gds", {"Metal1": pair(0.31, 0.219, 1.1)})
    done = run_module(good, bad)
    assert done.returncode == 1
    assert "M1.e     FAIL 0.219 um" in done.stdout
    assert done.stdout.count("worst") == 2


@pytest.mark.parametrize("content", [None, "not a layout\n"])
def test_command_bad_file(tmp_path, content):
    good = write(tmp_path / "good.gds", {"Metal1": pair(0.31, 0.221, 1.1)})
    path = tmp_path / "bad.gds"
    if content is not None:
        path.write_text(content)
    done = run_module(path, good)
    assert done.returncode == 1
    assert str(path) in done.stderr
    assert "worst" in done.stdout
