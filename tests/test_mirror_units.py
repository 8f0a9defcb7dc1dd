import importlib.util
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from laven import build, mirror, views, xschem
from laven.checks import centroid

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "mirror_finger_moved.patch"
SMALL = {"device": "nmos", "finger_width": 2.0, "length": 1.0, "reference": 1, "outputs": {"A": 2, "B": 1}}
GAP = 0.7  # island break, in finger pitches

UNIT_SETS = [
    {"REF": 1, "A": 1},
    {"REF": 1, "A": 2, "B": 1},
    {"REF": 2, "A1": 1, "A2": 1},  # MPX feeding two halves
    {"REF": 2, "A": 3, "B": 1, "C": 1},  # three singles, none the reference's
    {"REF": 3, "A": 1, "B": 5, "C": 2, "D": 3},
    {"REF": 6, "OUT": 6},
    {"REF": 5, "NBB": 5, "A1": 25, "A2": 25, "NBB2": 2, "VABN": 2, "VBNC": 2},
]


def bottom(device, kind):
    return "S" if kind == "source" else device


def cascode(device, kind):
    return f"X{device}" if kind == "source" else device


# BAD INPUT
@pytest.mark.parametrize("changes, message", [
    ({"reference": 0}, r"reference = 0 units"),
    ({"reference": -1}, r"reference = -1 units"),
    ({"reference": 2.5}, r"reference = 2.5 units"),
    ({"outputs": {}}, r"outputs = \{\} is illegal"),
    ({"outputs": {"A": 0}}, r"outputs\['A'\] = 0 units"),
    ({"outputs": {"A": 2.5}}, r"outputs\['A'\] = 2.5 units"),
    ({"finger_width": 0.2}, r"finger_width = 0.2 um"),
    ({"finger_width": 10.5}, r"finger_width = 10.5 um"),
    ({"length": 0.4}, r"length = 0.4 um .* below"),
    ({"length": 1.002}, r"length = 1.002 um .* grid"),
    ({"rows": 0}, r"rows = 0"),
    ({"rows": 3}, r"rows = 3"),
    ({"source": "1X"}, r"source '1X' is not a legal pin name"),
    ({"source": "ref"}, r"source 'ref' clashes with the pin of the reference"),
    ({"outputs": {"A-B": 1}}, r"output 'A-B' is not a legal pin name"),
    ({"outputs": {"A": 1, "VSS": 1}}, r"output 'VSS' clashes with the pin of the ring supply"),
    ({"source": "TAIL", "outputs": {"TAIL": 1}}, r"output 'TAIL' clashes with the pin of source"),
    ({"cascode": {"width": 2.0}}, r"cascode key 'width' is unknown"),
    ({"outputs": {"CREF": 1}, "cascode": {}}, r"output 'CREF' is illegal beside a cascode"),
    ({"cascode": {"middles": {"C": "XC"}}}, r"cascode middles name 'C'"),
    ({"cascode": {"units": {"REF": 1, "A": 2}}}, r"cascode units lack 'B'"),
    ({"cascode": {"units": {"REF": 1, "A": 2, "B": 1, "C": 1}}}, r"cascode units name 'C'"),
    ({"cascode": {"units": {"REF": 0, "A": 2, "B": 1}}}, r"cascode units\['REF'\] = 0"),
    ({"cascode": {"units": {"REF": 1.5, "A": 2, "B": 1}}}, r"cascode units\['REF'\] = 1.5"),
    ({"cascode": {"finger_width": 0.2}}, r"cascode finger_width = 0.2 um"),
    ({"cascode": {"finger_width": 10.5}}, r"cascode finger_width = 10.5 um"),
    ({"cascode": {"length": 0.4}}, r"cascode length = 0.4 um .* below"),
    ({"cascode": {"length": 1.002}}, r"cascode length = 1.002 um .* grid"),
    ({"device": "nokit"}, r"device 'nokit' is unknown"),
    ({"cascode": {"gate": "9V"}}, r"the cascode gate '9V' is not a legal pin name"),
    ({"cascode": {"middles": {"REF": "X-1"}}}, r"the middle node of REF 'X-1' is not a legal pin name"),
    ({"cascode": {"gate": "A"}}, r"the cascode gate 'A' clashes with the pin of output"),
    ({"cascode": {"middles": {"REF": "B"}}}, r"the middle node of REF 'B' clashes"),
    ({"cascode": {"middles": {"REF": "X1", "A": "X1"}}}, r"the middle node of A 'X1' clashes"),
])
def test_bad_parameter_fails_and_draws_nothing(changes, message):
    layout = build.new_layout()
    with pytest.raises(mirror.MirrorError, match=message):
        mirror.draw_units(layout, "dut", **{**SMALL, **changes})
    assert layout.cells() == 0


@pytest.mark.parametrize("changes", [
    {"finger_width": 0.3}, {"finger_width": 10.0}, {"length": 0.45}, {"rows": 2}, {"source": "TAIL"},
    {"cascode": {"finger_width": 0.3, "length": 0.45, "units": {"REF": 1, "A": 1, "B": 1}}},
])
def test_edges_of_the_ranges_pass(changes):
    options = {**SMALL, **changes}
    mirror.validate_units(options["device"], options["finger_width"], options["length"], options["reference"],
                          options["outputs"], options.get("source"), options.get("rows", 1), options.get("cascode"))


