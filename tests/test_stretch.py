import json
from pathlib import Path

import pytest

from laven import stretch
from laven.stretch import StretchError

CASES = Path(__file__).resolve().parent / "cases" / "stretch"
REPORT = CASES / "report.json"
PENDING = CASES / "pending"


def report(tmp_path, notes, name="block"):
    """A report.json of a run named `name` whose spec check carries `notes`."""
    folder = tmp_path / name
    folder.mkdir()
    path = folder / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {"status": "open", "items": [], "notes": notes}}}))
    return path


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"laven:stretch:{row} a reason\n" for row in rows))
    return path


def test_every_open_row_listed_passes():
    assert stretch.main([str(REPORT), "--pending", str(PENDING)]) == 0


def test_states_are_read_from_the_notes():
    found = stretch.states(REPORT)
    assert {row: state for row, (state, _) in found.items()} == {
        "offset_sigma": "met", "cmrr": "missed", "area": "not measured", "psrr_vss": "measured"}
    assert found["cmrr"][1].startswith("63.3267 dB (at least 70)")


def test_a_miss_not_listed_fails(tmp_path):
    lines, failures = stretch.compare({"block": stretch.states(REPORT)}, {"area": ""})
    assert failures == 1
    assert any("cmrr" in line and "FAIL not listed" in line for line in lines)


def test_a_row_not_measured_must_be_listed(tmp_path):
    _, failures = stretch.compare({"block": stretch.states(REPORT)}, {"cmrr": ""})
    assert failures == 1


def test_a_listed_row_that_is_met_fails(tmp_path):
    path = pending(tmp_path, "cmrr", "area", "offset_sigma")
    assert stretch.main([str(REPORT), "--pending", str(path)]) == 1


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_a_row_missed_in_one_run_and_met_in_another_stays_listed(tmp_path, order):
    notes = {"first": ["stretch row area, missed: 41000 um2 (at most 40000) at tt"],
             "second": ["stretch row area, met: 39000 um2 (at most 40000) at tt"]}
    reports = [str(report(tmp_path, notes[name], name)) for name in order]
    assert stretch.main(reports + ["--pending", str(pending(tmp_path, "area"))]) == 0
    assert stretch.main(reports + ["--pending", str(tmp_path / "none")]) == 1


def test_an_unread_stretch_note_fails(tmp_path):
    path = report(tmp_path, ["stretch row cmrr, waived: 63 dB"])
    with pytest.raises(StretchError, match="cannot be read"):
        stretch.states(path)


@pytest.mark.parametrize("text", ["not json", json.dumps({"checks": {}}), json.dumps([1, 2])])
def test_a_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(StretchError, match="no spec check"):
        stretch.states(path)


def test_a_missing_report_or_pending_list_fails(tmp_path):
    assert stretch.main([str(tmp_path / "report.json"), "--pending", str(PENDING)]) == 1
    assert stretch.main([str(REPORT), "--pending", str(tmp_path / "pending")]) == 1


def test_a_wildcard_stretch_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("laven:stretch:* every stretch row\n")
    with pytest.raises(StretchError, match="names no single stretch row"):
        stretch.listed(path)
