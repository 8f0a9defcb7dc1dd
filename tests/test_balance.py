from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import pytest

from laven import build
from laven.checks import CheckError, centroid
from laven.checks import __main__ as every_check
from laven.shapes import layer_index, rect

CASES = Path(__file__).resolve().parent / "cases" / "balance"
PAIR = [["INP:DA", "INN:DB"]]

LENGTH = 500  # nm, gate length
WIDTH = 1000  # nm, finger width
CUT = 160  # nm, contact
ENCLOSURE = 70  # nm, Activ past the contacts
SPACE = 300  # nm, gate to contact
END = ENCLOSURE + CUT + SPACE
ISLAND = 2 * END + LENGTH
GAP = 600  # nm between islands
ROW = 4000  # nm between rows

DUMMY_A, DUMMY_B = ("DA", "DA", "DA"), ("DB", "DB", "DB")
A, A_FLIPPED = ("T", "INP", "DA"), ("DA", "INP", "T")
B, B_FLIPPED = ("T", "INN", "DB"), ("DB", "INN", "T")
ABBA = [DUMMY_A, A, B, B_FLIPPED, A_FLIPPED, DUMMY_A]
BAAB = [DUMMY_B, B, A, A_FLIPPED, B_FLIPPED, DUMMY_B]
BABA_IN_A_ROW = [DUMMY_A, B, A, B_FLIPPED, A_FLIPPED, DUMMY_A]
BABA_IN_B_ROW = [DUMMY_B, B, A, B_FLIPPED, A_FLIPPED, DUMMY_B]


def cell_gds(tmp_path, name):
    """GDS of a laven_cells cell, drawn by its own script."""
    layout = build.new_layout()
    cell, _ = build.load_script(f"cells/{name}/{name}.py", name).draw(layout)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def one_row_pair_n(tmp_path):
    """pair_n as drawn at 849c0a3, two ABBA groups on one island, which pair.draw now refuses to draw."""
    from laven import pair

    layout = build.new_layout()
    cell = layout.create_cell("pair_n")
    shapes = [pair.pair_row("nmos", 2.0, 1.0, [("ABBA", 2)])]
    placed = pair.stack(cell, shapes, ["DA", "DB"], ["TAIL"])
    pair.finish(cell, "nmos", placed, ["INP", "INN"], ["DA", "DB", "TAIL"], [])
    path = tmp_path / "pair_n.gds"
    layout.write(str(path))
    return path


def netlist_copy(tmp_path, name, old, new, count=1):
    """The extracted netlist of `name` with the first `count` places of `old` changed."""
    text = (CASES / f"{name}.spice").read_text()
    assert text.count(old) >= count
    path = tmp_path / f"{name}_changed.spice"
    path.write_text(text.replace(old, new, count))
    return path


def figures(result):
    return {comparison.figure: comparison.values for comparison in result.comparisons}


def comparison(result, figure):
    (found,) = [item for item in result.comparisons if item.figure == figure]
    return found


# ROWS OF ONE FINGER AN ISLAND
def label(cell, net, x, y):
    cell.shapes(layer_index(cell.layout(), "Metal1", "text")).insert(kdb.Text(net, kdb.Trans(x, y)))


def island(cell, x, y, left, gate, right):
    rect(cell, "Activ", x, y, x + ISLAND, y + WIDTH)
    for column, net in ((x + ENCLOSURE, left), (x + ISLAND - ENCLOSURE - CUT, right)):
        rect(cell, "Cont", column, y + 420, column + CUT, y + 580)
        rect(cell, "Metal1", column - 60, y + 100, column + CUT + 60, y + WIDTH - 100)
        label(cell, net, column + 80, y + 500)
    poly = x + END
    rect(cell, "GatPoly", poly, y - 600, poly + LENGTH, y + WIDTH + 180)
    rect(cell, "Cont", poly + 170, y - 500, poly + 330, y - 340)
    rect(cell, "Metal1", poly + 100, y - 570, poly + 400, y - 270)
    label(cell, gate, poly + 250, y - 420)


def rows(tmp_path, *fingers):
    """A GDS of the cell "rows", one row a list of (left net, gate net, right net)."""
    layout = build.new_layout()
    cell = layout.create_cell("rows")
    for index, row in enumerate(fingers):
        for position, nets in enumerate(row):
            island(cell, position * (ISLAND + GAP), index * ROW, *nets)
    path = tmp_path / "rows.gds"
    layout.write(str(path))
    return path


