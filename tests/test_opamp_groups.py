from pathlib import Path

import pytest

from laven import build

ROOT = Path(__file__).resolve().parent.parent
GROUPS = build.load_script("cells/laven_opamp/groups.py", "laven_opamp_groups")
DOC = build.load_script("doc/opamp_design.py", "opamp_design_doc")


@pytest.fixture(scope="module")
def sized():
    return GROUPS.sizes()


def devices_of(record):
    """(model or kind, W or value, L, fingers) of each device a record's schematic holds, sorted."""
    found = []
    for device in record.schematic()["devices"]:
        kind = device.get("kind", "mos")
        if kind == "mos":
            found.append((device["model"], round(device["w"], 6), round(device["l"], 6), device["nf"]))
        else:
            found.append((kind, round(device["w"], 6), round(device["l"], 6), 1))
    return sorted(found)


# EVERY DEVICE ONCE
def test_every_device_and_passive_is_in_exactly_one_group(sized):
    rows, items = sized
    named = [device for group in GROUPS.GROUPS for device in group.devices]
    assert sorted(named) == sorted(list(rows) + list(items))


# THE CELLS OF LAVEN_CELLS ARE THE GROUPS
@pytest.mark.parametrize("group", [group for group in GROUPS.GROUPS if group.cell], ids=lambda group: group.cell)
def test_cell_draws_its_group_at_the_sizing_tables_size(group, sized):
    script = build.load_script(f"cells/{group.cell}/{group.cell}.py", group.cell)
    _, cell_record = script.draw(build.new_layout())
    _, group_record = GROUPS.draw(build.new_layout(), group, name=group.cell, sized=sized)
    assert devices_of(cell_record) == devices_of(group_record)


def test_mirror_outputs_follow_the_sizing_rows(sized):
    rows, _ = sized
    group = next(group for group in GROUPS.GROUPS if group.name == "mirror_mb3")
    _, record = GROUPS.draw(build.new_layout(), group, sized=sized)
    widths = {device["name"]: device["w"] for device in record.schematic()["devices"]}
    assert sorted(widths.values()) == sorted(rows[name].w for name in group.devices)


def test_a_group_of_odd_fingers_is_refused(sized):
    rows, items = sized
    odd = dict(rows)
    odd["MB4"] = type(rows["MB4"])(**{**rows["MB4"].__dict__, "nf": 9, "w": 63.45})
    group = next(group for group in GROUPS.GROUPS if group.name == "mirror_mb3")
    with pytest.raises(ValueError, match="MB4: 9 fingers"):
        GROUPS.draw(build.new_layout(), group, sized=(odd, items))


# AREA TABLE
def test_area_is_width_times_height_and_the_sum_adds_up():
    small, large = GROUPS.GROUPS[0], GROUPS.GROUPS[1]
    text = DOC.groups_table([(small, 10.0, 20.0), (large, 3.0, 4.0)])
    assert "| 10.00 x 20.00 | 200 |" in text and "| 3.00 x 4.00 | 12 |" in text
    assert "| sum | 4 devices | | | | 212 |" in text
    assert f"{40000 / 212:.2f} times" in text
