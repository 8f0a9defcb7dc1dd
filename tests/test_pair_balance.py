from collections import Counter, defaultdict

import klayout.db as kdb
import pytest

from laven import build, pair
from laven.checks import base_net, centroid, instances, region, spice_number, trace

from extraction import extract

GENERATORS = {"pair": (pair.draw, "nmos"), "matched": (pair.draw_matched, "pmos")}
SIDES = {"pair": {"A": ("DA",), "B": ("DB",)}, "matched": {"A": ("DA", "SA"), "B": ("DB", "SB")}}
DUMMY_NETS = {"pair": ("DA", "DB"), "matched": ("SA", "SB")}


def drawn(kind, groups, rows, layout=None, name="dut"):
    function, device = GENERATORS[kind]
    layout = layout or build.new_layout()
    cell, record = function(layout, name, device, 2.0, 1.0, groups=groups, rows=rows)
    return layout, cell, record


# MEASURES
def strips(layout, cell):
    """Net to the sorted lengths (nm, along the row) of its diffusion strips, ring and ties left out."""
    cell.flatten(True)
    extractor, layers = trace(layout, cell, diffusion=True)
    pieces = (region(cell, "Activ") - region(cell, "GatPoly")).merged()
    found = defaultdict(list)
    for polygon in pieces.each():
        if not polygon.is_box():
            continue  # the ring
        box = polygon.bbox()
        net = extractor.probe_net(layers["diffusion"], box.center())
        if net is None:
            raise AssertionError(f"diffusion at {box} is on no net")
        found[net.name].append(round(box.width() * layout.dbu * 1000))
    return {net: sorted(lengths) for net, lengths in found.items()}


def row_ends(layout, cell, kind):
    """Fingers of A and B beside a dummy or at the end of a row."""
    fingers, _ = centroid.drawn_fingers(layout, cell)
    rows = defaultdict(list)
    for finger in fingers:
        rows[finger.y].append(finger)
    found = Counter()
    for row in rows.values():
        row.sort(key=lambda finger: finger.x)
        for index, finger in enumerate(row):
            if finger.dummy:
                continue
            ends = [row[step] for step in (index - 1, index + 1) if 0 <= step < len(row)]
            if len(ends) < 2 or any(other.dummy for other in ends):
                found[side(kind, finger)] += 1
    return found


def side(kind, finger):
    if kind == "pair":
        return {"INP": "A", "INN": "B"}[finger.gate]
    return "A" if "DA" in (finger.left, finger.right) else "B"


def assert_balanced(layout, cell, record, kind):
    ends = row_ends(layout, cell, kind)
    assert ends["A"] == ends["B"] > 0, ends
    found = strips(layout, cell)
    for net_a, net_b in zip(*SIDES[kind].values()):
        assert found[net_a] == found[net_b], (net_a, found[net_a], net_b, found[net_b])
    first, second = (record.dummies.get(net, 0) for net in DUMMY_NETS[kind])
    assert first == second > 0, record.dummies


# REFUSALS, each count beside a legal one
REFUSED = [
    (1, 1, "rows = 1 is illegal for 1 group; .* the legal rows are 2$"),
    (1, 3, "rows = 3 is illegal for 1 group"),
    (3, 1, "rows = 1 is illegal for 3 groups; .* the legal rows are 2$"),
    (5, 1, "rows = 1 is illegal for 5 groups; .* the legal rows are 2 and 4$"),
    (6, 3, "rows = 3 is illegal for 6 groups; .* the legal rows are 1, 2, 4 and 6$"),
    (6, 5, "rows = 5 is illegal for 6 groups"),
    (6, 7, "rows = 7 is illegal for 6 groups"),
    (3, 4, "rows = 4 is illegal for 3 groups"),
]
LEGAL = [(1, 2), (2, 1), (2, 2), (3, 2), (4, 1), (5, 2), (5, 4), (6, 1), (6, 2), (6, 4), (6, 6), (9, 2), (31, 4)]


