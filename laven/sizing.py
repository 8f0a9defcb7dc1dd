"""gm/ID tables of the sg13_hv devices from ngspice, and the sizing step of the amplifier's device budget."""

import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from laven import mos, noise, spice, tech

# SWEEP
SWEEP_WIDTH = 10.0  # um, one finger
GATE_START = 0.2  # V, |Vgs|
GATE_STOP = 2.0
GATE_STEP = 0.005
SWEEP_FILE = "sweep.txt"
PSP_VALUES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss", "lp_thesat")

# REGIONS, gm/ID in 1/V
WEAK_ABOVE = 20.0
STRONG_BELOW = 10.0

# SIZING
RATED_LENGTH = {"nmos": 0.6, "pmos": 0.5}  # um, process specification for the gate at 3.3 V
MAX_FINGERS = 200
GATE_NOISE_SHARE = 0.1
NOISE_CONTACTS = "two"
LONG_CHANNEL_GAMMA = 2.0 / 3.0

SWEEP_CACHE = {}


class SizingError(ValueError):
    pass


def corner_label(device, length, process, temp):
    return f"{mos.DEVICES.get(device, device)} L = {length:g} um at {process}, {temp:g} C"


# TABLE
@dataclass
class Table:
    """Figures of one device at W = 10 um, nf = 1, in order of rising |Vgs|; ID/W in A/m, fT in Hz."""

    device: str
    length: float
    process: str
    temp: float
    drain: float
    gate: np.ndarray
    overdrive: np.ndarray
    gm_id: np.ndarray
    density: np.ndarray
    gds_id: np.ndarray
    ft: np.ndarray
    vdsat: np.ndarray
    thesat: float

    @property
    def label(self):
        return corner_label(self.device, self.length, self.process, self.temp)

    def monotonic(self):
        """Indices from the gm/ID peak towards strong inversion while gm/ID keeps falling, in order of rising gm/ID."""
        peak = int(np.argmax(self.gm_id))
        end = peak + 1
        while end < len(self.gm_id) and self.gm_id[end] < self.gm_id[end - 1]:
            end += 1
        return np.arange(end - 1, peak - 1, -1)

    def span(self):
        part = self.monotonic()
        return float(self.gm_id[part[0]]), float(self.gm_id[part[-1]])


def sweep_deck(device, length, drain):
    sign = -1 if device == "pmos" else 1
    vectors = " ".join(psp_vector(device, name) for name in PSP_VALUES)
    return (f"* gm/ID sweep of {mos.DEVICES[device]}, W = {SWEEP_WIDTH:g} um, L = {length:g} um, |Vds| = {drain:g} V\n"
            f"VG g 0 0\n"
            f"VD d 0 {sign * drain:g}\n"
            f"Xdut d g 0 0 {mos.DEVICES[device]} w={SWEEP_WIDTH:g}u l={length:g}u ng=1\n"
            f".control\n"
            f"save {vectors}\n"
            f"dc VG {sign * GATE_START:g} {sign * GATE_STOP:g} {sign * GATE_STEP:g}\n"
            f"set wr_singlescale\n"
            f"set wr_vecnames\n"
            f"option numdgt=8\n"
            f"wrdata {SWEEP_FILE} {vectors}\n"
            f".endc\n"
            f".end\n")


def psp_vector(device, name):
    return f"@n.xdut.n{mos.DEVICES[device]}[{name}]"


