import klayout.db as kdb
import pytest

from laven import build, mirror, pair, row, tech


def gates(cell):
    layout = cell.layout()
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("GatPoly"))))
    activ = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    return sorted((polygon.bbox() for polygon in (poly & activ).merged().each()), key=lambda box: (box.bottom, box.left))


# BAD INPUT
@pytest.mark.parametrize("arguments, message", [
    ({"pattern": "ABAB"}, "pattern 'ABAB' is unknown"),
    ({"groups": 0}, "groups = 0 is illegal"),
    ({"groups": -1}, "groups = -1 is illegal"),
    ({"groups": 1.5}, "groups = 1.5 is illegal"),
    ({"finger_width": 0.2}, "finger width"),
    ({"finger_width": 10.5}, "finger width"),
    ({"length": 0.3}, "below the sg13_hv_nmos minimum"),
    ({"device": "nokit"}, "device 'nokit' is unknown"),
])
def test_bad_pair_fails_and_draws_nothing(arguments, message):
    layout = build.new_layout()
    options = {"device": "nmos", "finger_width": 2.0, "length": 1.0, "groups": 2, "pattern": "ABBA", **arguments}
    with pytest.raises(pair.PairError, match=message):
        pair.draw(layout, "dut", **options)
    assert layout.cells() == 0


@pytest.mark.parametrize("ratio, message", [(0, "1:0"), (9, "1:9"), (2.5, "1:2.5"), (True, "1:True")])
def test_bad_mirror_ratio_fails_and_draws_nothing(ratio, message):
    layout = build.new_layout()
    with pytest.raises(mirror.MirrorError, match=message):
        mirror.draw(layout, "dut", "nmos", 2.0, 1.0, ratio)
    assert layout.cells() == 0


def test_bad_mirror_finger_fails():
    layout = build.new_layout()
    with pytest.raises(mirror.MirrorError, match="off the 5 nm grid"):
        mirror.draw(layout, "dut", "pmos", 2.002, 1.0, 2, cascode=True)
    assert layout.cells() == 0


def test_dummy_off_its_diffusion_net_fails():
    with pytest.raises(row.RowError, match="dummy 0"):
        row.Island([row.Finger("DA", "dummy"), row.Finger("INP")], ["TAIL", "DA", "DB"])


def test_island_net_count_fails():
    with pytest.raises(row.RowError, match="needs 3 diffusion nets"):
        row.Island([row.Finger("INP"), row.Finger("INN")], ["DA", "TAIL"])


# PATTERNS
@pytest.mark.parametrize("ratio", range(1, 9))
def test_ratio_mirror_is_drawn_in_whole_units(ratio):
    layout = build.new_layout()
    cell, record = mirror.draw(layout, "dut", "nmos", 2.0, 1.0, ratio)
    assert isinstance(record, mirror.UnitMirrorRecord)
    assert record.units["OUT"] == ratio * record.units["REF"]
    assert record.units["REF"] == (1 if ratio % 2 == 0 else 2)
    assert len(gates(cell)) == sum(record.fingers.values()) + 2


def test_pair_fingers_and_dummies():
    layout = build.new_layout()
    cell, record = pair.draw(layout, "dut", "nmos", 2.0, 1.0, groups=4)
    fingers = gates(cell)
    assert len(fingers) == 2 * record.nf + 4 == 20
    steps = [second.left - first.left for first, second in zip(fingers, fingers[1:])]
    widest = steps.index(max(steps))
    assert widest == 9  # the diffusion break between the halves
    assert len(set(steps[:widest] + steps[widest + 1:])) == 1  # dummies sit at the poly pitch of the active fingers


def test_cascode_mirror_has_two_rows():
    layout = build.new_layout()
    cell, record = mirror.draw(layout, "dut", "nmos", 2.0, 1.0, 3, cascode=True)
    rows = {box.bottom for box in gates(cell)}
    assert len(rows) == 2
    assert record.fingers == {"REF": 4, "OUT": 12}
    assert not record.cascode["pins"]
    assert record.matched == [["REF:CASC:REF", "REF:CASC:OUT"], ["CASC:REF", "CASC:OUT"]]
