"""Tests of doc/mos_peer.py on extracted netlists written by hand; neither KLayout nor signoff is run."""

import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from laven import build

DOC = build.load_script("doc/mos_peer.py", "mos_peer_doc")
CASE = Path(__file__).resolve().parent / "cases" / "mos_peer"
CELL = {"name": "grid_x", "device": "nmos", "w": 2.0, "l": 0.45, "nf": 2, "contacts": "one", "dummies": True}


def peer_folder(tmp_path):
    """The peer's netlist under the name that doc/mos_peer.py gives the peer of grid_x."""
    (tmp_path / "peer_x.spice").write_text((CASE / "peer_x.spice").read_text())
    return tmp_path


@pytest.mark.parametrize("text, value", [
    ("0.102p", 0.102e-12), ("57f", 57e-15), ("1.28u", 1.28e-6), ("3.4e-16", 3.4e-16), ("0", 0.0), ("2MEG", 2e6),
])
def test_spice_numbers(text, value):
    assert DOC.number(text) == pytest.approx(value)


def test_active_fingers_summed_and_dummy_skipped():
    found = DOC.summary(CASE / "grid_x.spice", "grid_x")
    assert found["nf"] == 2
    assert found["dummies"] == 1
    assert found["w"] == pytest.approx(1 + 1)
    assert found["l"] == pytest.approx(0.45)
    assert found["as"] == pytest.approx(0.19 + 0.102)  # X1 is written drain first, its S end is ad
    assert found["ad"] == pytest.approx(0.19 + 0.19)
    assert found["ps"] == pytest.approx(1.38 + 1.28)
    assert found["pd"] == pytest.approx(1.38 + 1.38)
    assert found["wiring_fF"] == pytest.approx(0.15 + 0.25 + 0.1)


def test_table_row_by_hand(tmp_path):
    table = DOC.rows([CELL], CASE, peer_folder(tmp_path))
    text = DOC.markdown(table, "1.6c", "2026-01-01")
    ours_as, peer_as = 0.19 + 0.102, 0.34 + 0.34
    wiring_ratio = (0.15 + 0.25 + 0.1) / (0.1 + 0.1)
    assert f"| {ours_as:.3f} / {peer_as:.3f} |" in text
    assert f"| 0.50 / 0.20 | {wiring_ratio:.2f} |" in text
    assert "signoff 1.6c on 2026-01-01" in text


@pytest.mark.parametrize("old, new, message", [
    ("w=1u l=0.45u pre_layout=0\nX2", "w=1x l=0.45u pre_layout=0\nX2", "no number in w=1x"),
    ("Cw1 G__a S__a 2.5e-16", "Cw1 G__a S__a", "not a capacitor"),
    ("Cw1 G__a S__a 2.5e-16", "Cw1 G__a S__a 2.5e-16x", "no number"),
    ("+ ps=1.38u w=1u", "+ w=1u", "gives no ps"),
    (".ends grid_x", "", "no .ends"),
    (".subckt grid_x", ".subckt grid_y", "holds no .subckt grid_x"),
    ("sg13_hv_nmos", "sg13_lv_nmos", "no active MOS finger"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    path = tmp_path / "grid_x.spice"
    path.write_text((CASE / "grid_x.spice").read_text().replace(old, new))
    with pytest.raises(DOC.RunError, match=message):
        DOC.summary(path, "grid_x")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DOC.RunError, match="missing"):
        DOC.summary(tmp_path / "grid_x.spice", "grid_x")


@pytest.mark.parametrize("garbled", [False, True])
def test_main_exits_with_message(tmp_path, monkeypatch, capsys, garbled):
    if garbled:
        (tmp_path / "grid_x.spice").write_text((CASE / "grid_x.spice").read_text().replace(".ends grid_x", ""))
    monkeypatch.setattr(DOC, "load_grid", lambda: SimpleNamespace(cells=lambda: [CELL]))
    for step in ("draw_ours", "draw_peers", "extract"):
        monkeypatch.setattr(DOC, step, lambda *arguments: None)
    monkeypatch.setattr(DOC, "EXTRACTED", tmp_path)
    monkeypatch.setattr(DOC, "PEER_EXTRACTED", peer_folder(tmp_path))
    monkeypatch.setattr(DOC, "TARGET", tmp_path / "mos_peer.md")
    assert DOC.main() == 1
    error = capsys.readouterr().err
    assert error.startswith("mos_peer: ")
    assert ("no .ends" if garbled else "missing") in error
    assert not (tmp_path / "mos_peer.md").exists()


def test_peer_configuration_joins_the_pieces():
    settings = tomllib.loads(DOC.peer_config([CELL]))
    assert settings["library"]["cells"] == ["peer_x"]
    assert settings["library"]["joined"] == ["D", "G", "S"]
    assert settings["library"]["parasitics"] == "rc"