def read_sweep(text, output, device, length, process="tt", temp=27, drain=1.0):
    """A Table from the wrdata text of a sweep and ngspice's output; anything missing or garbled raises SizingError."""
    label = corner_label(device, length, process, temp)
    failures = spice.errors(output or "")
    if failures:
        raise SizingError(f"the sweep of {label} failed: {failures[0]}")

    lines = [line.split() for line in (text or "").splitlines() if line.strip()]
    if len(lines) < 2:
        raise SizingError(f"the sweep of {label} has no points")
    expected = [psp_vector(device, name) for name in PSP_VALUES]
    if lines[0][1:] != expected:
        raise SizingError(f"the sweep of {label} has the columns {' '.join(lines[0])}, not {' '.join(expected)}")

    for number, line in enumerate(lines[1:], start=1):
        if len(line) != len(expected) + 1:
            raise SizingError(f"the sweep of {label} has {len(line)} values at point {number}, "
                              f"not {len(expected) + 1}")
    try:
        points = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise SizingError(f"the sweep of {label} has a point that is not a row of numbers") from None
    if not np.all(np.isfinite(points)):
        row = int(np.argmax(~np.all(np.isfinite(points), axis=1)))
        raise SizingError(f"the sweep of {label} has a value that is not finite at |Vgs| = {abs(points[row, 0]):g} V")

    points = points[np.argsort(np.abs(points[:, 0]))]
    gate = np.abs(points[:, 0])
    if gate[0] > GATE_START + GATE_STEP / 2 or gate[-1] < GATE_STOP - GATE_STEP / 2:
        raise SizingError(f"the sweep of {label} runs from {gate[0]:g} to {gate[-1]:g} V, "
                          f"not {GATE_START:g} to {GATE_STOP:g} V")
    ids, gm, gds, cgg, cgsol, cgdol, vth, vdss, thesat = (points[:, column + 1] for column in range(len(PSP_VALUES)))
    ids, vth, vdss = np.abs(ids), np.abs(vth), np.abs(vdss)
    if np.any(ids <= 0) or np.any(gm <= 0):
        raise SizingError(f"the sweep of {label} has a drain current or gm of zero or below")

    # PSP's cgg leaves out the overlaps; with them, fT is PSP's own fug
    capacitance = cgg + cgsol + cgdol
    return Table(device, float(length), process, float(temp), float(drain),
                 gate=gate,
                 overdrive=gate - vth,
                 gm_id=gm / ids,
                 density=ids / (SWEEP_WIDTH * 1e-6),
                 gds_id=gds / ids,
                 ft=gm / (2 * math.pi * capacitance),
                 vdsat=vdss,
                 thesat=float(thesat[0]))


def sweep(device, length, process="tt", temp=27, drain=1.0, folder=None):
    """The table of one device from one ngspice run, kept in SWEEP_CACHE per device, L, corner and drain."""
    if device not in mos.DEVICES:
        raise SizingError(f"device {device!r} is unknown; the legal devices are {', '.join(mos.DEVICES)}")
    key = (device, float(length), process, float(temp), float(drain))
    if key in SWEEP_CACHE:
        return SWEEP_CACHE[key]

    label = corner_label(device, length, process, temp)
    with tempfile.TemporaryDirectory(prefix="laven_sweep_") as scratch:
        run_folder = Path(folder or scratch) / f"{device}_l{length:g}_{process}_{temp:g}"
        try:
            output = spice.run(sweep_deck(device, length, drain), run_folder, process=process, temp=temp)
        except (spice.SpiceError, tech.KitError) as error:
            raise SizingError(f"the sweep of {label} did not run: {error}") from None
        path = run_folder / SWEEP_FILE
        text = path.read_text() if path.is_file() else ""
        table = read_sweep(text, output, device, length, process, temp, drain)

    SWEEP_CACHE[key] = table
    return table


def tables(devices_and_lengths, corners=(("tt", 27),), drain=1.0, folder=None):
    """Every table a design needs, keyed by (device, L, process, temp)."""
    found = {}
    for device, length in devices_and_lengths:
        for process, temp in corners:
            found[(device, float(length), process, float(temp))] = sweep(device, length, process, temp, drain, folder)
    return found


# LOOKUPS
def at_gm_id(table, gm_id, values, logarithmic=False):
    low, high = table.span()
    if not low <= gm_id <= high:
        raise SizingError(f"gm/ID = {gm_id:g} /V is outside the range {low:.3g} to {high:.3g} /V "
                          f"of the {table.label} table")
    part = table.monotonic()
    if logarithmic:
        return float(np.exp(np.interp(gm_id, table.gm_id[part], np.log(values[part]))))
    return float(np.interp(gm_id, table.gm_id[part], values[part]))


def density(table, gm_id):
    """ID/W in A/m; interpolated in log(ID/W), which is near linear in gm/ID in weak inversion."""
    return at_gm_id(table, gm_id, table.density, logarithmic=True)


def vdsat(table, gm_id):
    return at_gm_id(table, gm_id, table.vdsat)


