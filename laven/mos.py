"""Multi-finger sg13_hv_nmos and sg13_hv_pmos with gate straps, dummies and a body tie."""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from laven import pcell, shapes, taps, tech
from laven.shapes import contacts, rect, vias1

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
MIN_LENGTH = {"nmos": "Gat.a3", "pmos": "Gat.a4"}
CONTACT_STYLES = ("one", "two")
FINGER_WIDTH_NM = (300, 10000)  # model range of the HV devices

# Neither the PSP model card nor the layout rules bound L, and the kit's PCell stops at 10 um.
# The start-up pull-up MS3 of laven_opamp is drawn at 80 um, so 100 um is the generators' longest.
MAX_LENGTH_NM = 100000

BAR_HEIGHT = 600  # nm, Metal2 drain and source bars
STRIP_WIDTH = 290  # nm, Metal1 and Metal2 over each diffusion, wide enough for Via1 endcaps


class MosError(ValueError):
    pass


@dataclass
class MosRecord:
    """What the schematic and the checks need to know of a drawn device."""

    name: str
    device: str
    model: str
    w: float
    l: float
    nf: int
    contacts: str
    dummies: bool
    tie: bool
    dummy_nets: list = field(default_factory=list)
    fingers: list = field(default_factory=list)  # (x_left_nm, x_right_nm, kind) of every gate finger
    pins: dict = field(default_factory=dict)  # pin name to (metal, box)

    @property
    def finger_width(self):
        return round(self.w / self.nf, 6)


def dummy_nets(nf):
    """Nets of the left and right dummies: the outer diffusions are sources, or S and D for an odd nf."""
    return ["S", "S" if nf % 2 == 0 else "D"]


def max_fingers(device):
    """Gate fingers of one device at most: the maxNG of the kit's nmosHV or pmosHV PCell."""
    return pcell.count(f"{PCELLS[device]}_maxNG")


def number(value):
    """An int, or a float that stays finite in nm; a bool is no number here."""
    if isinstance(value, bool):
        return False
    return isinstance(value, int) or isinstance(value, float) and math.isfinite(value * 1000)


