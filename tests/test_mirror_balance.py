from collections import Counter

import pytest

from laven import build, mirror
from laven.build import ROOT, load_script

MB3 = {"device": "pmos", "finger_width": 7.05, "length": 3.0, "reference": 5,
       "outputs": {"NBB": 5, "A1": 25, "A2": 25, "NBB2": 2, "VABN": 2, "VBNC": 2},
       "rows": 4, "ends": ("A1", "A2", "REF", "NBB"), "balanced": [("A1", "A2")]}
FOUR = {"device": "pmos", "finger_width": 2.0, "length": 1.0, "reference": 3,
        "outputs": {"B": 3, "C": 5, "D": 5, "E": 2}, "rows": 4, "ends": ("C", "D", "REF", "B")}
ONE = {"device": "nmos", "finger_width": 2.0, "length": 1.0, "reference": 2, "outputs": {"OUT": 2},
       "balanced": [("REF", "OUT")]}
CASCODE = {"units": {"REF": 3, "OUT": 3}, "middles": {"REF": "B1", "OUT": "B2"}}
OLDER = {"mirror_n": (1, 4, False), "mirror_p": (2, 2, False), "cascode_n": (1, 2, True), "cascode_p": (2, 2, True),
         "cascode_p_l065": (1, 2, True)}


def record_of(options):
    return mirror.draw_units(build.new_layout(), "dut", **options)[1]


def refused(options, message):
    layout = build.new_layout()
    with pytest.raises(mirror.MirrorError, match=message):
        mirror.draw_units(layout, "dut", **options)
    assert layout.cells() == 0


def fingers(planned, source):
    """(device, position, island, source on the left) of every finger of a row."""
    found = []
    position = 0
    for island, (gates, nets) in enumerate(planned):
        for index, device in enumerate(gates):
            found.append((device, position, island, nets[index] == source(device)))
            position += 1
    return found


def diffusions(planned, net, device, partner):
    """The diffusions on `net`, each as (end of an island or shared, the fingers beside it seen from `device`).

    A dummy is added at each row end on the diffusion there, as unit_row draws it.
    """
    islands = [(list(gates), list(nets)) for gates, nets in planned]
    islands[0] = ([None] + islands[0][0], islands[0][1][:1] + islands[0][1])
    islands[-1] = (islands[-1][0] + [None], islands[-1][1] + islands[-1][1][-1:])
    roles = {device: "self", partner: "partner", None: "dummy"}
    found = Counter()
    for gates, nets in islands:
        for index, name in enumerate(nets):
            if name != net:
                continue
            beside = [gates[at] for at in (index - 1, index) if 0 <= at < len(gates)]
            kind = "end" if index in (0, len(nets) - 1) else "shared"
            found[(kind, tuple(sorted(roles.get(finger, "other") for finger in beside)))] += 1
    return found


# REFUSALS, each on both sides of its limit
@pytest.mark.parametrize("changes, message", [
    ({"rows": 3}, r"rows = 3 is illegal; a mirror has 1 or 2 rows"),
    ({"ends": None}, r"ends = None is illegal; four rows take ends"),
    ({"ends": ("C", "D", "REF")}, r"ends = \('C', 'D', 'REF'\) is illegal; four rows take ends"),
    ({"ends": ("C", "D", "REF", "C")}, r"ends = .* is illegal; four rows take ends"),
    ({"ends": ("C", "D", "REF", "X")}, r"ends name 'X', which is no device"),
    ({"ends": ("C", "E", "REF", "B")}, r"ends 'C' and 'E' have 5 and 2 units"),
    ({"outputs": {"B": 3, "C": 5, "D": 5, "E": 3}}, r"outputs\['E'\] = 3 units is illegal in four rows"),
    ({"outputs": {"B": 3, "C": 5, "D": 5, "E": 2}, "ends": ("C", "D", "E", "B")}, r"ends 'E' and 'B' have 2 and 3"),
    ({"reference": 1, "ends": ("C", "D", "E", "B"), "outputs": {"B": 2, "C": 5, "D": 5, "E": 2}},
     r"reference = 1 units is illegal in four rows"),
    ({"cascode": {}}, r"rows = 4 is illegal with a cascode"),
    ({"outputs": {"B": 3, "C": 5, "D": 5, "E": 2, "F": 5}, "balanced": [("C", "F")]},
     r"balanced pair \['C', 'F'\] splits the end pairs"),
    ({"rows": 1}, r"ends = .* is illegal with rows = 1; only four rows take ends"),
    ({"rows": 2}, r"ends = .* is illegal with rows = 2"),
])
def test_bad_four_rows_fail_and_draw_nothing(changes, message):
    refused({**FOUR, **changes}, message)


