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


# REFUSED SIZES
def resized(rows, name, **changes):
    """A copy of the sizing rows with one device's row changed."""
    changed = dict(rows)
    changed[name] = type(rows[name])(**{**rows[name].__dict__, **changes})
    return changed


def group_named(name):
    return next(group for group in GROUPS.GROUPS if group.name == name)


@pytest.mark.parametrize("name, device, changes, message", [
    ("pair_mn12", "MN1", {"nf": 11}, "differ in nf"),
    ("pair_mn12", "MN2", {"nf": 11}, "differ in nf"),
    ("pair_mn12", "MN1", {"w": 50.0, "nf": 4}, "differ in w"),
    ("pair_mn12", "MN2", {"w": 100.0}, "differ in w"),
    ("pair_mn12", "MN1", {"l": 0.65}, "differ in l"),
    ("pair_mn12", "MN2", {"l": 0.65}, "differ in l"),
    ("matched_mp56", "MP5", {"w": 171.0, "nf": 19}, "differ in w"),
    ("matched_mp56", "MP6", {"l": 2.5}, "differ in l"),
], ids=lambda value: str(value))
def test_unequal_pair_devices_are_refused(sized, name, device, changes, message):
    rows, items = sized
    with pytest.raises(GROUPS.GroupError, match=message):
        GROUPS.draw(build.new_layout(), group_named(name), sized=(resized(rows, device, **changes), items))


def test_odd_pair_count_is_refused(sized):
    rows, items = sized
    odd = resized(resized(rows, "MN1", nf=11, w=89.045), "MN2", nf=11, w=89.045)
    layout = build.new_layout()
    with pytest.raises(GROUPS.GroupError, match="MN1 has 11 fingers"):
        GROUPS.draw(layout, group_named("pair_mn12"), sized=(odd, items))
    assert layout.cells() == 0


@pytest.mark.parametrize("name, device, changes, message", [
    ("mirror_mb3", "MP3", {"w": 360.0}, "MP3 has fingers of 7.2 by 3"),
    ("mirror_mb3", "MBNS", {"w": 27.0}, "MBNS has fingers of 6.75 by 3"),
    ("mirror_mb3", "MB4", {"l": 2.5}, "MB4 has fingers of 7.05 by 2.5"),
    ("mirror_mpx", "MPX2", {"l": 2.5}, "MPX2 has fingers of 4.05 by 2.5"),
    ("cascode_mn36", "MN4", {"w": 120.0}, "MN4 has fingers of 10 by 3"),
    ("cascode_mn36", "MN6", {"l": 2.5}, "MN6 has fingers of 6.725 by 2.5"),
], ids=lambda value: str(value))
def test_mirror_outputs_of_another_finger_are_refused(sized, name, device, changes, message):
    rows, items = sized
    with pytest.raises(GROUPS.GroupError, match=message):
        GROUPS.draw(build.new_layout(), group_named(name), sized=(resized(rows, device, **changes), items))


# FINGER COUNTS OF THE GROUPS
def test_group_netlist_carries_the_sizing_rows(sized):
    rows, _ = sized
    group = group_named("pair_mn12")
    _, record = GROUPS.draw(build.new_layout(), group, sized=sized)
    text = GROUPS.netlist(group, record, rows)
    assert ".subckt pair_mn12 INP INN DA DB TAIL VSS" in text
    assert f"XMN1 DA INP TAIL VSS sg13_hv_nmos w={rows['MN1'].w:g}u l={rows['MN1'].l:g}u ng={rows['MN1'].nf} m=1" in text
    assert f"XMN2 DB INN TAIL VSS sg13_hv_nmos w={rows['MN2'].w:g}u" in text


def test_group_netlist_of_a_single_device(sized):
    rows, _ = sized
    group = group_named("mos_mop")
    _, record = GROUPS.draw(build.new_layout(), group, sized=sized)
    text = GROUPS.netlist(group, record, rows)
    assert ".subckt mos_mop D G S B" in text
    assert f"XMOP D G S B sg13_hv_pmos w={rows['MOP'].w:g}u l={rows['MOP'].l:g}u ng={rows['MOP'].nf} m=1" in text


def test_group_configuration_names_every_group(tmp_path):
    text = GROUPS.config(["pair_mn12", "mos_mop"])
    assert 'cells = ["pair_mn12", "mos_mop"]' in text
    assert 'layout = "build/groups/gds/{cell}.gds"' in text and 'parasitics = "rc"' in text


# CENTROID AND BALANCE OF THE GROUPS
def test_group_records_name_the_balanced_pairs():
    from laven.checks import __main__ as every_check

    records = every_check.group_records()
    assert records["pair_mn12"].balanced == [["INP:DA", "INN:DB"]]
    assert records["matched_mabp"].balanced == [["G:DA", "G:DB"]]
    assert records["mirror_mb3"].balanced == [["REF:A1", "REF:A2"]]
    assert records["cascode_mn36"].balanced == [["REF:B1", "REF:B2"], ["CASC:REF", "CASC:OUT"]]
    assert not getattr(records["mirror_mnm1"], "balanced", None)
    assert "rppd_ra" not in records


def test_groups_option_needs_only_fingers(capsys):
    from laven.checks import __main__ as every_check

    with pytest.raises(SystemExit):
        every_check.main(["--groups"])
    assert "--groups goes with --only-fingers" in capsys.readouterr().err