def size_nm(key, value, legal):
    """`value` um in nm; MosError naming `key` and `legal` unless it is a finite number above 0 on the grid."""
    grid = tech.grid_nm()
    if not number(value) or value <= 0:
        raise MosError(f"{key} = {value!r} is illegal; {legal}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % grid:
        raise MosError(f"{key} = {value} um is off the {grid} nm grid; {legal}")
    return nm


def length_nm(device, length, key="l"):
    """The gate length in nm, from the device's minimum (Gat.a3 or Gat.a4) to MAX_LENGTH_NM."""
    low, high = tech.rule_nm(MIN_LENGTH[device]), MAX_LENGTH_NM
    legal = f"{key} is {low / 1000:g} to {high / 1000:g} um on the {tech.grid_nm()} nm grid"
    l_nm = size_nm(key, length, legal)
    if l_nm < low:
        raise MosError(f"{key} = {length} um is below the {DEVICES[device]} minimum of {low / 1000} um; {legal}")
    if l_nm > high:
        raise MosError(f"{key} = {length} um is above the longest gate that the generators draw; {legal}")
    return l_nm


def finger_width_nm(finger_width, key="finger width"):
    """One finger's width in nm, inside the model range FINGER_WIDTH_NM."""
    low, high = FINGER_WIDTH_NM
    legal = f"a finger width is {low / 1000:g} to {high / 1000:g} um (model range) on the {tech.grid_nm()} nm grid"
    wf_nm = size_nm(key, finger_width, legal)
    if not low <= wf_nm <= high:
        raise MosError(f"{key} = {finger_width} um is outside the model range; {legal}")
    return wf_nm


def validate(device, w, l, nf, contacts="one"):
    """Raise MosError naming the parameter and its legal range; return (w_nm, l_nm, wf_nm)."""
    if device not in DEVICES:
        raise MosError(f"device {device!r} is unknown; the legal devices are {', '.join(DEVICES)}")
    if contacts not in CONTACT_STYLES:
        raise MosError(f"contacts {contacts!r} is unknown; the legal styles are {', '.join(CONTACT_STYLES)}")
    most = max_fingers(device)
    if not isinstance(nf, int) or isinstance(nf, bool) or not 1 <= nf <= most:
        raise MosError(f"nf = {nf!r} is illegal; nf must be a whole number of 1 to {most} (the PCell's maxNG)")
    grid = tech.grid_nm()
    low, high = FINGER_WIDTH_NM
    legal = (f"w is nf times a finger width of {low / 1000:g} to {high / 1000:g} um (model range), "
             f"{nf * low / 1000:g} to {nf * high / 1000:g} um at nf = {nf}, on the {grid} nm grid")
    w_nm = size_nm("w", w, legal)
    l_nm = length_nm(device, l)
    if w_nm % nf or (w_nm // nf) % grid:
        raise MosError(f"finger width w/nf = {w}/{nf} um is off the {grid} nm grid; {legal}")
    wf_nm = w_nm // nf
    if not low <= wf_nm <= high:
        raise MosError(f"w = {w} um gives a finger width w/nf of {wf_nm / 1000} um, outside the model range; {legal}")
    return w_nm, l_nm, wf_nm


def draw(layout, name, device, w, l, nf, contacts="one", dummies=False, tie=True):
    """Draw one device into a new cell of `layout`; return (cell, MosRecord).

    A bad parameter raises MosError before the cell is made. The limits:
    - finger width w/nf of 0.3 to 10 um, the model range of sg13_hv_nmos and sg13_hv_pmos and
      the maxW of the kit's nmosHV and pmosHV PCells
    - l from Gat.a3 (NMOS) or Gat.a4 (PMOS) of the layout rules up to 100 um. Neither the PSP
      model card nor the layout rules bound L and the PCells stop at 10 um, but the start-up
      pull-up MS3 of laven_opamp is drawn at 80 um.
    - nf of 1 to 100, the PCells' maxNG
    - w and l on the 5 nm grid
    """
    w_nm, l_nm, wf = validate(device, w, l, nf, contacts)
    cell = layout.create_cell(name)
    record = MosRecord(name, device, DEVICES[device], w_nm / 1000, l_nm / 1000, nf, contacts, dummies, tie)
    _Drawing(cell, record, l_nm, wf).draw()
    return cell, record


class _Drawing:
    def __init__(self, cell, record, l_nm, wf):
        self.cell, self.record, self.l, self.wf = cell, record, l_nm, wf
        self.cnt = tech.rule_nm("Cnt.a")
        self.cnt_act = tech.rule_nm("Cnt.c")
        self.cnt_poly = tech.rule_nm("Cnt.d")
        self.cnt_to_gate = tech.rule_nm("Cnt.f")
        self.end_diff = self.cnt_act + self.cnt + self.cnt_to_gate
        self.inner_diff = 2 * self.cnt_to_gate + self.cnt
        self.pitch = self.l + self.inner_diff
        self.m1_end = tech.rule_nm("M1.c1")
        self.plan()

    # VERTICAL PLAN, nm outward from the Activ edge on the drain (top) and source (bottom) sides
    def plan(self):
        strip_end = self.m1_end - self.cnt_act
        strap_low = strip_end + tech.rule_nm("M1.b")
        contact_low = max(strap_low + self.m1_end, tech.rule_nm("Cnt.e"))
        self.strap = (strap_low, contact_low + self.cnt + self.m1_end)
        self.bar = (contact_low - self.cnt_poly, contact_low + self.cnt + self.cnt_poly)
        self.pad = max(tech.rule_nm("V1.a") // 2 + tech.rule_nm("V1.c1"), self.cnt // 2 + self.cnt_poly)
        self.metal2_centre = self.strap[1] + tech.rule_nm("M1.b") + self.pad
        self.tie_top = self.metal2_centre + BAR_HEIGHT // 2 + tech.rule_nm("M1.b")

    # GEOMETRY
    def strip_width(self, height):
        """Metal1 strip width; short strips of narrow fingers are widened to the minimum Metal1 area."""
        grid = 2 * tech.grid_nm()
        area_nm2 = round(tech.rule("M1.d") * 1e6)
        needed = -(-area_nm2 // height)
        return max(STRIP_WIDTH, -(-needed // grid) * grid)

    def fingers(self):
        dummy = 1 if self.record.dummies else 0
        total = self.record.nf + 2 * dummy
        kinds = ["dummy"] * dummy + ["active"] * self.record.nf + ["dummy"] * dummy
        return [(self.end_diff + index * self.pitch, kinds[index]) for index in range(total)]

    def strips(self, fingers):
        """Contact column (x_left) and net of every diffusion strip, left to right."""
        columns = [self.cnt_act]
        columns += [x + self.l + self.cnt_to_gate for x, _ in fingers]
        dummy = 1 if self.record.dummies else 0
        nets = []
        for index in range(len(columns)):
            active_index = min(max(index - dummy, 0), self.record.nf)
            nets.append("S" if active_index % 2 == 0 else "D")
        return list(zip(columns, nets))

    def draw(self):
        cell, wf, l = self.cell, self.wf, self.l
        fingers = self.fingers()
        strips = self.strips(fingers)
        two = self.record.contacts == "two"
        activ_right = strips[-1][0] + self.cnt + self.cnt_act
        rect(cell, "Activ", 0, 0, activ_right, wf)

        # DIFFUSION STRIPS
        half_bar = BAR_HEIGHT // 2
        top_bar = (wf + self.metal2_centre - half_bar, wf + self.metal2_centre + half_bar)
        bottom_bar = (-self.metal2_centre - half_bar, -self.metal2_centre + half_bar)
        strip_boxes = []
        m1_low, m1_high = self.cnt_act - self.m1_end, wf - self.cnt_act + self.m1_end
        half_strip = self.strip_width(m1_high - m1_low) // 2
        for x_cont, net in strips:
            centre = x_cont + self.cnt // 2
            x1, x2 = centre - half_strip, centre + half_strip
            contacts(cell, x_cont, self.cnt_act, x_cont + self.cnt, wf - self.cnt_act)
            rect(cell, "Metal1", x1, m1_low, x2, m1_high)
            vias1(cell, x1, m1_low, x2, m1_high)
            if net == "D":
                rect(cell, "Metal2", x1, m1_low, x2, top_bar[0])
            else:
                rect(cell, "Metal2", x1, bottom_bar[1], x2, m1_high)
            strip_boxes.append(kdb.Box(x1, m1_low, x2, m1_high))

        # GATE FINGERS AND STRAPS
        actives = [x for x, kind in fingers if kind == "active"]
        gate_low = -self.bar[1] if two else -tech.rule_nm("Gat.c")
        gate_x1, gate_x2 = actives[0], actives[-1] + l
        strap_x2 = gate_x2
        if two:
            rail_x1 = strip_boxes[-1].right + tech.rule_nm("M1.e")
            strap_x2 = rail_x1 + STRIP_WIDTH
            rect(cell, "Metal1", rail_x1, -self.strap[1], strap_x2, wf + self.strap[1])
        for x in actives:
            rect(cell, "GatPoly", x, gate_low, x + l, wf + self.bar[1])
        sides = [(wf + self.bar[0], wf + self.bar[1], wf + self.strap[0], wf + self.strap[1])]
        if two:
            sides.append((-self.bar[1], -self.bar[0], -self.strap[1], -self.strap[0]))
        for bar_low, bar_high, strap_low, strap_high in sides:
            rect(cell, "GatPoly", gate_x1, bar_low, gate_x2, bar_high)
            for x in actives:
                contacts(cell, x + self.cnt_poly, bar_low + self.cnt_poly, x + l - self.cnt_poly, bar_high - self.cnt_poly)
            rect(cell, "Metal1", gate_x1, strap_low, strap_x2, strap_high)
        gate_pin = kdb.Box(gate_x1, wf + self.strap[0], strap_x2, wf + self.strap[1])

        # DUMMIES, each on the net of the diffusion it shares
        for index, (x, kind) in enumerate(fingers):
            if kind != "dummy":
                continue
            shared = strips[index + 1][1] if index == 0 else strips[index][1]
            self.record.dummy_nets.append(shared)
            bar = top_bar if shared == "D" else bottom_bar
            centre_y = (bar[0] + bar[1]) // 2
            if shared == "D":
                rect(cell, "GatPoly", x, -tech.rule_nm("Gat.c"), x + l, centre_y + self.pad)
            else:
                rect(cell, "GatPoly", x, centre_y - self.pad, x + l, wf + tech.rule_nm("Gat.c"))
            contacts(cell, x + self.cnt_poly, centre_y - self.pad + self.cnt_poly,
                     x + l - self.cnt_poly, centre_y + self.pad - self.cnt_poly)
            pad_x1, pad_x2 = x + self.cnt_poly - self.m1_end, x + l - self.cnt_poly + self.m1_end
            rect(cell, "Metal1", pad_x1, centre_y - self.pad, pad_x2, centre_y + self.pad)
            vias1(cell, pad_x1, centre_y - self.pad, pad_x2, centre_y + self.pad)

        # METAL2 BARS
        bar_x1 = strip_boxes[0].left
        bar_x2 = strip_boxes[-1].right
        drain_bar = rect(cell, "Metal2", bar_x1, top_bar[0], bar_x2, top_bar[1])
        source_bar = rect(cell, "Metal2", bar_x1, bottom_bar[0], bar_x2, bottom_bar[1])

        self.record.fingers = [(x, x + l, kind) for x, kind in fingers]
        self.record.pins = {"D": ("Metal2", drain_bar), "G": ("Metal1", gate_pin), "S": ("Metal2", source_bar)}
        device_box = kdb.Box(0, 0, activ_right, wf)
        extent_x2 = max(activ_right, strap_x2)
        tie_box = None
        if self.record.tie:
            well = "p" if self.record.device == "nmos" else "n"
            tie_box, tie_metal = taps.tie_strip(cell, well, min(0, bar_x1), extent_x2, -self.tie_top)
            self.record.pins["B"] = ("Metal1", tie_metal)
        self.draw_wells(device_box, tie_box)
        for pin_name, (metal, box) in self.record.pins.items():
            shapes.pin(cell, metal, pin_name, box)

    # IMPLANTS, WELL AND THICK OXIDE
    def draw_wells(self, device_box, tie_box):
        cell = self.cell
        gate_margin = tech.rule_nm("TGO.c")
        activ_margin = tech.rule_nm("TGO.a")
        oxide = device_box.enlarged(activ_margin, gate_margin)
        if tie_box is not None:
            oxide += tie_box.enlarged(activ_margin, activ_margin)
        if self.record.device == "pmos":
            implant_x, implant_y = tech.rule_nm("pSD.c"), tech.rule_nm("pSD.i1")
            rect(cell, "pSD", device_box.left - implant_x, device_box.bottom - implant_y,
                 device_box.right + implant_x, device_box.top + implant_y)
            well = device_box.enlarged(tech.rule_nm("NW.c1"), tech.rule_nm("NW.c1"))
            if tie_box is not None:
                well += tie_box.enlarged(tech.rule_nm("NW.e1"), tech.rule_nm("NW.e1"))
            rect(cell, "NWell", well.left, well.bottom, well.right, well.top)
            oxide += well
        rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
