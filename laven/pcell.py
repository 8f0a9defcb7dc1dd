"""Parameter limits of the kit's SG13_dev PCells, read from the kit at run time."""

import json
import math
import re
from functools import lru_cache

from laven import tech

PCELL_TABLE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([munpf]?)")


@lru_cache(maxsize=None)
def _table(root):
    path = tech.kit_root() / PCELL_TABLE
    if not path.is_file():
        raise tech.KitError(f"the kit file {path} is missing")
    try:
        table = json.loads(path.read_text())["techParams"]
    except (ValueError, KeyError, TypeError) as error:
        raise tech.KitError(f"the PCell table {path} cannot be read: {error}") from None
    if not isinstance(table, dict):
        raise tech.KitError(f"the PCell table {path} holds no parameters")
    return table


def value(name):
    """A PCell parameter in SI units by its name in the kit's PCell table, such as 'nmosHV_maxNG' or 'rppd_maxL'."""
    table = _table(str(tech.kit_root()))
    if name not in table:
        raise tech.KitError(f"PCell parameter {name} is not in the kit's PCell table {PCELL_TABLE}")
    text = str(table[name]).strip()
    found = VALUE.fullmatch(text)
    if not found or not math.isfinite(float(found.group(1))):
        raise tech.KitError(f"PCell parameter {name} has no number in the kit's PCell table: {text!r}")
    return float(found.group(1)) * SCALES[found.group(2)]


def length_nm(name):
    """A length limit of the PCells in nm, such as 'rppd_maxL'."""
    return round(value(name) * 1e9)


def count(name):
    """A count limit of the PCells, such as 'nmosHV_maxNG'."""
    number = value(name)
    if number != int(number):
        raise tech.KitError(f"PCell parameter {name} is no whole number: {number:g}")
    return int(number)
