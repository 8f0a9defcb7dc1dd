from pathlib import Path

import pytest

from laven import build, sizing, xschem

ROOT = Path(__file__).resolve().parent.parent
DESIGN = build.load_script("cells/laven_opamp/design.py", "laven_opamp_design")
SCHEMATIC = build.load_script("cells/laven_opamp/schematic.py", "laven_opamp_schematic")


@pytest.fixture(scope="module")
def rows():
    return sizing.size(DESIGN.BUDGET)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "laven_opamp.spice"
    return xschem.netlist(ROOT / "cells" / "laven_opamp", path)


def test_netlist_equals_the_sizing_table(rows, netlist):
    assert sizing.differences(netlist, rows) == []


def test_one_width_changed_is_caught(rows, netlist):
    line = next(line for line in netlist.splitlines() if line.startswith("XMN1 "))
    width = next(word for word in line.split() if word.startswith("w="))
    changed = netlist.replace(line, line.replace(width, "w=41u"))
    assert any(problem.startswith("MN1: w = 41u") for problem in sizing.differences(changed, rows))


def test_missing_and_extra_devices_are_caught(rows, netlist):
    line = next(line for line in netlist.splitlines() if line.startswith("XMOP "))
    problems = sizing.differences(netlist.replace(line, line.replace("XMOP ", "XMOQ ")), rows)
    assert "MOP: not in the netlist" in problems and "MOQ: in the netlist, not in the table" in problems


def test_committed_schematic_is_what_the_typer_writes(rows):
    expected = SCHEMATIC.text(DESIGN.sized(), DESIGN.drawn_passives(), DESIGN.TITLE)
    assert (ROOT / "cells" / "laven_opamp" / "laven_opamp.sch").read_text() == expected


def test_every_device_is_rated_for_the_gate_voltage(rows):
    for row in rows:
        assert row.l >= sizing.RATED_LENGTH[row.model], row.name


def test_no_ideal_element_and_no_m_on_a_subcircuit_of_ours(netlist):
    body = [line for line in netlist.splitlines() if line and line[0] not in "*." and not line.startswith("+")]
    assert all(line[0] in "Xx" for line in body)
    assert all(" m=1" in line or "m=" not in line for line in body)
