"""Excess channel noise factor and distributed gate resistance of sg13_hv devices."""

import math
import re
from dataclasses import dataclass

from laven import build, mos, tech

BOLTZMANN = 1.380649e-23  # J/K
KELVIN = 273.15

# PROCESS SPECIFICATION, typical values
GATE_SHEET = 7.0  # ohm/sq, salicided gate poly (Rsil sheet resistance)
GATE_CONTACT = 15.0  # ohm a contact, Metal1 to silicided GatPoly
METAL1_SHEET = 0.110  # ohm/sq

# KIT MODEL
CARD_FILE = "libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
CARDS = {"nmos": "sg13g2_hv_nmos_psp", "pmos": "sg13g2_hv_pmos_psp"}
CARD_ENTRY = re.compile(r"([A-Za-z]\w*)\s*=\s*('[^']*'|\S+)")
PSP_GATE_OVERHANG = 0.1  # um, PSP's default xgw, which the cards leave unset

CONTACT_ENDS = {"one": 1, "two": 2}
DISTRIBUTED_DIVISOR = {"one": 3, "two": 12}


class NoiseError(ValueError):
    pass


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise NoiseError(f"{name} = {value!r} must be positive")
    return number


# EXCESS NOISE FACTOR
def field_ratio(dv, l, mu0, vsat):
    """y = dV / (Ec L) with Ec = vsat / mu0; dV in V, L in um, mu0 in m2/Vs, vsat in m/s."""
    dv, l, mu0, vsat = (_positive(name, value) for name, value in
                        (("dV", dv), ("L", l), ("mu0", mu0), ("vsat", vsat)))
    return dv / (vsat / mu0 * l * 1e-6)


def saturation_ratio(y):
    """b = Vdst / dV at which the velocity-saturated channel saturates, (sqrt(1 + 2y) - 1) / y."""
    if y < 0 or not math.isfinite(y):
        raise NoiseError(f"y = {y!r} must be zero or positive")
    return 2.0 / (1.0 + math.sqrt(1.0 + 2.0 * y))


def gamma_of(y, b):
    """The closed form in the normalised variables: (1 + b y) (1 - b + b^2 / 3) / (1 - b / 2)."""
    return (1.0 + b * y) * (1.0 - b + b * b / 3.0) / (1.0 - b / 2.0)


def gamma(dv, l, mu0, vsat, b=None):
    """Excess noise factor of van der Ziel's hot-electron channel, referred to gdo.

    b = Vdst / dV defaults to the saturation value of the velocity-saturated channel, which is
    where the device of a bench at |Vds| = 1.65 V sits. A b of 1 is the long-channel pinch-off.
    """
    y = field_ratio(dv, l, mu0, vsat)
    if b is None:
        b = saturation_ratio(y)
    else:
        b = _positive("b", b)
        if b > 1:
            raise NoiseError(f"b = {b} is above 1; Vdst cannot pass the overdrive")
    return gamma_of(y, b)


def gamma_from_noise(amplitude, gdo, temp_c):
    """gamma = Sid / (4 k T gdo), where ngspice gives Sid as an amplitude density in A/sqrt(Hz)."""
    amplitude = _positive("drain noise amplitude", amplitude)
    gdo = _positive("gdo", gdo)
    kelvin = float(temp_c) + KELVIN
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise NoiseError(f"temperature {temp_c!r} C is not physical")
    return amplitude**2 / (4.0 * BOLTZMANN * kelvin * gdo)


# KIT MODEL CARDS
def kit_card(device):
    """Numeric parameters of the kit's PSP card (not the RF one) of a device, by lower-case name."""
    if device not in CARDS:
        raise NoiseError(f"device {device!r} is unknown; the legal devices are {', '.join(CARDS)}")
    path = tech.kit_root() / CARD_FILE
    if not path.is_file():
        raise NoiseError(f"the kit's model card file {path} is missing")
    text = path.read_text()
    start = text.find(f".model {CARDS[device]} ")
    if start < 0:
        raise NoiseError(f"{path} has no .model {CARDS[device]}")
    end = text.find(".model", start + 1)
    block = text[start:end if end > 0 else len(text)]
    card = {}
    for name, value in CARD_ENTRY.findall(block):
        try:
            card[name.lower()] = float(value.strip("'"))
        except ValueError:
            continue
    return card


def card_value(device, name):
    card = kit_card(device)
    if name not in card:
        raise NoiseError(f"the card of {CARDS[device]} has no plain number for {name}")
    return card[name]


def velocity_saturation(device, l, thesat):
    """(mu0, vsat) of the hand model from the card's uo and the instance's THESAT.

    PSP writes velocity saturation as THESAT = mu0 / (vsat L), so Ec L = 1 / THESAT.
    """
    mu0 = card_value(device, "uo")
    return mu0, mu0 / (_positive("THESAT", thesat) * _positive("L", l) * 1e-6)