# BALANCED AND UNBALANCED CELLS
def test_balanced_pair_passes(tmp_path):
    result = centroid.balance(cell_gds(tmp_path, "pair_p_mp12"), CASES / "pair_p_mp12.spice", PAIR)
    assert result.passed, result.line()
    found = figures(result)
    assert set(found) == {"drain area", "drain perimeter", "row ends"}
    assert found["drain area"] == pytest.approx((127.1802, 127.1802), abs=1e-6)
    assert found["drain perimeter"] == pytest.approx((699.22, 699.22), abs=1e-6)
    assert found["row ends"] == (4, 4)
    assert "balance  pass" in result.line()


def test_one_row_pair_fails(tmp_path):
    result = centroid.balance(one_row_pair_n(tmp_path), CASES / "pair_n.spice", PAIR)
    assert not result.passed
    found = figures(result)
    assert found["drain area"] == pytest.approx((2.58, 1.52), abs=1e-6)
    assert found["drain perimeter"] == pytest.approx((16.58, 9.52), abs=1e-6)
    assert found["row ends"] == (2, 0)
    line = result.line()
    assert "balance  FAIL" in line
    assert "drain area of INP:DA 2.58000 and INN:DB 1.52000 um2, difference -1.06000 um2" in line
    assert "row ends of INP:DA 2 and INN:DB 0, difference -2" in line


def test_drain_area_matches_the_drawn_strips(tmp_path):
    """DB of pair_n is the two strips between the INN fingers of each group, each finger width by strip length."""
    gds = one_row_pair_n(tmp_path)
    layout, top = centroid.load(gds)
    fingers, _ = centroid.drawn_fingers(layout, top)
    own = sorted((finger for finger in fingers if finger.gate == "INN"), key=lambda finger: finger.x)
    assert len(own) == 4
    width = (own[0].span[1] - own[0].span[0]) / 1000
    length = own[0].area / 1e6 / width
    strips = [(second.x - first.x) / 1000 - length for first, second in (own[0:2], own[2:4])]
    assert strips[0] == strips[1] == pytest.approx(0.38)
    hand = width * sum(strips)

    result = centroid.balance(gds, CASES / "pair_n.spice", PAIR)
    assert comparison(result, "drain area").values[1] == pytest.approx(hand, rel=1e-4)


# ROW ENDS
def test_rows_with_shared_ends_pass(tmp_path):
    result = centroid.balance(rows(tmp_path, ABBA, BAAB), CASES / "rows.spice", PAIR)
    assert result.passed, result.line()
    assert figures(result)["row ends"] == (2, 2)


@pytest.mark.parametrize("layout_rows, ends", [((ABBA, BABA_IN_B_ROW), (3, 1)), ((BABA_IN_A_ROW, BAAB), (1, 3))],
                         ids=["A takes a row end of B", "B takes a row end of A"])
def test_row_end_given_to_the_other_device_fails(tmp_path, layout_rows, ends):
    result = centroid.balance(rows(tmp_path, *layout_rows), CASES / "rows.spice", PAIR)
    assert not result.passed
    assert figures(result)["row ends"] == ends
    failing = [item.figure for item in result.comparisons if not item.passed]
    assert failing == ["row ends"]
    assert f"row ends of INP:DA {ends[0]} and INN:DB {ends[1]}, difference {ends[1] - ends[0]:+d}" in result.line()


def test_dummies_are_not_row_ends(tmp_path):
    """Each row begins and ends with a dummy, and the fingers inside them are the row ends."""
    layout, top = centroid.load(rows(tmp_path, ABBA))
    fingers, _ = centroid.drawn_fingers(layout, top)
    ends = centroid.row_ends(fingers)
    assert sorted(finger.x for finger in fingers if id(finger) in ends) == [
        position * (ISLAND + GAP) + END + LENGTH / 2 for position in (1, 4)]


# LARGER DIFFUSION, EITHER DEVICE
# The first line of each device in pair_p_mp12.spice is changed: X0 is of B (INN), X1 of A (INP).
LINES = {"A": ("X1 TAIL__label2xt27 INP__label3xt60 DA__label0xt10", "as=1.88195p ps=10.285u"),
         "B": ("X0 DB__label1xt30 INN__label4xt18 TAIL__label2xt49", "ad=1.88195p pd=10.285u")}
BIGGER = {"area": ("1.88195p", "1.98195p"), "perimeter": ("10.285u", "10.385u")}