@pytest.mark.parametrize("changes", [
    {}, {"outputs": {"B": 3, "C": 5, "D": 5, "E": 4}}, {"ends": ("D", "C", "B", "REF")},
    {"balanced": [("D", "C")]}, {"reference": 2, "ends": ("C", "D", "E", "B"), "outputs": {"B": 2, "C": 5, "D": 5,
                                                                                         "E": 2}},
])
def test_legal_four_rows_pass(changes):
    record = record_of({**FOUR, **changes})
    assert len(record.bottom_plan()) == 4


@pytest.mark.parametrize("changes, message", [
    ({"balanced": "REF"}, r"balanced = 'REF' is illegal"),
    ({"balanced": [("REF",)]}, r"balanced pair \('REF',\) is illegal"),
    ({"balanced": [("REF", "REF")]}, r"balanced pair \('REF', 'REF'\) is illegal"),
    ({"balanced": [("REF", "X")]}, r"balanced pair \('REF', 'X'\) names 'X'"),
    ({"outputs": {"OUT": 2, "B": 2}, "balanced": [("REF", "OUT"), ("OUT", "B")]}, r"names 'OUT' a second time"),
    ({"outputs": {"OUT": 3}}, r"balanced pair \('REF', 'OUT'\) has units 2 and 3"),
    ({"reference": 1, "outputs": {"OUT": 1}}, r"has units 1; one row balances a pair of 2 units"),
    ({"rows": 2}, r"balanced = .* is illegal with rows = 2"),
    ({"reference": 3, "outputs": {"OUT": 3, "B": 3, "C": 3}, "balanced": [("REF", "OUT"), ("B", "C")]},
     r"2 pairs have an odd number of units"),
    ({"cascode": {"units": {"REF": 2, "OUT": 3}}}, r"has cascode units 2 and 3"),
    ({"cascode": {"units": {"REF": 1, "OUT": 1}}}, r"has cascode units 1; one row balances"),
    ({"cascode": {"pins": "no"}}, r"cascode pins = 'no' is illegal"),
])
def test_bad_balanced_pairs_fail_and_draw_nothing(changes, message):
    refused({**ONE, **changes}, message)


@pytest.mark.parametrize("changes", [
    {}, {"reference": 3, "outputs": {"OUT": 3}}, {"outputs": {"OUT": 2, "B": 3}},
    {"reference": 3, "outputs": {"OUT": 3, "B": 2, "C": 2}, "balanced": [("REF", "OUT"), ("B", "C")]},
    {"cascode": {"units": {"REF": 2, "OUT": 2}}}, {"balanced": [("OUT", "REF")]}, {"cascode": {"pins": False}},
])
def test_legal_balanced_pairs_pass(changes):
    assert record_of({**ONE, **changes}).pairs


# FOUR ROWS
@pytest.mark.parametrize("options", [MB3, FOUR])
def test_four_rows_are_half_turn_images(options):
    rows = record_of(options).bottom_plan()
    assert rows[3] == mirror.turned(rows[0])
    assert rows[2] == mirror.turned(rows[1])


