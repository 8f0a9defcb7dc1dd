import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from laven import build, pair
from laven.checks import centroid

from extraction import extract

CASES = Path(__file__).resolve().parent / "cases" / "pair_balance"
FAULT = Path(__file__).resolve().parent / "faults" / "row_finger_moved.patch"


def listing(cell):
    """Every shape of the cell as one sorted line: layer/datatype and its corners or its text."""
    layout = cell.layout()
    lines = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                item = f"text {shape.text_string} {shape.text_pos.x} {shape.text_pos.y}"
            else:
                item = " ".join(f"{point.x},{point.y}" for point in shape.polygon.each_point_hull())
            lines.append(f"{info.layer}/{info.datatype} {item}")
    return sorted(lines)


def write(tmp_path, layout, name):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


# BAD INPUT
@pytest.mark.parametrize("arguments, message", [
    ({"groups": 0}, "groups = 0 is illegal"),
    ({"groups": -2}, "groups = -2 is illegal"),
    ({"groups": 2.0}, "groups = 2.0 is illegal"),
    ({"rows": 0}, "rows = 0 is illegal"),
    ({"rows": -1}, "rows = -1 is illegal"),
    ({"rows": 4}, "rows = 4 is illegal for 3 groups; of the 1 to 3 rows"),
    ({"rows": 1.5}, "rows = 1.5 is illegal"),
    ({"rows": True}, "rows = True is illegal"),
])
def test_bad_pair_count_fails_and_draws_nothing(arguments, message):
    layout = build.new_layout()
    with pytest.raises(pair.PairError, match=message):
        pair.draw(layout, "dut", "nmos", 2.0, 1.0, **{"groups": 3, **arguments})
    assert layout.cells() == 0


@pytest.mark.parametrize("arguments, message", [
    ({"groups": 0}, "groups = 0 is illegal"),
    ({"groups": -1}, "groups = -1 is illegal"),
    ({"rows": 0}, "rows = 0 is illegal"),
    ({"rows": 3}, "rows = 3 is illegal"),
    ({"shared_gate": 1}, "shared_gate = 1 is illegal"),
    ({"shared_gate": "no"}, "shared_gate = 'no' is illegal"),
    ({"finger_width": 10.5}, "finger width"),
    ({"length": 0.3}, "below the sg13_hv_nmos minimum"),
])
def test_bad_matched_pair_fails_and_draws_nothing(arguments, message):
    layout = build.new_layout()
    options = {"finger_width": 2.0, "length": 1.0, "groups": 2, **arguments}
    with pytest.raises(pair.PairError, match=message):
        pair.draw_matched(layout, "dut", "nmos", **options)
    assert layout.cells() == 0


# ONE ROW
@pytest.mark.parametrize("name", ["pair_n", "pair_p"])
def test_one_row_is_unchanged(name):
    """The shapes of pair_n and pair_p as signed off in halves ABBA and BAAB."""
    script = build.load_script(f"cells/{name}/{name}.py", name)
    layout = build.new_layout()
    cell, record = script.draw(layout)
    assert record.rows == 1
    assert listing(cell) == (CASES / f"{name}.txt").read_text().splitlines()


# CENTROIDS
def centroids(layout, cell, sides):
    """Drawn centroid of each side, a finger's side found from its gate and diffusion nets."""
    fingers, _ = centroid.drawn_fingers(layout, cell)
    found = {}
    for name, test in sides.items():
        own = [finger for finger in fingers if not finger.dummy and test(finger)]
        found[name] = (len(own), centroid.centroid(own))
    return found


@pytest.mark.parametrize("groups, rows", [(5, 2), (4, 2), (4, 1), (1, 2), (31, 4)])
def test_pair_rows_share_one_centroid(groups, rows):
    layout = build.new_layout()
    cell, record = pair.draw(layout, "dut", "nmos", 2.0, 1.0, groups=groups, rows=rows)
    found = centroids(layout, cell, {"A": lambda finger: finger.gate == "INP",
                                               "B": lambda finger: finger.gate == "INN"})
    assert found["A"][0] == found["B"][0] == record.nf == 2 * groups
    assert found["A"][1] == pytest.approx(found["B"][1], abs=1e-6)


def test_matched_rows_share_one_centroid():
    layout = build.new_layout()
    cell, record = pair.draw_matched(layout, "dut", "pmos", 3.0, 1.0, 5, rows=4)
    found = centroids(layout, cell, {side: lambda finger, side=side: f"D{side}" in (finger.left, finger.right)
                                               for side in "AB"})
    assert found["A"][0] == found["B"][0] == record.nf == 10
    assert found["A"][1] == pytest.approx(found["B"][1], abs=1e-6)


def test_rows_take_turns():
    layout = build.new_layout()
    cell, _ = pair.draw(layout, "dut", "nmos", 2.0, 1.0, groups=4, rows=4)
    fingers, _ = centroid.drawn_fingers(layout, cell)
    rows = {}
    for finger in sorted(fingers, key=lambda finger: finger.x):
        rows.setdefault(finger.y, []).append(finger)
    firsts = [(row[0].gate, row[1].gate) for _, row in sorted(rows.items())]
    assert firsts == [("DA", "INP"), ("DB", "INN"), ("DA", "INP"), ("DB", "INN")]


# CENTROID CHECK ON EXTRACTED NETLISTS
def extracted(tmp_path, module, name):
    """Draw a 3-group pair in 2 rows with `module`, extract it with signoff and run the centroid check."""
    layout = build.new_layout()
    _, record = module.draw(layout, name, "nmos", 2.0, 1.0, groups=3, rows=2)
    gds = write(tmp_path, layout, name)
    netlist = extract(tmp_path, name, record)
    return centroid.check(gds, netlist, record.matched)


def test_two_row_pair_passes_the_centroid_check(tmp_path):
    result = extracted(tmp_path, pair, "rows_clean")
    assert result.passed, result.line()
    assert result.sources == {"INP:DA": (3, 6), "INN:DB": (3, 6)}


def test_finger_moved_in_one_row_fails_the_centroid_check(tmp_path):
    copy = tmp_path / "patched"
    (copy / "laven").mkdir(parents=True)
    shutil.copy(build.ROOT / "laven" / "pair.py", copy / "laven" / "pair.py")
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(FAULT)], check=True)
    spec = importlib.util.spec_from_file_location("patched_pair", copy / "laven" / "pair.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    result = extracted(tmp_path, module, "rows_moved")
    assert not result.passed
    assert result.worst.size == pytest.approx(10)
    assert "centroid FAIL" in result.line()