def larger(tmp_path, device, figure, old=None, new=None):
    """pair_p_mp12.spice with the drain figure of one finger of `device` raised."""
    head, drain = LINES[device]
    old, new = (old, new) if old else BIGGER[figure]
    text = (CASES / "pair_p_mp12.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith(head))
    assert drain in line
    path = tmp_path / "pair_p_mp12_changed.spice"
    path.write_text(text.replace(line, line.replace(drain, drain.replace(old, new))))
    return path


@pytest.mark.parametrize("device", ["A", "B"])
@pytest.mark.parametrize("figure", ["area", "perimeter"])
def test_larger_drain_fails(tmp_path, device, figure):
    gds = cell_gds(tmp_path, "pair_p_mp12")
    result = centroid.balance(gds, larger(tmp_path, device, figure), PAIR)
    assert not result.passed
    found = comparison(result, f"drain {figure}")
    assert found.difference == pytest.approx(0.1 if device == "B" else -0.1, abs=1e-6)
    assert [item.figure for item in result.comparisons if not item.passed] == [f"drain {figure}"]


@pytest.mark.parametrize("device", ["A", "B"])
def test_larger_drain_fails_with_the_keys_in_either_order(tmp_path, device):
    gds, netlist = cell_gds(tmp_path, "pair_p_mp12"), larger(tmp_path, device, "area")
    forward = comparison(centroid.balance(gds, netlist, PAIR), "drain area")
    backward = comparison(centroid.balance(gds, netlist, [PAIR[0][::-1]]), "drain area")
    assert not forward.passed and not backward.passed
    assert forward.difference == pytest.approx(-backward.difference)


@pytest.mark.parametrize("share, passed", [(0.9, True), (1.1, False)])
def test_tolerance_is_the_rounding_of_the_written_figures(tmp_path, share, passed):
    gds = cell_gds(tmp_path, "pair_p_mp12")
    tolerance = comparison(centroid.balance(gds, CASES / "pair_p_mp12.spice", PAIR), "drain area").tolerance
    assert 5e-4 < tolerance < 1e-3
    raised = f"{1.88195 + share * tolerance:.9f}p"
    found = comparison(centroid.balance(gds, larger(tmp_path, "B", "area", "1.88195p", raised), PAIR), "drain area")
    assert found.tolerance == pytest.approx(tolerance, rel=1e-3)
    assert found.passed is passed


@pytest.mark.parametrize("area, perimeter, worst", [(0.5, 0.8, "drain perimeter"), (0.8, 0.5, "drain area")])
@pytest.mark.parametrize("keys", [PAIR[0], PAIR[0][::-1]], ids=["A first", "B first"])
def test_nearest_the_limit_is_reported(tmp_path, area, perimeter, worst, keys):
    gds = cell_gds(tmp_path, "pair_p_mp12")
    clean = centroid.balance(gds, CASES / "pair_p_mp12.spice", PAIR)
    limits = {figure: comparison(clean, f"drain {figure}").tolerance for figure in ("area", "perimeter")}
    text = (CASES / "pair_p_mp12.spice").read_text()
    for device, figure, share, old in (("A", "area", area, "as=1.88195p"), ("B", "perimeter", perimeter, "pd=10.285u")):
        head, _ = LINES[device]
        line = next(line for line in text.splitlines() if line.startswith(head))
        value = float(old.split("=")[1][:-1]) + share * limits[figure]
        text = text.replace(line, line.replace(old, f"{old[:3]}{value:.9f}{old[-1]}"))
    path = tmp_path / "both.spice"
    path.write_text(text)
    result = centroid.balance(gds, path, [keys])
    assert result.passed, result.line()
    assert result.worst.figure == worst
    assert f"nearest its limit the {worst}" in result.line()


@pytest.mark.parametrize("keys, areas", [(["INP:TAIL", "INN:TAIL"], (2.58, 1.52)),
                                         (["INN:TAIL", "INP:TAIL"], (1.52, 2.58))], ids=["A first", "B first"])
def test_sources_are_compared_where_they_differ(tmp_path, keys, areas):
    """pair_n keyed by TAIL as the drain, so that DA and DB are the sources and TAIL the one drain net."""
    result = centroid.balance(one_row_pair_n(tmp_path), CASES / "pair_n.spice", [keys])
    found = figures(result)
    assert found["source area"] == pytest.approx(areas, abs=1e-6)
    assert found["drain area"][0] == found["drain area"][1]
    assert not comparison(result, "source area").passed and not comparison(result, "source perimeter").passed
    assert comparison(result, "drain area").passed


# WRITTEN FIGURES
@pytest.mark.parametrize("text, value, bound", [("0.38p", 0.38e-12, 0.5e-17 + 0.38e-12 * 2 ** -24),
                                                ("2.38u", 2.38e-6, 0.5e-11 + 2.38e-6 * 2 ** -24),
                                                ("0.1n", 1e-10, 0.5e-14 + 1e-10 * 2 ** -24),
                                                ("0", 0.0, 0.0)])
def test_written_bound(text, value, bound):
    assert centroid.written(text, value) == pytest.approx(bound, rel=1e-9)


# BAD INPUT
def test_missing_extraction_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        centroid.balance(one_row_pair_n(tmp_path), tmp_path / "none.spice", PAIR)


@pytest.mark.parametrize("old, new, message", [("ad=0.38p", "ad=wide", "no number for ad"),
                                               ("ad=0.38p ", "", "no number for ad"),
                                               ("as=0.38p", "as=-0.38p", "no number for as"),
                                               ("pd=2.38u", "pd=2.38uu", "no number for pd"),
                                               (" pre_layout=0", " m=2 pre_layout=0", "stands for 2 fingers")],
                         ids=["garbled ad", "missing ad", "negative as", "garbled pd", "two fingers a line"])
def test_bad_line_fails(tmp_path, old, new, message):
    netlist = netlist_copy(tmp_path, "pair_n", old, new)
    with pytest.raises(CheckError, match=message):
        centroid.balance(one_row_pair_n(tmp_path), netlist, PAIR)


@pytest.mark.parametrize("pairs, message", [([["INP:DB", "INN:DB"]], "no device of gate INP on DB"),
                                            ([["INP:DA"]], "are not two"),
                                            ([["INP:DA", "INN:DB", "INP:DA"]], "are not two"),
                                            ([["INP:DA", "INP:TAIL"]], "are one device"),
                                            ([], "no pair")])
def test_bad_keys_fail(tmp_path, pairs, message):
    with pytest.raises(CheckError, match=message):
        centroid.balance(one_row_pair_n(tmp_path), CASES / "pair_n.spice", pairs)


# COMMAND LINE
def test_command_exit_codes(tmp_path):
    good, bad = str(cell_gds(tmp_path, "pair_p_mp12")), str(one_row_pair_n(tmp_path))
    assert centroid.main([good, str(CASES / "pair_p_mp12.spice"), "--balanced", "INP:DA,INN:DB"]) == 0
    assert centroid.main([bad, str(CASES / "pair_n.spice"), "--balanced", "INP:DA,INN:DB"]) == 1
    assert centroid.main([bad, str(CASES / "pair_n.spice"), "--group", "INP:DA,INN:DB"]) == 0
    assert centroid.main([bad, str(CASES / "pair_n.spice"), "--group", "INP:DA,INN:DB",
                          "--balanced", "INP:DA,INN:DB"]) == 1
    assert centroid.main([good, str(tmp_path / "none.spice"), "--balanced", "INP:DA,INN:DB"]) == 1
    assert centroid.main([good, str(CASES / "pair_p_mp12.spice"), "--balanced", "INP:DA"]) == 1
    with pytest.raises(SystemExit):
        centroid.main([good, str(CASES / "pair_p_mp12.spice")])


# EVERY CHECK OF A BUILT CELL
@dataclass
class StandIn:
    name: str = "pair_n"
    matched: tuple = (("INP:DA", "INN:DB"),)


@dataclass
class BalancedStandIn(StandIn):
    balanced: tuple = (("INP:DA", "INN:DB"),)


class NoGrid:
    def cells(self):
        return []


@pytest.mark.parametrize("record, failures", [(StandIn(), 0), (BalancedStandIn(), 1)],
                         ids=["without balanced", "with balanced"])
def test_every_check_runs_the_balance_of_a_record(tmp_path, monkeypatch, capsys, record, failures):
    folders = {name: tmp_path / name for name in ("gds", "extracted", "netlist")}
    for folder in folders.values():
        folder.mkdir()
    one_row_pair_n(folders["gds"])
    (folders["extracted"] / "pair_n.spice").write_text((CASES / "pair_n.spice").read_text())
    (folders["netlist"] / "pair_n.spice").write_text((CASES / "pair_n_schematic.spice").read_text())
    monkeypatch.setattr(every_check, "composite_records", lambda: {"pair_n": record})
    monkeypatch.setattr(every_check, "load_grid", NoGrid)
    assert every_check.run(folders["gds"], folders["extracted"], folders["netlist"]) == failures
    printed = capsys.readouterr().out
    assert "pair_n           centroid pass" in printed
    assert ("pair_n           balance  FAIL" in printed) is bool(failures)
    assert ("balance" in printed) is bool(failures)
