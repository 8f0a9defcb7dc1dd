"""Layers, grid and rule values of the IHP SG13G2 kit, read from the kit at run time."""

import json
import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"
DBU = 0.001  # um per database unit


class KitError(RuntimeError):
    pass


def kit_root():
    return _kit_root(os.environ.get("PDK_ROOT"))


# Lookups are cached by the value of PDK_ROOT, so that a changed PDK_ROOT is read afresh while a
# repeated lookup touches no file. Failures are not cached and are checked again on the next call.
@lru_cache(maxsize=None)
def _kit_root(pdk_root):
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds " + KIT)
    root = Path(pdk_root) / KIT
    if not root.is_dir():
        raise KitError(f"the kit folder {root} does not exist (PDK_ROOT={pdk_root})")
    return root


def _kit_file(root, relative):
    path = root / relative
    if not path.is_file():
        raise KitError(f"the kit file {path} is missing")
    return path


@lru_cache(maxsize=None)
def _rule_table(root):
    path = _kit_file(root, RULE_TABLE)
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"the rule table {path} cannot be read: {error}") from None
    return table


@lru_cache(maxsize=None)
def _layer_table(root):
    path = _kit_file(root, LAYER_TABLE)
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise KitError(f"the layer table {path} cannot be read: {error}") from None
    table = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(number), int(datatype))
    return table


@lru_cache(maxsize=None)
def _rule(pdk_root, name):
    key = name.replace(".", "_")
    table = _rule_table(_kit_root(pdk_root))
    if key not in table:
        raise KitError(f"rule {name} is not in the kit's rule table {RULE_TABLE}")
    value = table[key]
    if not isinstance(value, (int, float)):
        raise KitError(f"rule {name} has no number in the kit's rule table: {value!r}")
    return value


@lru_cache(maxsize=None)
def _rule_nm(pdk_root, name):
    return round(_rule(pdk_root, name) / DBU)


@lru_cache(maxsize=None)
def _layer(pdk_root, key):
    table = _layer_table(_kit_root(pdk_root))
    if key not in table:
        raise KitError(f"layer {key} is not in the kit's layer table {LAYER_TABLE}")
    return table[key]


def rule(name):
    """A rule value in um (or um2, or a count) by its name in the layout rules, such as 'Cnt.a'."""
    return _rule(os.environ.get("PDK_ROOT"), name)


def rule_nm(name):
    """A length rule in database units (nm)."""
    return _rule_nm(os.environ.get("PDK_ROOT"), name)


def layer(name, purpose="drawing"):
    """The GDS (layer, datatype) of a kit layer, such as layer('Metal1', 'pin')."""
    return _layer(os.environ.get("PDK_ROOT"), f"{name}.{purpose}")


def grid_nm():
    return rule_nm("grid")