@pytest.mark.parametrize("options", [MB3, FOUR, {**FOUR, "ends": ("D", "C", "B", "REF")}])
def test_four_rows_give_each_end_device_one_image_pair(options):
    rows = record_of(options).bottom_plan()
    ends = [(islands[0][0][0], islands[-1][0][-1]) for islands in rows]
    first, second, third, fourth = options["ends"]
    assert ends == [(first, second), (third, fourth), (fourth, third), (second, first)]
    assert Counter(device for pair in ends for device in pair) == {first: 2, second: 2, third: 2, fourth: 2}


@pytest.mark.parametrize("options", [MB3, FOUR])
def test_four_rows_put_every_centroid_on_the_centre(options):
    record = record_of(options)
    rows = record.bottom_plan()
    widths = [(len(fingers(islands, str)), len(islands) - 1) for islands in rows]
    found = {}
    for level, islands in enumerate(rows):
        count, breaks = widths[level]
        for device, position, island, left in fingers(islands, lambda device: record.source):
            # offsets from the row's own middle, in pitches and in island breaks, and from the middle row
            found.setdefault(device, []).append((2 * position - (count - 1), 2 * island - breaks, 2 * level - 3, left))
    for device, units in record.units.items():
        own = found[device]
        assert len(own) == 2 * units
        assert [sum(item[axis] for item in own) for axis in range(3)] == [0, 0, 0], device
        assert 2 * sum(item[3] for item in own) == len(own)


def test_mb3_fills_rows_one_and_two_nearly_equally():
    rows = record_of(MB3).bottom_plan()
    lengths = [sum(len(gates) for gates, _ in islands) for islands in rows]
    assert sum(lengths) == 2 * sum(MB3["outputs"].values()) + 2 * MB3["reference"]
    assert abs(lengths[0] - lengths[1]) <= 2


# BALANCED PAIRS
@pytest.mark.parametrize("options", [
    ONE, {**ONE, "reference": 3, "outputs": {"OUT": 3}}, {**ONE, "reference": 6, "outputs": {"OUT": 6}},
    {**ONE, "reference": 5, "outputs": {"OUT": 5}}, {**ONE, "balanced": [("OUT", "REF")]},
    {**ONE, "outputs": {"OUT": 2, "B": 3}},
    {**ONE, "reference": 6, "outputs": {"OUT": 6}, "cascode": CASCODE},
])
def test_balanced_rows_keep_the_centroids_and_share_the_ends(options):
    record = record_of(options)
    rows = record.bottom_plan() + ([record.cascode_plan()] if record.cascode else [])
    nets = [record.bottom_net] + ([record.cascode_net] if record.cascode else [])
    for islands, net in zip(rows, nets):
        assert mirror.off_centre(islands, net) == []
        ends = {islands[0][0][0], islands[-1][0][-1]}
        for pair in record.pairs:
            if not set(record.units) - set(pair):
                assert ends == set(pair)


@pytest.mark.parametrize("options", [
    ONE, {**ONE, "reference": 3, "outputs": {"OUT": 3}}, {**ONE, "reference": 6, "outputs": {"OUT": 6}},
    {**ONE, "reference": 6, "outputs": {"OUT": 6}, "cascode": CASCODE}, MB3, {**FOUR, "balanced": [("C", "D")]},
])
def test_balanced_pairs_see_the_same_diffusions(options):
    record = record_of(options)
    rows = [(islands, record.drain) for islands in record.bottom_plan()]
    if record.cascode:
        rows.append((record.cascode_plan(), lambda net: net))
        rows.append((record.cascode_plan(), lambda net: record.cascode["middles"][net]))
    for first, second in record.pairs:
        totals = {}
        for device, partner in ((first, second), (second, first)):
            totals[device] = sum((diffusions(islands, drain(device), device, partner) for islands, drain in rows),
                                 Counter())
        assert totals[first] == totals[second]
        assert totals[first]


