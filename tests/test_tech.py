import json
import os
import re
import shutil
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from laven import tech


def kit_file(relative):
    return Path(os.environ["PDK_ROOT"]) / tech.KIT / relative


def fake_kit(tmp_path, monkeypatch):
    kit = tmp_path / tech.KIT
    kit.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return kit


# MISSING NAMES
def test_unknown_rule():
    with pytest.raises(tech.KitError, match=r"Nope\.x"):
        tech.rule("Nope.x")


def test_unknown_layer():
    with pytest.raises(tech.KitError, match=r"Nope\.drawing"):
        tech.layer("Nope")


# KIT LOCATION
def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        tech.rule("Cnt.a")


def test_pdk_root_empty(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match=f"{tech.KIT} does not exist"):
        tech.rule("Cnt.a")


def test_wrong_kit(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match=f"{tech.KIT} does not exist"):
        tech.layer("Metal1")



# CACHED LOOKUPS
def kit_copy(tmp_path):
    kit = tmp_path / tech.KIT
    for relative in (tech.RULE_TABLE, tech.LAYER_TABLE):
        (kit / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit_file(relative), kit / relative)
    return kit


def test_changed_pdk_root_seen(tmp_path, monkeypatch):
    kit = kit_copy(tmp_path)
    table = json.loads((kit / tech.RULE_TABLE).read_text())
    table["drc_rules"]["Cnt_a"] += 1
    (kit / tech.RULE_TABLE).write_text(json.dumps(table))

    kept = tech.rule("Cnt.a")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert tech.kit_root() == kit
    assert tech.rule("Cnt.a") == kept + 1
    assert tech.rule_nm("Cnt.a") == round((kept + 1) * 1000)
    monkeypatch.undo()
    assert tech.rule("Cnt.a") == kept


def test_pdk_root_without_kit_after_lookup(tmp_path, monkeypatch):
    assert tech.layer("Metal1") and tech.rule("Cnt.a") > 0
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match=f"{tech.KIT} does not exist"):
        tech.layer("Metal1")
    with pytest.raises(tech.KitError, match=f"{tech.KIT} does not exist"):
        tech.rule_nm("Cnt.a")


# KIT FILES
def test_rule_table_missing(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(tech.KitError, match=re.escape(f"{Path(tech.RULE_TABLE).name} is missing")):
        tech.rule("Cnt.a")


def test_layer_table_missing(tmp_path, monkeypatch):
    rules = kit_file(tech.RULE_TABLE)
    kit = fake_kit(tmp_path, monkeypatch)
    copy = kit / tech.RULE_TABLE
    copy.parent.mkdir(parents=True)
    shutil.copy(rules, copy)

    assert tech.rule("Cnt.a") > 0
    with pytest.raises(tech.KitError, match=re.escape(f"{Path(tech.LAYER_TABLE).name} is missing")):
        tech.layer("Metal1")


@pytest.mark.parametrize("text", ["not a rule table\n", "[]\n", '{"other": {}}\n'])
def test_rule_table_garbled(tmp_path, monkeypatch, text):
    kit = fake_kit(tmp_path, monkeypatch)
    table = kit / tech.RULE_TABLE
    table.parent.mkdir(parents=True)
    table.write_text(text)
    with pytest.raises(tech.KitError, match="cannot be read"):
        tech.rule("Cnt.a")


def test_rule_without_number():
    with pytest.raises(tech.KitError, match=r"LBE\.h has no number"):
        tech.rule("LBE.h")


# VALUES FROM THE KIT
def test_rule_value():
    table = json.loads(kit_file(tech.RULE_TABLE).read_text())["drc_rules"]
    assert tech.rule("Cnt.a") == table["Cnt_a"]
    assert tech.rule_nm("Cnt.a") == round(table["Cnt_a"] * 1000)
    assert tech.grid_nm() == round(table["grid"] * 1000)


def test_layer_value():
    root = ElementTree.parse(kit_file(tech.LAYER_TABLE)).getroot()
    sources = {entry.findtext("name"): entry.findtext("source") for entry in root.iter("properties")}
    number, datatype = sources["Metal1.pin"].split("@")[0].split("/")

    pin = tech.layer("Metal1", "pin")
    assert isinstance(pin, tuple)
    assert pin == (int(number), int(datatype))
