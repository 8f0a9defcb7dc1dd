import pytest

from laven import views, xschem

PORTS = [("IN", "in"), ("OUT", "out"), ("VSS", "inout")]
DEVICE = {"name": "MA", "model": "nmos", "w": 2.0, "l": 1.0, "nf": 2, "nets": {"d": "OUT", "g": "IN", "s": "VSS", "b": "VSS"}}


def test_committed_views_are_what_the_typer_writes():
    assert views.main([]) == 0


def test_typed_cell_netlists_with_its_ports_in_order(tmp_path):
    folder = tmp_path / "dut"
    folder.mkdir()
    (folder / "dut.sch").write_text(views.schematic("dut: one device", PORTS, [DEVICE]))
    (folder / "dut.sym").write_text(views.symbol(PORTS))
    text = xschem.netlist(folder, tmp_path / "dut.spice")
    assert xschem.subckt(text, "dut") == ["IN", "OUT", "VSS"]
    line = next(line for line in text.splitlines() if line.startswith("XMA "))
    assert line.split()[1:5] == ["OUT", "IN", "VSS", "VSS"] and "w=2u" in line and "ng=2" in line


@pytest.mark.parametrize("typer", [lambda ports: views.symbol(ports), lambda ports: views.schematic("x", ports, [])])
def test_unknown_direction_fails(typer):
    with pytest.raises(views.ViewError, match="port OUT: direction 'output' is unknown"):
        typer([("IN", "in"), ("OUT", "output")])


def test_unknown_device_kind_fails():
    with pytest.raises(views.ViewError, match="kind 'diode' is unknown"):
        views.schematic("x", PORTS, [dict(DEVICE, kind="diode")])
