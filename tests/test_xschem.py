"""Netlists of the six laven_cells schematics by xschem, checked against the cell table."""

import shutil

import pytest

from laven import xschem

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# CELL TABLE, pins in order and devices as drain gate source body model w ng
CELLS = {
    "pair_n": ("INP INN DA DB TAIL VSS", {
        "XMA": ("DA INP TAIL VSS", NMOS, "8u", "4"),
        "XMB": ("DB INN TAIL VSS", NMOS, "8u", "4"),
    }),
    "pair_p": ("INP INN DA DB TAIL VDD", {
        "XMA": ("DA INP TAIL VDD", PMOS, "8u", "4"),
        "XMB": ("DB INN TAIL VDD", PMOS, "8u", "4"),
    }),
    "mirror_n": ("REF OUT VSS", {
        "XMR": ("REF REF VSS VSS", NMOS, "4u", "2"),
        "XMO": ("OUT REF VSS VSS", NMOS, "16u", "8"),
    }),
    "mirror_p": ("REF OUT VDD", {
        "XMR": ("REF REF VDD VDD", PMOS, "8u", "4"),
        "XMO": ("OUT REF VDD VDD", PMOS, "8u", "4"),
    }),
    "cascode_n": ("REF OUT CASC VSS", {
        "XMR": ("XR REF VSS VSS", NMOS, "4u", "2"),
        "XMO": ("XO REF VSS VSS", NMOS, "8u", "4"),
        "XMCR": ("REF CASC XR VSS", NMOS, "4u", "2"),
        "XMCO": ("OUT CASC XO VSS", NMOS, "8u", "4"),
    }),
    "cascode_p": ("REF OUT CASC VDD", {
        "XMR": ("XR REF VDD VDD", PMOS, "8u", "4"),
        "XMO": ("XO REF VDD VDD", PMOS, "8u", "4"),
        "XMCR": ("REF CASC XR VDD", PMOS, "8u", "4"),
        "XMCO": ("OUT CASC XO VDD", PMOS, "8u", "4"),
    }),
}


def devices(text, cell):
    """Each device line inside `.subckt cell`, by instance name: (nets, model, parameters)."""
    found = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] not in "*.":
            parameters = dict(word.split("=", 1) for word in words[6:])
            found[words[0]] = (" ".join(words[1:5]), words[5], parameters)
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_cell_netlist_matches_the_table(cell, tmp_path):
    pins, table = CELLS[cell]
    text = xschem.netlist(xschem.CELLS / cell, tmp_path / f"{cell}.spice")

    assert xschem.subckt(text, cell) == pins.split()

    found = devices(text, cell)
    assert sorted(found) == sorted(table)
    for name, (nets, model, width, fingers) in table.items():
        assert found[name] == (nets, model, {"w": width, "l": "1u", "ng": fingers, "m": "1"}), name


def test_all_cells_in_one_call(tmp_path):
    paths = xschem.netlist_all(list(CELLS), tmp_path)
    assert [path.name for path in paths] == [f"{cell}.spice" for cell in CELLS]
    assert all(path.is_file() for path in paths)


def test_missing_schematic_fails(tmp_path):
    folder = tmp_path / "pair_n"
    folder.mkdir()
    shutil.copy(xschem.CELLS / "pair_n" / "pair_n.sym", folder)
    with pytest.raises(xschem.XschemError, match="schematic .*pair_n.sch is missing"):
        xschem.netlist(folder, tmp_path / "pair_n.spice")


def test_missing_kit_symbol_fails(tmp_path):
    folder = tmp_path / "pair_n"
    folder.mkdir()
    shutil.copy(xschem.CELLS / "pair_n" / "pair_n.sym", folder)
    text = (xschem.CELLS / "pair_n" / "pair_n.sch").read_text()
    (folder / "pair_n.sch").write_text(text.replace("sg13_hv_nmos.sym} 400", "sg13_hv_nmoz.sym} 400"))
    with pytest.raises(xschem.XschemError, match="exited .*sg13_hv_nmoz"):
        xschem.netlist(folder, tmp_path / "pair_n.spice")


def test_cut_netlist_fails():
    with pytest.raises(xschem.XschemError, match="cut off"):
        xschem.subckt(".subckt pair_n INP INN\nXMA DA INP TAIL VSS sg13_hv_nmos\n", "pair_n")
    with pytest.raises(xschem.XschemError, match="no .subckt"):
        xschem.subckt("XMA DA INP TAIL VSS sg13_hv_nmos\n.ends\n", "pair_n")


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(xschem.XschemError, match="not on PATH"):
        xschem.netlist(xschem.CELLS / "pair_n", tmp_path / "pair_n.spice")
