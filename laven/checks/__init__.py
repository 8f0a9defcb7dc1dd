"""Own measurements of drawn cells: finger count, latch-up distance, wide-metal spacing, rings and centroids."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from laven import mos, tech

MODELS = set(mos.DEVICES.values())
CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
LABELLED = ("Metal1", "Metal2", "Metal3")


class CheckError(RuntimeError):
    pass


@dataclass
class Measurement:
    """One measured figure of a cell against its limit; value None means nothing in the cell is held to it."""

    cell: str
    rule: str
    value: float | None
    limit: float
    kind: str  # "max" or "min"
    where: tuple | None = None  # (x, y) in um
    note: str = ""

    @property
    def margin(self):
        if self.value is None:
            return None
        return self.limit - self.value if self.kind == "max" else self.value - self.limit

    @property
    def passed(self):
        return self.margin is None or self.margin >= -1e-9

    def line(self):
        if self.value is None:
            return f"{self.cell:16} {self.rule:8} not applicable: {self.note}"
        where = f" at ({self.where[0]:.3f}, {self.where[1]:.3f})" if self.where else ""
        verdict = "pass" if self.passed else "FAIL"
        text = (f"{self.cell:16} {self.rule:8} {verdict} {self.value:.3f} um against {self.kind} {self.limit:g} um, "
                f"margin {self.margin:+.3f} um{where}")
        return text + (f" ({self.note})" if self.note else "")


def load(path, cell=None):
    """(layout, cell) of a GDS file: the named cell, or its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read: {error}") from None
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise CheckError(f"{path} has no cell {cell}")
        return layout, found
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells; name the one to check")
    return layout, tops[0]


def region(cell, name, purpose="drawing"):
    """Every shape of a kit layer under `cell`, flattened and merged, in database units."""
    number, datatype = tech.layer(name, purpose)
    index = cell.layout().find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


# NETLISTS
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


def spice_number(text):
    """A SPICE number such as 614.11u, 1e-6 or 0.19p, in SI units; None when it is no finite number."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1)
    return value if math.isfinite(value) else None


@dataclass
class Instance:
    """One device line of a netlist, with its nets as written."""

    name: str
    drain: str
    gate: str
    source: str
    model: str
    multiplier: int
    parameters: dict = field(default_factory=dict)  # lower-case key to the text after =

    def size(self, key, path, zero=False):
        """A parameter in SI units; a missing, garbled or negative one fails, and so does zero unless allowed."""
        text = self.parameters.get(key)
        value = None if text is None else spice_number(text)
        if value is None or value < 0 or (value == 0 and not zero):
            raise CheckError(f"{path}: {self.name} has no number for {key} ({text!r})")
        return value


def base_net(name):
    """The net a piece of the "rc" extraction belongs to: D__label0xt3 is a piece of D."""
    return name.split("__", 1)[0]


def instances(path, cell):
    """Lines of the kit's HV devices in the subcircuit `cell` of a netlist, extracted or typed.

    The multiplier is the product of m, ng and nf, so a line of the extraction counts one finger
    and a schematic line its whole device.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    seen = False
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional or positional[-1] not in MODELS:
            continue
        if len(positional) != 5:
            raise CheckError(f"{path}: instance line with {len(positional) - 1} nets: {line.strip()!r}")
        drain, gate, source, _, model = positional
        parameters = {}
        multiplier = 1
        for word in words[1:]:
            if "=" not in word:
                continue
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
            if key.lower() in ("m", "ng", "nf"):
                if not re.fullmatch(r"\d+", value):
                    raise CheckError(f"{path}: {key} = {value!r} is not a whole number in {line.strip()!r}")
                multiplier *= int(value)
        found.append(Instance(words[0], drain, gate, source, model, multiplier, parameters))
    if not seen:
        raise CheckError(f"{path} has no subcircuit {cell}")
    return found


# CONNECTIVITY TRACE
def trace(layout, cell, diffusion=False):
    """(extractor, layers by name): nets of `cell` through poly, contacts and metals, named by the metal labels.

    With `diffusion`, Activ outside GatPoly is traced as well, joined to its contacts, as layer "diffusion".
    """
    iterator = kdb.RecursiveShapeIterator(layout, cell, [])
    extractor = kdb.LayoutToNetlist(iterator)
    layers = {}
    for name in CONDUCTORS + (("Activ",) if diffusion else ()):
        number, datatype = tech.layer(name)
        index = layout.find_layer(number, datatype)
        layers[name] = extractor.make_layer(index if index is not None else layout.layer(number, datatype), name)
    for name in LABELLED:
        number, datatype = tech.layer(name, "text")
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        label = extractor.make_text_layer(index, f"{name}_label")
        extractor.connect(layers[name], label)
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers[CONDUCTORS[-1]])
    if diffusion:
        layers["diffusion"] = layers.pop("Activ") - layers["GatPoly"]
        extractor.register(layers["diffusion"], "diffusion")
        extractor.connect(layers["diffusion"])
        extractor.connect(layers["diffusion"], layers["Cont"])
    extractor.extract_netlist()
    return extractor, layers
