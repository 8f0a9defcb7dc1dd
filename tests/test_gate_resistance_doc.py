from pathlib import Path
from types import SimpleNamespace

import pytest

from laven import build, noise

DOC = build.load_script("doc/gate_resistance.py", "gate_resistance_doc")
CASE = Path(__file__).resolve().parent / "cases" / "gate_resistance"


@pytest.mark.parametrize("cell, ohms", [
    ("series", 10 + 5),
    ("parallel", 10 * 40 / (10 + 40)),
    ("dummy", 10),
])
def test_network_reduces_by_hand(cell, ohms):
    assert DOC.extracted_gate_resistance(CASE / f"{cell}.spice", cell) == pytest.approx(ohms)


def test_unequal_fingers_in_both_orders(tmp_path):
    lines = (CASE / "unequal.spice").read_text().splitlines()
    body = [" ".join([words[0], words[2], words[1], *words[3:]]) if words[0].startswith("Rw") else line
            for line, words in ((line, line.split()) for line in lines[2:-1])]
    (tmp_path / "unequal.spice").write_text("\n".join(lines[:2] + body[::-1] + lines[-1:]) + "\n")
    for folder in (CASE, tmp_path):
        assert DOC.extracted_gate_resistance(folder / "unequal.spice", "unequal") == pytest.approx(2 + 10 * 40 / 50)


@pytest.mark.parametrize("old, new, message", [
    ("Rw1 G__middle G__gate 5", "Rw1 G__middle G__gate", "no number"),
    ("Rw1 G__middle G__gate 5", "Rw1 G__middle G__gate five", "no number"),
    ("Rw0 G G__middle", "Rw0 G__loose G__middle", "reaches no device gate"),
    (".ends series", "", "no .ends"),
])
def test_broken_extraction_fails(tmp_path, old, new, message):
    path = tmp_path / "series.spice"
    path.write_text((CASE / "series.spice").read_text().replace(old, new))
    with pytest.raises(DOC.RunError, match=message):
        DOC.extracted_gate_resistance(path, "series")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(DOC.RunError, match="missing"):
        DOC.extracted_gate_resistance(tmp_path / "grid_n01.spice", "grid_n01")


def test_markdown_row():
    record = SimpleNamespace(name="grid_n07", device="nmos", finger_width=10.0, l=0.45, nf=1, contacts="two")
    row = {"record": record, "hand": noise.GateResistance(12.96, 7.5, 0.09), "formula": 74.26, "rg": 72.61,
           "extracted": 8.53}
    text = DOC.markdown([row], "1.6c", "2026-01-01")
    assert "| grid_n07 | nmos | 10 | 0.45 | 1 | two-ended | 12.96 | 7.50 | 0.09 | 20.55 | 74.26 | 72.61 | 8.53 |" \
        in text
    assert text.endswith("(signoff 1.6c) of 2026-01-01, typed by doc/gate_resistance.py.\n")
