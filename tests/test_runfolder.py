import json

import pytest

from laven import runfolder


def test_report_and_its_day_are_read(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"version": "1", "verdict": "OPEN"}))
    report, made = runfolder.read_report(tmp_path, "signoff run x")
    assert report["verdict"] == "OPEN"
    assert len(made) == 10 and made[4] == "-"


def test_missing_folder_names_the_command(tmp_path):
    with pytest.raises(runfolder.RunError, match="signoff run x"):
        runfolder.read_report(tmp_path / "absent", "signoff run x")


def test_missing_garbled_or_short_report_fails(tmp_path):
    with pytest.raises(runfolder.RunError, match="missing"):
        runfolder.read_report(tmp_path, "c")
    (tmp_path / "report.json").write_text("{\"version\": ")
    with pytest.raises(runfolder.RunError, match="cannot be read"):
        runfolder.read_report(tmp_path, "c")
    (tmp_path / "report.json").write_text(json.dumps({"version": "1"}))
    with pytest.raises(runfolder.RunError, match="no verdict"):
        runfolder.read_report(tmp_path, "c")
    with pytest.raises(runfolder.RunError, match="no figures"):
        runfolder.read_report(tmp_path, "c", ("version", "figures"))