def overdrive(table, gm_id):
    return at_gm_id(table, gm_id, table.overdrive)


def region(gm_id):
    if gm_id > WEAK_ABOVE:
        return "weak"
    if gm_id < STRONG_BELOW:
        return "strong"
    return "moderate"


# BUDGET
@dataclass
class Budget:
    """One device of the budget, sized by exactly one of current with gm_id, ratio or width.

    A ratio entry takes the L of the device it copies; a current given with it is the device's own
    where it differs from the copy's, as in the K device of a beta multiplier. startup allows a
    length below the rated one.
    """

    name: str
    role: str
    model: str
    nets: tuple
    l: float = None
    current: float = None
    gm_id: float = None
    ratio: tuple = None
    width: float = None
    fingers: str = None
    startup: bool = False
    step: int = 1  # the finger count is a whole multiple of step
    unit: bool = False  # a ratio entry drawn as k times the other's fingers, of the other's finger width

    def __post_init__(self):
        if self.model not in mos.DEVICES:
            raise SizingError(f"{self.name}: model {self.model!r} is unknown; "
                              f"the legal ones are {', '.join(mos.DEVICES)}")
        if len(self.nets) != 4:
            raise SizingError(f"{self.name}: nets must be (d, g, s, b), not {self.nets!r}")
        carried = self.ratio is not None and self.current is not None and self.gm_id is None
        ways = [(self.current is not None or self.gm_id is not None) and not carried, self.ratio is not None,
                self.width is not None]
        if sum(ways) != 1:
            raise SizingError(f"{self.name}: give exactly one of current with gm_id, ratio or width")
        if ways[0] and (self.current is None or self.gm_id is None):
            raise SizingError(f"{self.name}: current and gm_id go together")
        if ways[0] and (self.current <= 0 or self.gm_id <= 0):
            raise SizingError(f"{self.name}: current and gm_id must be positive")
        if ways[1] and (len(self.ratio) != 2 or not self.ratio[1] > 0):
            raise SizingError(f"{self.name}: ratio must be (other name, k) with k positive, not {self.ratio!r}")
        if ways[2] and not self.width > 0:
            raise SizingError(f"{self.name}: width must be positive")
        if self.l is None and not ways[1]:
            raise SizingError(f"{self.name}: L is missing")
        if self.fingers not in (None, "noise"):
            raise SizingError(f"{self.name}: fingers {self.fingers!r} is unknown; give 'noise' or leave it out")
        if isinstance(self.step, bool) or not isinstance(self.step, int) or self.step < 1:
            raise SizingError(f"{self.name}: step = {self.step!r} is illegal; the finger step is a whole number of 1 or more")
        if self.unit and not ways[1]:
            raise SizingError(f"{self.name}: unit fingers need a ratio to copy")


@dataclass
class Row:
    name: str
    role: str
    model: str
    nets: tuple
    w: float
    l: float
    nf: int
    current: float = None
    gm_id: float = None
    vdsat: float = None
    region: str = None
    gate_share: float = None