@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("groups, rows, message", REFUSED)
def test_unbalanced_count_is_refused_and_draws_nothing(kind, groups, rows, message):
    layout = build.new_layout()
    with pytest.raises(pair.PairError, match=message):
        drawn(kind, groups, rows, layout)
    assert layout.cells() == 0


@pytest.mark.parametrize("groups, legal", [(1, [2]), (2, [1, 2]), (3, [2]), (4, [1, 2, 4]), (7, [2, 4, 6])])
def test_legal_rows(groups, legal):
    assert pair.legal_rows(groups) == legal


# BALANCE OF EVERY ARRANGEMENT
@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("groups, rows", LEGAL)
def test_every_arrangement_is_balanced(kind, groups, rows):
    layout, cell, record = drawn(kind, groups, rows)
    assert record.rows == rows and record.nf == 2 * groups
    assert_balanced(layout, cell, record, kind)


@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("groups, rows, order", [
    (1, 2, ["D AB D", "D BA D"]),
    (4, 1, ["D ABBA ABBA D / D BAAB BAAB D"]),
    (5, 2, ["D ABBA ABBA ABBA D", "D BAAB BAAB D"]),
])
def test_plan_and_dummies(kind, groups, rows, order):
    _, _, record = drawn(kind, groups, rows)
    assert record.order == order
    each = rows if rows > 1 else 2
    assert record.dummies == dict.fromkeys(DUMMY_NETS[kind], each)


# The measures must see the imbalance of a single row of one kind, A-ended and B-ended.
@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("pattern, heavier", [("ABBA", "A"), ("BAAB", "B")])
def test_one_kind_of_row_is_seen_unbalanced(monkeypatch, kind, pattern, heavier):
    monkeypatch.setattr(pair, "plan", lambda groups, rows: [[(pattern, groups)]])
    layout, cell, record = drawn(kind, 2, 1)
    ends = row_ends(layout, cell, kind)
    lighter = "B" if heavier == "A" else "A"
    assert ends[heavier] == 2 and ends[lighter] == 0
    found = strips(layout, cell)
    net = SIDES[kind][heavier][-1]
    other = SIDES[kind][lighter][-1]
    assert sum(found[net]) > sum(found[other])
    assert record.dummies == {DUMMY_NETS[kind]["AB".index(heavier)]: 2}
    with pytest.raises(AssertionError):
        assert_balanced(layout, cell, record, kind)


# RECORDS
def test_balanced_keys():
    _, _, record = drawn("pair", 2, 1)
    assert record.balanced == record.matched == [["INP:DA", "INN:DB"]]
    _, record = pair.draw_matched(build.new_layout(), "dut", "nmos", 2.0, 1.0, 2, shared_gate=False)
    assert record.balanced == [["GA:DA", "GB:DB"]]


# EXTRACTED AREAS AND PERIMETERS
def extracted_sums(tmp_path, kind, groups, rows):
    """Drain and source area and perimeter of each net, summed over the extracted devices and dummies."""
    name = f"{kind}_{groups}_{rows}"
    layout, _, record = drawn(kind, groups, rows, name=name)
    layout.write(str(tmp_path / f"{name}.gds"))
    netlist = extract(tmp_path, name, record)
    sums = defaultdict(lambda: [0.0, 0.0])
    devices = instances(netlist, name)
    assert devices
    for device in devices:
        for net, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            sums[base_net(net)][0] += spice_number(device.parameters[area]) * 1e12
            sums[base_net(net)][1] += spice_number(device.parameters[perimeter]) * 1e6
    return sums


@pytest.mark.parametrize("kind, groups, rows", [("pair", 2, 1), ("pair", 1, 2), ("matched", 1, 2),
                                                ("matched", 2, 1), ("pair", 3, 2)])
def test_extracted_diffusion_is_equal(tmp_path, kind, groups, rows):
    sums = extracted_sums(tmp_path, kind, groups, rows)
    for net_a, net_b in zip(*SIDES[kind].values()):
        assert sums[net_a][0] > 0 and sums[net_a][1] > 0
        assert sums[net_a] == pytest.approx(sums[net_b], abs=1e-6)