def test_unbalanced_row_would_fail_the_diffusion_count():
    islands = record_of({**ONE, "reference": 3, "outputs": {"OUT": 3}, "balanced": None}).bottom_plan()[0]
    assert diffusions(islands, "REF", "REF", "OUT") != diffusions(islands, "OUT", "OUT", "REF")


def test_record_names_the_balanced_pairs_as_centroid_keys():
    mn36 = record_of({**ONE, "reference": 6, "outputs": {"OUT": 6}, "cascode": CASCODE})
    assert mn36.balanced == [["REF:B1", "REF:B2"], ["CASC:REF", "CASC:OUT"]]
    assert record_of(MB3).balanced == [["REF:A1", "REF:A2"]]
    assert record_of({**ONE, "balanced": None}).balanced == []


def test_core_search_fails_by_name_when_no_core_fits(monkeypatch):
    monkeypatch.setattr(mirror, "CORE", 2)
    layout = build.new_layout()
    with pytest.raises(mirror.MirrorError, match="balanced pair REF and OUT of 3 fingers a half has no core"):
        mirror.draw_units(layout, "dut", **{**ONE, "reference": 3, "outputs": {"OUT": 3}})
    assert layout.cells() == 0


# CELLS
@pytest.mark.parametrize("name", OLDER)
def test_older_cells_are_drawn_by_the_one_generator(name):
    _, record = load_script(ROOT / "cells" / name / f"{name}.py", name).draw(build.new_layout())
    reference, output, cascode = OLDER[name]
    assert isinstance(record, mirror.UnitMirrorRecord)
    assert record.units == {"REF": reference, "OUT": output}
    assert (record.cascode is not None) == cascode
    if cascode:
        assert not record.cascode["pins"]
        assert [net for net, _ in record.schematic()["ports"]] == ["REF", "CASC", "OUT", record.supply]


def test_amplifier_mirrors_name_their_pairs():
    layout = build.new_layout()
    cells = {name: load_script(ROOT / "cells" / name / f"{name}.py", name).draw(layout)
             for name in ("mirror_p_mb3", "cascode_n_mn36")}
    mb3, mn36 = (record for _, record in cells.values())
    assert (mb3.rows, mb3.ends, mb3.pairs) == (4, ("A1", "A2", "REF", "NBB"), (("A1", "A2"),))
    assert mn36.pairs == (("REF", "OUT"),)
    box = cells["mirror_p_mb3"][0].dbbox()
    assert box.width() < 200


# END DUMMIES OF A BALANCED ROW
def row_of(options, cascode=False):
    """The drawn islands of the bottom row, or of the cascode row, as (gate kinds, nets)."""
    layout = build.new_layout()
    record = mirror.draw_units(layout, "dut", **options)[1]
    planned = record.cascode_plan() if cascode else record.bottom_plan()[0]
    width, length = (options["cascode"].get("finger_width", 2.0), 1.0) if cascode else (2.0, 1.0)
    gate = "CASC" if cascode else "REF"
    drawn = mirror.unit_row("nmos", width, length, planned, gate,
                            apart=bool(record.pairs) and (cascode or planned[0][1][0] != record.source))
    return [([finger.kind for finger in island.fingers], list(island.nets)) for island in drawn.islands]


@pytest.mark.parametrize("cascode", [False, True], ids=["bottom row", "cascode row"])
def test_balanced_row_keeps_its_end_dummies_apart(cascode):
    islands = row_of({**ONE, "reference": 6, "outputs": {"OUT": 6}, "cascode": CASCODE}, cascode)
    for island in (islands[0], islands[-1]):
        kinds, nets = island
        assert kinds == ["dummy"] and len(set(nets)) == 1
    assert islands[0][1][0] != islands[-1][1][0]
    assert "dummy" not in islands[1][0] + islands[-2][0]


def test_plain_row_shares_its_end_strips_with_the_dummies():
    kinds, _ = row_of({**ONE, "balanced": None})[0]
    assert kinds[0] == "dummy" and len(kinds) > 1