# PLACEMENT
def positions(planned):
    """(x, y, device, source on the left) of every finger, x in finger pitches, y the row."""
    found = []
    for y, islands in enumerate(planned):
        x = 0.0
        for gates, nets in islands:
            for index, device in enumerate(gates):
                found.append((x, y, device, nets[index] != device))
                x += 1
            x += GAP
    return found


@pytest.mark.parametrize("units", UNIT_SETS)
def test_half_holds_each_device_once_a_unit(units):
    counts = defaultdict(int)
    for piece in mirror.half(units):
        counts[piece.device] += piece.fingers
    assert counts == units


@pytest.mark.parametrize("net", [bottom, cascode])
@pytest.mark.parametrize("units", UNIT_SETS)
def test_every_finger_has_its_source_and_its_drain(units, net):
    for rows in (1, 2):
        for islands in mirror.plan(units, net, rows):
            for gates, nets in islands:
                for index, device in enumerate(gates):
                    assert {nets[index], nets[index + 1]} == {net(device, "source"), device}


@pytest.mark.parametrize("units", UNIT_SETS)
def test_one_row_puts_every_centroid_in_the_middle(units):
    fingers = positions(mirror.plan(units, bottom, 1))
    middle = (fingers[0][0] + fingers[-1][0]) / 2
    for device, count in units.items():
        own = [finger for finger in fingers if finger[2] == device]
        assert len(own) == 2 * count
        assert sum(1 for x, *_ in own if x < middle) == count
        assert sum(x for x, *_ in own) / len(own) == pytest.approx(middle)
        assert sum(1 for *_, left in own if left) == count


@pytest.mark.parametrize("units", UNIT_SETS)
def test_two_rows_put_every_centroid_in_the_middle(units):
    planned = mirror.plan(units, bottom, 2)
    fingers = positions(planned)
    ends = [[x for x, y, *_ in fingers if y == row] for row in (0, 1)]
    assert max(ends[0]) == max(ends[1])
    middle = max(ends[0]) / 2
    for device, count in units.items():
        own = [finger for finger in fingers if finger[2] == device]
        assert [sum(1 for finger in own if finger[1] == row) for row in (0, 1)] == [count, count]
        assert sum(x for x, *_ in own) / len(own) == pytest.approx(middle)
        assert sum(1 for *_, left in own if left) == count


def test_reference_single_sits_at_the_middle():
    units = UNIT_SETS[-1]
    islands = mirror.plan(units, bottom, 1)[0]
    gates = [device for island_gates, _ in islands for device in island_gates]
    middle = len(gates) // 2
    assert gates[middle - 1:middle + 1] == ["REF", "REF"]
    assert [len(island_gates) for island_gates, _ in islands] == [34, 64, 34]


# CENTROID OF A DRAWN MIRROR
def drawn(tmp_path, module):
    """GDS and extracted netlist of the small mirror drawn by `module`, and its record."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    name = "mirror_units"
    layout = build.new_layout()
    _, record = module.draw_units(layout, name, **SMALL)
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    folder = tmp_path / name
    folder.mkdir()
    schematic, symbol = views.typed(record)
    (folder / f"{name}.sch").write_text(schematic)
    (folder / f"{name}.sym").write_text(symbol)
    xschem.netlist(folder, tmp_path / f"{name}.spice")
    config = tmp_path / "extract.toml"
    config.write_text(f'include = "{ROOT / "signoff" / "laven_cells.limits.toml"}"\n\n[library]\n'
                      f'cells = ["{name}"]\nlayout = "{tmp_path}/{{cell}}.gds"\n'
                      f'schematic = "{tmp_path}/{{cell}}.spice"\nparasitics = "rc"\n')
    out = tmp_path / "extracted"
    subprocess.run(["signoff", "extract", str(config), name, "--out", str(out), "--to", str(out)], cwd=ROOT,
                   check=True, capture_output=True, text=True)
    return gds, out / f"{name}.spice", record


def patched_mirror(tmp_path):
    copy = tmp_path / "patched" / "laven" / "mirror.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / "laven" / "mirror.py", copy)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path / "patched", check=True)
    spec = importlib.util.spec_from_file_location("mirror_patched", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_centroid_passes_on_the_drawn_mirror(tmp_path):
    gds, netlist, record = drawn(tmp_path, mirror)
    result = centroid.check(gds, netlist, record.matched)
    assert result.passed, result.line()
    assert result.sources == {"REF:REF": (1, 2), "REF:A": (2, 4), "REF:B": (1, 2)}


def test_centroid_fails_with_one_finger_moved(tmp_path):
    gds, netlist, record = drawn(tmp_path, patched_mirror(tmp_path))
    result = centroid.check(gds, netlist, record.matched)
    assert not result.passed
    assert result.worst.size == pytest.approx(20)
    assert "centroid FAIL" in result.line()