def grid_up(value_nm):
    grid = tech.grid_nm()
    return -(-math.ceil(value_nm - 1e-6) // grid) * grid


def plain_fingers(name, w_nm, step=1):
    """The least nf, a multiple of step, that keeps the finger at or under the model's widest; W is raised so W/nf lands on the grid."""
    low, high = mos.FINGER_WIDTH_NM
    nf = -(-w_nm // high)
    nf = -(-nf // step) * step
    if w_nm < low * nf:
        raise SizingError(f"{name}: W = {um(w_nm / 1000)} um is below the narrowest finger "
                          f"of {low / 1000:g} um at nf = {nf}")
    if nf > MAX_FINGERS:
        raise SizingError(f"{name}: W = {um(w_nm / 1000)} um needs fingers wider than {high / 1000:g} um "
                          f"even at nf = {MAX_FINGERS}")
    return nf, nf * grid_up(w_nm / nf)


def unit_fingers(entry, other):
    """(nf, W nm) of a copy drawn as k times the fingers of `other`, each of its finger width."""
    k = entry.ratio[1]
    nf = round(k * other.nf)
    if nf < 1 or abs(k * other.nf - nf) > 1e-9:
        raise SizingError(f"{entry.name}: {k:g} times the {other.nf} fingers of {other.name} is not a whole number of "
                          f"unit fingers")
    if nf % entry.step:
        raise SizingError(f"{entry.name}: {nf} unit fingers are not a multiple of its step {entry.step}")
    return nf, nf * round(other.w * 1000) // other.nf


def noise_fingers(name, model, w_nm, l, gm, gdo, gamma_value, candidates=None, step=1):
    """The least nf of the candidates, a multiple of step, whose gate-resistance noise stays under GATE_NOISE_SHARE; (nf, W nm, share)."""
    high = mos.FINGER_WIDTH_NM[1]
    if candidates is None:
        candidates = range(-(-w_nm // high), MAX_FINGERS + 1)
    for nf in sorted(nf for nf in set(candidates) if nf % step == 0):
        fingered = nf * grid_up(w_nm / nf)
        try:
            _, share = noise.choose_fingers(model, fingered / 1000, l, gm, gdo, gamma_value,
                                            contacts=NOISE_CONTACTS, share=GATE_NOISE_SHARE, candidates=[nf])
        except noise.NoiseError:
            continue
        return nf, fingered, share
    raise SizingError(f"{name}: no finger count up to {MAX_FINGERS} of W = {um(w_nm / 1000)} um, L = {l:g} um "
                      f"keeps its gate-resistance noise under {GATE_NOISE_SHARE:g} of the channel noise")


def channel_gamma(model, table, gm_id, l):
    """gamma of laven.noise at the device's overdrive, with THESAT from the same sweep.

    At or below zero overdrive the model does not apply, and its limit as the overdrive falls to zero, 2/3, is taken.
    """
    drive = overdrive(table, gm_id)
    if drive <= 0:
        return LONG_CHANNEL_GAMMA
    mu0, vsat = noise.velocity_saturation(model, l, table.thesat)
    return noise.gamma(drive, l, mu0, vsat)


def resolve_order(budget):
    """Budget entries in an order where every ratio entry follows the device it copies."""
    by_name = {}
    for entry in budget:
        if entry.name in by_name:
            raise SizingError(f"{entry.name}: the name is used twice")
        by_name[entry.name] = entry
    for entry in budget:
        if entry.ratio is not None and entry.ratio[0] not in by_name:
            raise SizingError(f"{entry.name}: copies {entry.ratio[0]!r}, which is not in the budget")

    order, placed, waiting = [], set(), list(budget)
    while waiting:
        ready = [entry for entry in waiting if entry.ratio is None or entry.ratio[0] in placed]
        if not ready:
            raise SizingError(f"ratio cycle: {' -> '.join(cycle(waiting[0], by_name))}")
        order += ready
        placed.update(entry.name for entry in ready)
        waiting = [entry for entry in waiting if entry.name not in placed]
    return order


def cycle(entry, by_name):
    path = [entry.name]
    while True:
        entry = by_name[entry.ratio[0]]
        if entry.name in path:
            return path[path.index(entry.name):] + [entry.name]
        path.append(entry.name)


def tt_table(model, l):
    return sweep(model, l)


def size(budget, table_lookup=tt_table):
    """Rows of the sized devices in budget order; table_lookup(model, L) gives the tt table."""
    rows = {}
    for entry in resolve_order(budget):
        rows[entry.name] = size_entry(entry, rows, table_lookup)
    return [rows[entry.name] for entry in budget]


def size_entry(entry, rows, table_lookup):
    name, l = entry.name, entry.l
    current = gm_id = drain_saturation = table = other = None

    if entry.gm_id is not None:
        table = table_lookup(entry.model, l)
        current, gm_id = entry.current, entry.gm_id
        try:
            w_nm = grid_up(current / density(table, gm_id) * 1e9)
            drain_saturation = vdsat(table, gm_id)
        except SizingError as error:
            raise SizingError(f"{name}: {error}") from None
    elif entry.ratio is not None:
        other, k = rows[entry.ratio[0]], entry.ratio[1]
        if other.model != entry.model:
            raise SizingError(f"{name}: copies {other.name}, a {other.model}, but is a {entry.model}")
        if l is not None and abs(l - other.l) > 1e-9:
            raise SizingError(f"{name}: L = {l:g} um differs from the {other.l:g} um of {other.name}, which it copies")
        l = other.l
        w_nm = grid_up(k * other.w * 1000)
        gm_id, drain_saturation = other.gm_id, other.vdsat
        if entry.current is not None:
            current = entry.current
        elif other.current is not None:
            current = k * other.current
    else:
        w_nm = grid_up(entry.width * 1000)

    if l < RATED_LENGTH[entry.model] and not entry.startup:
        raise SizingError(f"{name}: L = {l:g} um is below the rated {RATED_LENGTH[entry.model]:g} um "
                          f"of an amplifier {entry.model}")

    share = None
    if entry.fingers == "noise":
        if gm_id is None or current is None:
            raise SizingError(f"{name}: noise fingers need a current and gm/ID")
        if table is None:
            table = table_lookup(entry.model, l)
        gamma_value = channel_gamma(entry.model, table, gm_id, l)
        # gdo taken as gm, which is at most gdo, so the share errs high
        gm = gm_id * current
        nf, w_nm, share = noise_fingers(name, entry.model, w_nm, l, gm, gm, gamma_value, step=entry.step)
    elif entry.unit:
        nf, w_nm = unit_fingers(entry, other)
    else:
        nf, w_nm = plain_fingers(name, w_nm, entry.step)

    if other is not None and current is not None and entry.current is None:
        # drawn ratio of the widths
        current = other.current * w_nm / (other.w * 1000)

    try:
        mos.validate(entry.model, w_nm / 1000, l, nf)
    except mos.MosError as error:
        raise SizingError(f"{name}: {error}") from None
    return Row(name, entry.role, entry.model, tuple(entry.nets), w_nm / 1000, l, nf, current, gm_id,
               drain_saturation, region(gm_id) if gm_id is not None else None, share)


# OUTPUT
def number(value, scale=1.0, digits=3):
    return "-" if value is None else f"{value * scale:.{digits}g}"


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def format_table(rows):
    head = ("device", "role", "W (um)", "L (um)", "nf", "ID (uA)", "gm/ID (1/V)", "Vdsat (mV)", "region",
            "gate noise (%)")
    lines = [head]
    for row in rows:
        lines.append((row.name, row.role, um(row.w), um(row.l), str(row.nf), number(row.current, 1e6),
                      number(row.gm_id), number(row.vdsat, 1e3), row.region or "-", number(row.gate_share, 100, 2)))
    widths = [max(len(line[column]) for line in lines) for column in range(len(head))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)


def print_table(rows):
    print(format_table(rows))


def netlist_line(row):
    d, g, s, b = row.nets
    return f"X{row.name} {d} {g} {s} {b} {mos.DEVICES[row.model]} w={um(row.w)}u l={um(row.l)}u ng={row.nf}"


# NETLIST AGAINST THE TABLE
def differences(netlist, rows):
    """Every way the MOS lines of a SPICE netlist differ from the sizing rows: missing, extra or other W, L, nf or nets."""
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0][0] in "Xx" or len(words) < 6 or words[5] not in mos.DEVICES.values():
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found[words[0][1:]] = (tuple(words[1:5]), words[5], values)
    problems = []
    for row in rows:
        if row.name not in found:
            problems.append(f"{row.name}: not in the netlist")
            continue
        nets, model, values = found.pop(row.name)
        if model != mos.DEVICES[row.model]:
            problems.append(f"{row.name}: model {model}, the table has {mos.DEVICES[row.model]}")
        if nets != tuple(row.nets):
            problems.append(f"{row.name}: nets {' '.join(nets)}, the table has {' '.join(row.nets)}")
        for key, expected in (("w", row.w), ("l", row.l)):
            text = values.get(key, "")
            try:
                value = float(text.rstrip("u"))
            except ValueError:
                problems.append(f"{row.name}: {key} = {text!r} is not a length in um")
                continue
            if not text.endswith("u") or abs(value - expected) > 1e-6:
                problems.append(f"{row.name}: {key} = {text}, the table has {expected:g}u")
        if values.get("ng") != str(row.nf):
            problems.append(f"{row.name}: ng = {values.get('ng')}, the table has {row.nf}")
    problems += [f"{name}: in the netlist, not in the table" for name in sorted(found)]
    return problems
