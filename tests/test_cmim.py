from pathlib import Path

import klayout.db as kdb
import pytest

from laven import build, passives, spice, tech, xschem
from laven.checks import latchup, load, region, widemetal

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cmim"
DECK = (ROOT / "benches" / "cmim.sp").read_text()
STAND_IN = (CASES / "cmim_array.spice").read_text()
KIT_UNITS = """.subckt cmim_array CA_TOP CA_BOT CB_TOP CB_BOT VSS
XCA CA_TOP CA_BOT cap_cmim w=10.0e-6 l=10.0e-6 m=8
XCB CB_TOP CB_BOT cap_cmim w=10.0e-6 l=10.0e-6 m=8
.ends cmim_array
"""
LAYERS = ("MIM", "Vmim", "TopVia1", "TopMetal1", "Metal5", "Via4", "Metal4", "Via3", "Metal3", "Via2", "Metal2", "Via1")


def changed(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def simulate(folder, cells, deck=DECK):
    """ngspice on the deck with `cells` as the netlist and the kit's typical passive models, as signoff runs it."""
    output = spice.run_bench(deck, folder, cells)
    return output, spice.figures(output)


def draw(tmp_path, **parameters):
    layout = build.new_layout()
    arguments = {"unit": 10.0, "rows": 4, "columns": 4, "dummy_ring": 1} | parameters
    cell, record = passives.draw_cmim(layout, "dut", **arguments)
    path = tmp_path / "dut.gds"
    layout.write(str(path))
    return path, record


def label_point(top, metal, text):
    layer = top.layout().find_layer(*tech.layer(metal, "text"))
    found = [kdb.Point(shape.text.trans.disp) for shape in top.shapes(layer).each()
             if shape.is_text() and shape.text.string == text]
    assert len(found) == 1, text
    return found[0]


def units_of(top, net):
    """Centres in nm of the MIM units under the TopMetal1 polygon that carries the label `net`."""
    point = label_point(top, "TopMetal1", net)
    plates = region(top, "TopMetal1").interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
    assert plates.count() == 1
    return [polygon.bbox().center() for polygon in region(top, "MIM").interacting(plates).each()]


def half_turn(top):
    """The turn half round about the middle of the MIM array."""
    box = region(top, "MIM").bbox()
    return kdb.Trans(2, False, box.left + box.right, box.bottom + box.top)


# RATIO ARITHMETIC
def test_ca_one_percent_above_cb_is_one_percent(tmp_path):
    output, found = simulate(tmp_path, STAND_IN)
    assert not spice.errors(output)
    assert found["c_a_ff"] == pytest.approx(1.01 * (1200 + 10 + 33 + 6), rel=1e-6)
    assert found["c_b_ff"] == pytest.approx(1200 + 10 + 33 + 6, rel=1e-6)
    assert found["ratio_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert found["ratio_error_signed_pct"] == pytest.approx(1.0, abs=0.01)
    assert list(found)[-1] == "ratio_error_pct"


def test_a_and_b_swapped_give_the_same_magnitude(tmp_path):
    swapped = changed(STAND_IN, ".subckt cmim_array CA_TOP CA_BOT CB_TOP CB_BOT VSS",
                      ".subckt cmim_array CB_TOP CB_BOT CA_TOP CA_BOT VSS")
    output, meant = simulate(tmp_path / "meant", STAND_IN)
    output, found = simulate(tmp_path / "swapped", swapped)
    assert found["c_a_ff"] == pytest.approx(meant["c_b_ff"], rel=1e-9)
    assert found["ratio_error_pct"] == pytest.approx(meant["ratio_error_pct"], abs=1e-9)
    assert found["ratio_error_signed_pct"] == pytest.approx(100 * (1 / 1.01 - 1), abs=1e-4)


def test_equal_kit_units_give_no_error(tmp_path):
    # 8 units of 100 um2 at 1.5 fF/um2 and 40 aF/um of edge: 8 (150 + 1.6) fF
    output, found = simulate(tmp_path, KIT_UNITS)
    assert not spice.errors(output)
    assert found["c_a_ff"] == pytest.approx(8 * 151.6, rel=1e-3)
    assert found["ratio_error_pct"] == pytest.approx(0, abs=1e-6)


def test_wiring_to_every_other_pin_counts(tmp_path):
    # 30 fF more from CA's top plate to CB's top plate, CB's bottom plate or VSS each adds 30 fF to C_A
    for net in ("CB_TOP", "CB_BOT", "VSS"):
        cells = changed(STAND_IN, ".ends cmim_array", f"CEXTRA CA_TOP {net} 30f\n.ends cmim_array")
        output, found = simulate(tmp_path / net, cells)
        extra = 30 if net != "CB_TOP" else 0  # between the two top plates it counts on both sides
        assert found["c_a_ff"] == pytest.approx(1.01 * 1249 + 30, rel=1e-6)
        assert found["c_b_ff"] == pytest.approx(1249 + 30 - extra, rel=1e-6)


# NO FIGURE
def test_cell_missing_from_the_netlist_prints_no_figure(tmp_path):
    output, found = simulate(tmp_path, "* no cells\n")
    assert spice.errors(output)
    assert "ratio_error_pct" not in found


def test_cut_off_netlist_prints_no_figure(tmp_path):
    output, found = simulate(tmp_path, STAND_IN.split("CWA_SUBSTRATE")[0])
    assert "ratio_error_pct" not in found


def test_open_top_plate_prints_no_figure(tmp_path):
    opened = STAND_IN
    for element in ("CA ", "CWA_BOTTOM ", "CWA_SUBSTRATE ", "CWA_CROSS "):
        opened = changed(opened, f"{element}CA_TOP ", f"{element}nowhere ")
    output, found = simulate(tmp_path, opened)
    assert "ratio_error_pct" not in found
    assert "a top plate draws no current, not measured" in output


def test_output_without_a_number_fails():
    with pytest.raises(spice.SpiceError, match="ratio_error_pct"):
        spice.figures("ratio_error_pct = nan\n")


# GENERATOR
@pytest.mark.parametrize("parameters, message", [
    ({"unit": 1.0}, r"unit = 1\.0 um is below the minimum of 1\.64 um set by TopMetal1 width TM1\.a; "
                    r"a unit is 1\.64 to 75 um on the 5 nm grid"),
    ({"unit": 10.002}, r"unit = 10\.002 um is off the 5 nm grid or no number; a unit is 1\.64 to 75 um"),
    ({"unit": "10"}, r"unit = '10' um is off the 5 nm grid or no number"),
    ({"unit": 80.0}, r"unit = 80\.0 um gives 6400 um2, above the MIM area Mim\.g of 5625 um2"),
    ({"rows": 3}, r"rows = 3 is illegal; rows is an even whole number of 2 or more"),
    ({"rows": 0}, r"rows = 0 is illegal"),
    ({"rows": 4.0}, r"rows = 4\.0 is illegal"),
    ({"rows": True}, r"rows = True is illegal"),
    ({"columns": 6}, r"columns = 6 is illegal; columns is a whole multiple of 4 \(4, 8, \.\.\.\)"),
    ({"columns": 2}, r"columns = 2 is illegal"),
    ({"dummy_ring": -1}, r"dummy_ring = -1 is illegal; dummy_ring is a whole number of 0 or more"),
    ({"dummy_ring": 1.5}, r"dummy_ring = 1\.5 is illegal"),
])
def test_bad_input_fails_and_draws_nothing(parameters, message):
    layout = build.new_layout()
    arguments = {"unit": 10.0, "rows": 4, "columns": 4, "dummy_ring": 1} | parameters
    with pytest.raises(passives.CmimError, match=message):
        passives.draw_cmim(layout, "dut", **arguments)
    assert layout.cells() == 0


def test_unit_area_below_mim_f_fails(monkeypatch):
    # No side of 1.64 um or more is under the kit's 1.3 um2; a larger Mim.f raises the least side.
    rule = tech.rule
    monkeypatch.setattr(tech, "rule", lambda name: 4.0 if name == "Mim.f" else rule(name))
    layout = build.new_layout()
    with pytest.raises(passives.CmimError, match=r"unit = 1\.8 um is below the minimum of 2 um set by MIM area Mim\.f"):
        passives.draw_cmim(layout, "dut", 1.8, 4, 4)
    assert layout.cells() == 0


def test_rules_read_from_the_kit():
    assert (tech.rule("Mim.a"), tech.rule("Mim.b"), tech.rule("Mim.c"), tech.rule("Mim.d")) == (1.14, 0.6, 0.6, 0.36)
    assert (tech.rule("Mim.e"), tech.rule("Mim.f"), tech.rule("Mim.g")) == (0.6, 1.3, 5625.0)
    assert (tech.rule("TM1.a"), tech.rule("TM1.b"), tech.rule("TV1.a"), tech.rule("TV1.d")) == (1.64, 1.64, 0.42, 0.42)
    with pytest.raises(tech.KitError):
        tech.rule("MIM.a")


def test_arrangement():
    assert passives.cmim_arrangement(4, 8) == ["ABBAABBA", "BAABBAAB", "ABBAABBA", "BAABBAAB"]


# DRAWN ARRAY
@pytest.mark.parametrize("parameters", [{}, {"unit": 1.64, "rows": 2, "columns": 4, "dummy_ring": 0},
                                        {"unit": 5.0, "rows": 2, "columns": 8, "dummy_ring": 2}])
def test_centroids_of_a_and_b_coincide(tmp_path, parameters):
    path, record = draw(tmp_path, **parameters)
    _, top = load(path)
    units = {net: units_of(top, net) for net in ("CA_TOP", "CB_TOP")}
    assert len(units["CA_TOP"]) == len(units["CB_TOP"]) == record.units
    assert not {(p.x, p.y) for p in units["CA_TOP"]} & {(p.x, p.y) for p in units["CB_TOP"]}
    centroids = [(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
                 for points in units.values()]
    assert centroids[0] == pytest.approx(centroids[1], abs=0.5)


@pytest.mark.parametrize("parameters", [{}, {"unit": 5.0, "rows": 2, "columns": 8, "dummy_ring": 2}])
def test_half_turn_maps_the_array_onto_itself(tmp_path, parameters):
    # CB is CA turned half round, dummies and their ties as well, so every routing layer is unchanged.
    path, _ = draw(tmp_path, **parameters)
    _, top = load(path)
    turn = half_turn(top)
    for name in LAYERS:
        shapes = region(top, name)
        assert not shapes.is_empty(), name
        assert (shapes ^ shapes.transformed(turn)).is_empty(), name
    for a, b in (("CA_TOP", "CB_TOP"), ("CA_BOT", "CB_BOT")):
        metal = "TopMetal1" if a.endswith("TOP") else "Metal4"
        assert turn * label_point(top, metal, a) == label_point(top, metal, b)


def test_dummies_have_both_plates_on_one_net(tmp_path):
    path, record = draw(tmp_path)
    _, top = load(path)
    mims = region(top, "MIM")
    signals = [units_of(top, net) for net in ("CA_TOP", "CB_TOP")]
    dummies = mims.count() - sum(map(len, signals))
    assert dummies == (record.rows + 2) * (record.columns + 2) - record.rows * record.columns
    ties = region(top, "TopVia1")
    assert ties.count() > 0 and (ties & mims).is_empty()


def test_wide_metal_margins(tmp_path):
    path, _ = draw(tmp_path)
    measurements = widemetal.measure(path)
    assert all(m.passed for m in measurements)
    least = widemetal.worst(measurements)
    assert least.rule == "M5.f" and least.margin >= 0, least.line()


def test_latch_up_asks_nothing(tmp_path):
    path, _ = draw(tmp_path)
    assert [m.value for m in latchup.measure(path)] == [None, None]


# CELL
def test_cell_script_and_schematic(tmp_path):
    module = build.load_script("cells/cmim_array/cmim_array.py", "cmim_array")
    layout = build.new_layout()
    cell, record = module.draw(layout)
    assert cell.name == "cmim_array"
    assert record.units == 8 and record.capacitance() == pytest.approx(1.2e-12)
    assert list(record.pins) == ["CA_TOP", "CB_TOP", "CA_BOT", "CB_BOT", "VSS"]
    text = xschem.netlist(ROOT / "cells" / "cmim_array", tmp_path / "cmim_array.spice")
    assert xschem.subckt(text, "cmim_array") == list(passives.CMIM_PINS)
    lines = [line for line in text.splitlines() if "cap_cmim" in line]
    assert lines == ["XCA CA_TOP CA_BOT cap_cmim w=10.0e-6 l=10.0e-6 m=8",
                     "XCB CB_TOP CB_BOT cap_cmim w=10.0e-6 l=10.0e-6 m=8"]