# GATE RESISTANCE
@dataclass
class GateResistance:
    distributed: float
    contact: float
    strap: float

    @property
    def total(self):
        return self.distributed + self.contact + self.strap


def contacts_per_end(l):
    """Gate contacts that the generator places on one finger end: a row across L inside the Cnt.d margin."""
    l_nm = round(_positive("L", l) * 1000)
    size, space, margin = tech.rule_nm("Cnt.a"), tech.rule_nm("Cnt.b"), tech.rule_nm("Cnt.d")
    count = (l_nm - 2 * margin + space) // (size + space)
    if count < 1:
        raise NoiseError(f"L = {l} um holds no gate contact")
    return count


def gate_resistance(wf, l, nf, contacts="one", sheet=GATE_SHEET, contact_ohms=GATE_CONTACT,
                    per_end=None, strap_squares=0.0, strap_sheet=METAL1_SHEET):
    """Gate resistance of nf fingers of width wf and length L (um) in parallel, by parts.

    A finger contacted on one end has Rsh Wf / (3 L), on both ends Rsh Wf / (12 L). The contacts
    of every finger end are in parallel. strap_squares is the Metal1 strap as seen from the pin.
    """
    wf, l = _positive("finger width", wf), _positive("L", l)
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise NoiseError(f"nf = {nf!r} must be a whole number of 1 or more")
    if contacts not in CONTACT_ENDS:
        raise NoiseError(f"contacts {contacts!r} is unknown; the legal styles are {', '.join(CONTACT_ENDS)}")
    per_end = contacts_per_end(l) if per_end is None else per_end
    distributed = _positive("gate sheet resistance", sheet) * wf / (DISTRIBUTED_DIVISOR[contacts] * l * nf)
    contact = contact_ohms / (per_end * CONTACT_ENDS[contacts] * nf)
    strap = strap_sheet * strap_squares
    return GateResistance(distributed, contact, strap)


def strap_squares(record):
    """Squares of the gate strap of a drawn device, fed from the pin and loaded evenly along its length.

    A line loaded evenly along its length and fed from one end looks like a third of its
    resistance. The two-ended style has a second strap joined by the rail, in parallel.
    """
    box = record.pins["G"][1]
    squares = box.width() / box.height() / 3.0
    return squares / CONTACT_ENDS[record.contacts]


def gate_resistance_of(record, **options):
    return gate_resistance(record.finger_width, record.l, record.nf, record.contacts,
                           strap_squares=strap_squares(record), **options)


def model_gate_resistance(device, wf, l, nf):
    """PSP's gate resistance with the card's values and ngcon = 2, drawn sizes in um.

    rshg (Wf / 6 + xgw) / (2 L) + (rint + rvpoly) / (Wf L) a finger, over nf, plus rgo.
    """
    wf, l = _positive("finger width", wf), _positive("L", l)
    card = kit_card(device)
    per_finger = card.get("rshg", 0.0) * (wf / 6.0 + PSP_GATE_OVERHANG) / (2.0 * l)
    per_finger += (card.get("rint", 0.0) + card.get("rvpoly", 0.0)) / (wf * l * 1e-12)
    return per_finger / nf + card.get("rgo", 0.0)


# FINGER CHOICE
def gate_noise_share(rg, gm, gdo, gamma_value):
    """Drain noise of the gate resistance, 4kT Rg gm^2, as a share of the channel's 4kT gamma gdo."""
    return (_positive("Rg", rg) * _positive("gm", gm) ** 2
            / (_positive("gamma", gamma_value) * _positive("gdo", gdo)))


def choose_fingers(device, w, l, gm, gdo, gamma_value, contacts="two", share=0.1, candidates=range(1, 201)):
    """The smallest nf whose gate-resistance noise is below `share` of the channel noise.

    Finger widths outside the model range of 0.3 to 10 um or off the grid are passed over.
    Returns (nf, share of that nf).
    """
    share = _positive("share", share)
    if device not in mos.DEVICES:
        raise NoiseError(f"device {device!r} is unknown; the legal devices are {', '.join(mos.DEVICES)}")
    if contacts not in CONTACT_ENDS:
        raise NoiseError(f"contacts {contacts!r} is unknown; the legal styles are {', '.join(CONTACT_ENDS)}")
    layout = build.new_layout()
    for nf in sorted(set(candidates)):
        try:
            mos.validate(device, w, l, nf, contacts)
        except mos.MosError:
            continue
        _, record = mos.draw(layout, f"candidate_{nf}", device, w, l, nf, contacts=contacts, tie=False)
        ratio = gate_noise_share(gate_resistance_of(record).total, gm, gdo, gamma_value)
        if ratio < share:
            return nf, ratio
    raise NoiseError(f"no finger count of {device} W = {w} um, L = {l} um keeps its gate noise below "
                     f"{share:g} of the channel noise")
