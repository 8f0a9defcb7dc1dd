import klayout.db as kdb
import pytest

from laven import route, tech
from laven.build import ROOT, load_script, new_layout
from laven.shapes import layer_index

REPLICAS = [("mos_mqp1", "mos_mop"), ("mos_mqn1", "mos_mon"), ("mos_mqp2", "matched_mabp"),
            ("mos_mqn2", "matched_mabn"), ("mirror_ma1", "mos_ma2")]


@pytest.fixture(scope="module")
def top():
    return load_script("cells/laven_opamp/laven_opamp.py", "laven_opamp_top")


@pytest.fixture(scope="module")
def drawn(top):
    layout = new_layout()
    cell, record = top.draw(layout)
    return layout, cell, record


def boxes(cell):
    return {cell.layout().cell(instance.cell_index).name: (instance.bbox(), instance.trans)
            for instance in cell.each_inst()}


def test_every_group_is_placed_once(top, drawn):
    _, cell, record = drawn
    groups = load_script("cells/laven_opamp/groups.py", "laven_opamp_groups")
    names = sorted(group.name for group in groups.GROUPS)
    assert sorted(boxes(cell)) == names == record.groups


def test_replicas_sit_beside_what_they_copy_in_one_orientation(drawn):
    _, cell, _ = drawn
    placed = boxes(cell)
    for replica, original in REPLICAS:
        (first, first_trans), (second, second_trans) = placed[replica], placed[original]
        assert first_trans.rot == second_trans.rot and first_trans.is_mirror() == second_trans.is_mirror()
        apart = max(second.left - first.right, first.left - second.right, second.bottom - first.top,
                    first.bottom - second.top)
        assert apart <= 5000, f"{replica} is {apart / 1000} um from {original}"


def test_block_pins_are_labelled_on_metal(drawn):
    layout, cell, _ = drawn
    found = set()
    for metal in route.METALS:
        for shape in cell.shapes(layer_index(layout, metal, "text")).each():
            found.add(shape.text.string)
    assert found == {"inp", "inn", "out", "vdd", "vss"}


def test_every_net_is_routed(top, drawn):
    _, _, record = drawn
    nets = {net for pins in top.PINS.values() for net in pins.values()}
    assert set(record.wires) == nets
    assert all(record.wires[net] for net in nets)


def test_area_is_the_box(drawn):
    _, cell, record = drawn
    box = cell.dbbox()
    assert record.area_um2 == pytest.approx(box.width() * box.height())


def test_groups_just_inside_the_well_space_are_refused(top, monkeypatch):
    gap = tech.rule("NW.b1")
    _, y = top.PLACEMENT["mos_mcp"]
    left = top.PLACEMENT["mos_mvs1"][0]
    width = mvs1_width(load_script("cells/laven_opamp/groups.py", "laven_opamp_groups"))
    monkeypatch.setitem(top.PLACEMENT, "mos_mcp", (round(left + width + gap, 2), y))
    placer = top.Placer(new_layout())
    placer.place()
    monkeypatch.setitem(top.PLACEMENT, "mos_mcp", (round(left + width + gap - 0.01, 2), y))
    with pytest.raises(top.LayoutError, match="closer than NW.b1"):
        top.Placer(new_layout()).place()


def mvs1_width(groups):
    group = next(group for group in groups.GROUPS if group.name == "mos_mvs1")
    layout = new_layout()
    cell, _ = groups.draw(layout, group)
    return cell.dbbox().width()


def test_a_group_with_no_place_is_refused(top, monkeypatch):
    monkeypatch.delitem(top.PLACEMENT, "mos_ms1")
    with pytest.raises(top.LayoutError, match="groups with no place: mos_ms1"):
        top.Placer(new_layout()).place()


def test_a_pin_the_group_lacks_is_refused(top, monkeypatch):
    monkeypatch.setitem(top.PINS, "mos_ms1", {"D": "pad", "X": "st"})
    placer = top.Placer(new_layout())
    placer.place()
    with pytest.raises(top.LayoutError, match="group mos_ms1 has no pin X"):
        placer.terminals()


def test_config_names_the_layout_and_the_schematic_netlist(top):
    text = top.config()
    assert 'kind = "analog"' in text and 'cells = ["laven_opamp"]' in text
    assert 'schematic = "build/netlist/laven_opamp.spice"' in text and 'parasitics = "rc"' in text
    assert (ROOT / "cells" / "laven_opamp" / "laven_opamp.sch").is_file()
