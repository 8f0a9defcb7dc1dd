"""The kit's resistors and capacitors as matched arrays and as single devices, each inside its own substrate ring."""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from laven import pcell, taps, tech
from laven.shapes import contacts, pin, rect, row_positions, snap_down, vias, vias1


class PassiveError(ValueError):
    pass


def number(value):
    """An int, or a float that stays finite in nm; a bool is no number here."""
    if isinstance(value, bool):
        return False
    return isinstance(value, int) or isinstance(value, float) and math.isfinite(value * 1000)


def whole_nm(value):
    """`value` um in nm when it is a number on the kit's grid; None otherwise."""
    if not number(value):
        return None
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % tech.grid_nm():
        return None
    return nm


# RPPD SEGMENT ARRAY
# Two resistors RA and RB of straight segments side by side, all of one width and length,
# in the order A B B A, A B B A, ..., so that both have one centroid. An odd count ends in
# one more A B, which leaves the centroids a pitch over the count apart, the least there
# can be. Dummy segments at both ends of the row have both ends on the substrate ring;
# LVS drops a resistor whose two ends share a net, so the schematic leaves them out. One
# SalBlock covers every body; pSD and EXTBlock cover the whole row. In series the segments
# are joined end to end in Metal1, at alternate ends; in parallel each resistor has a bus
# at each end, and a bus that the other resistor's risers cross runs in Metal2.

RPPD_SHEET = 260.0  # ohm/sq, RSRPPD target, process specification 2.8
RPPD_HEAD = 35.0  # ohm um, RCRPPD metal-to-body resistance of each end, process specification 2.8
RPPD_WIDTH_DELTA = 0.006  # um, DWRPPD target, process specification 2.8
RPPD_CONNECTIONS = ("series", "parallel")
RPPD_SEGMENTS = (1, 16)  # segments of each resistor
RPPD_DUMMIES = (0, 4)  # dummy segments at each end of the row
RPPD_SPACE = 400  # nm, GatPoly between segments, over the 0.22 um of M1.e between their Metal1 ends
RPPD_LINK_WIDTH = 300  # nm, Metal1 and Metal2 links, not wider than the 0.3 um of M1.e
RPPD_LINK_SPACE = 300  # nm
RPPD_SUPPLY = "VSS"


@dataclass
class RppdRecord:
    name: str
    width: float  # um, each segment
    length: float  # um, each segment's body under SalBlock
    segments: int  # of each resistor
    connection: str
    dummies: int  # at each end of the row
    pattern: str  # the row from left to right, dummies as D
    supply: str = RPPD_SUPPLY
    dummy_net: str = RPPD_SUPPLY
    ratio: float = 1.0  # RA / RB as drawn
    ring: str = "p"
    pins: dict = field(default_factory=dict)  # pin name to (metal, box)

    def segment_resistance(self):
        """Nominal ohms of one segment: its body, and the two ends' metal-to-body resistance."""
        return rppd_segment_resistance(self.width, self.length)

    def resistance(self):
        """Nominal ohms of RA (and of RB), for the datasheet; the process spreads it by about 10 %."""
        segment = self.segment_resistance()
        return segment * self.segments if self.connection == "series" else segment / self.segments


@dataclass
class RppdGroup:
    """Segment ends joined at one end of the row: a link, a bus or a lone terminal."""

    end: str  # "bottom" or "top"
    members: list  # column indices, rising
    net: str
    pin: bool
    level: int = 0
    metal: str = "Metal1"

    @property
    def span(self):
        return self.members[0], self.members[-1]


def rppd_segment_resistance(width, length):
    """Nominal ohms of one segment `width` by `length` um, with both heads."""
    body = RPPD_SHEET * length / (width + RPPD_WIDTH_DELTA)
    return body + 2 * RPPD_HEAD / width


def rppd_pattern(segments):
    """A B B A groups, and one more A B when `segments` is odd."""
    return "ABBA" * (segments // 2) + "AB" * (segments % 2)


def whole_in(value, low, high):
    return not isinstance(value, bool) and isinstance(value, int) and low <= value <= high


def rppd_width_nm(width):
    """A segment's width in nm, from Rppd.a of the layout rules to the maxW of the kit's rppd PCell."""
    width_nm, most = whole_nm(width), pcell.length_nm("rppd_maxW")
    if width_nm is None or not tech.rule_nm("Rppd.a") <= width_nm <= most:
        raise PassiveError(f"width = {width!r} um is illegal; an rppd segment is at least {tech.rule('Rppd.a'):g} um "
                           f"wide (Rppd.a), on the {tech.grid_nm()} nm grid, and at most {most / 1000:g} um "
                           f"(the PCell's maxW)")
    return width_nm


def rppd_length_nm(length):
    """A segment's length in nm, from Rppd.e of the layout rules to the maxL of the kit's rppd PCell."""
    length_nm, most = whole_nm(length), pcell.length_nm("rppd_maxL")
    if length_nm is None or not tech.rule_nm("Rppd.e") <= length_nm <= most:
        raise PassiveError(f"length = {length!r} um is illegal; an rppd segment's SalBlock is at least "
                           f"{tech.rule('Rppd.e'):g} um long (Rppd.e), on the {tech.grid_nm()} nm grid, and at most "
                           f"{most / 1000:g} um (the PCell's maxL)")
    return length_nm


def check_dummies(dummies):
    low, high = RPPD_DUMMIES
    if not whole_in(dummies, low, high):
        raise PassiveError(f"dummies = {dummies!r} is illegal; each end of the row has {low} to {high} dummy segments")


def validate_rppd(width, length, segments, connection, dummies):
    width_nm, length_nm = rppd_width_nm(width), rppd_length_nm(length)
    low, high = RPPD_SEGMENTS
    if not whole_in(segments, low, high):
        raise PassiveError(f"segments = {segments!r} is illegal; each resistor has {low} to {high} segments")
    if connection not in RPPD_CONNECTIONS:
        raise PassiveError(f"connection {connection!r} is unknown; the legal ones are {', '.join(RPPD_CONNECTIONS)}")
    check_dummies(dummies)
    return width_nm, length_nm


def rppd_groups(pattern, first, connection):
    """The groups of both ends; `first` is the column of the pattern's first segment."""
    groups = []
    for letter in "AB":
        columns = [first + index for index, found in enumerate(pattern) if found == letter]
        one, two = f"R{letter}1", f"R{letter}2"
        if connection == "parallel":
            groups += [RppdGroup("bottom", columns, one, True), RppdGroup("top", columns, two, True)]
            continue

        groups += series_groups(columns, one, two, letter)
    return groups


def series_groups(columns, one, two, inner):
    """One resistor's groups in series, each segment entered where the last one left; inner nets `inner`1, 2, ..."""
    groups = [RppdGroup("bottom", [columns[0]], one, True)]
    for index, (left, right) in enumerate(zip(columns, columns[1:])):
        groups.append(RppdGroup("top" if index % 2 == 0 else "bottom", [left, right], f"{inner}{index + 1}", False))
    groups.append(RppdGroup("top" if len(columns) % 2 else "bottom", [columns[-1]], two, True))
    return groups


def assign_levels(groups):
    """Level each group's link away from the heads, shorter spans nearer; a link that another group's riser crosses goes to Metal2.

    Lone terminals take no level; their risers reach the outermost one, where their pins line up.
    """
    links = sorted((g for g in groups if len(g.members) > 1), key=lambda g: (g.span[1] - g.span[0], g.span[0]))
    placed = []
    for group in links:
        overlapping = [other.level for other in placed if other.span[0] <= group.span[1] and group.span[0] <= other.span[1]]
        group.level = max(overlapping, default=-1) + 1
        placed.append(group)
    outer = max((g.level for g in links), default=0)
    for group in groups:
        if len(group.members) == 1:
            group.level = outer
    for group in links:
        low, high = group.span
        crossed = any(other is not group and other.level > group.level and low < column < high
                      for other in groups for column in other.members)
        group.metal = "Metal2" if crossed else "Metal1"
    return outer


def draw_rppd(layout, name, width, length, segments, connection="series", dummies=1):
    """Draw the array into a new cell; pins RA1 RA2 RB1 RB2 and the ring's VSS.

    RA runs from RA1 to RA2 and RB from RB1 to RB2. In series RA1 and RB1 are at the bottom of the
    row, and RA2 and RB2 too when `segments` is even; otherwise they are at the top. Both ends of
    every dummy join the ring, so each dummy is a resistor shorted to VSS.

    A bad parameter raises PassiveError before the cell is made. The limits:
    - width from Rppd.a of the layout rules to 1 mm, the maxW of the kit's rppd PCell
    - length from Rppd.e of the layout rules to 1 mm, the PCell's maxL
    - width and length on the 5 nm grid
    - segments of 1 to 16 a resistor and dummies of 0 to 4 at each end (RPPD_SEGMENTS, RPPD_DUMMIES)
    """
    width_nm, length_nm = validate_rppd(width, length, segments, connection, dummies)
    cell = layout.create_cell(name)
    pattern = rppd_pattern(segments)
    row = "D" * dummies + pattern + "D" * dummies
    columns, pads = rppd_row(cell, width_nm, length_nm, len(row))
    pins = rppd_links(cell, rppd_groups(pattern, dummies, connection), columns, width_nm, pads)
    pins[RPPD_SUPPLY] = rppd_ring(cell, columns, width_nm, pads, dummies)
    record = RppdRecord(name, width, length, segments, connection, dummies, row, pins=pins)
    return cell, record


def rppd_row(cell, width_nm, length_nm, count):
    """`count` segments side by side, bodies from 0 to length_nm, and their markers; returns (left edges, pads).

    `pads` gives the y span of the Metal1 head at each end, "bottom" and "top".
    """
    pitch = width_nm + RPPD_SPACE
    columns = [index * pitch for index in range(count)]

    # SEGMENTS
    salblock_to_contact = tech.rule_nm("Rppd.c")
    cut = tech.rule_nm("Cnt.a")
    poly_end = tech.rule_nm("Cnt.d")
    metal_end = tech.rule_nm("M1.c1")
    head = salblock_to_contact + cut + poly_end
    cuts = {"bottom": (-salblock_to_contact - cut, -salblock_to_contact),
            "top": (length_nm + salblock_to_contact, length_nm + salblock_to_contact + cut)}
    pads = {end: (low - metal_end, high + metal_end) for end, (low, high) in cuts.items()}
    for x in columns:
        rect(cell, "GatPoly", x, -head, x + width_nm, length_nm + head)
        for end, (low, high) in cuts.items():
            contacts(cell, x + poly_end, low, x + width_nm - poly_end, high)
            rect(cell, "Metal1", x, pads[end][0], x + width_nm, pads[end][1])

    # MARKERS
    overhang = tech.rule_nm("Sal.c")
    rect(cell, "SalBlock", columns[0] - overhang, 0, columns[-1] + width_nm + overhang, length_nm)
    enclosure = max(tech.rule_nm("Rppd.b"), tech.rule_nm("Rppd.d"), overhang)
    implant = kdb.Box(columns[0], -head, columns[-1] + width_nm, length_nm + head).enlarged(enclosure, enclosure)
    for marker in ("pSD", "EXTBlock"):
        rect(cell, marker, implant.left, implant.bottom, implant.right, implant.top)
    return columns, pads


def rppd_links(cell, groups, columns, width_nm, pads):
    """The risers and links of every group at both ends of the row; returns the pins as name to (metal, box)."""
    pins = {}
    for end, direction in (("bottom", -1), ("top", 1)):
        chosen = [group for group in groups if group.end == end]
        outer = assign_levels(chosen)
        base = pads[end][1] if direction > 0 else pads[end][0]
        rows = {}
        for level in range(outer + 1):
            near = base + direction * (RPPD_LINK_SPACE + level * (RPPD_LINK_WIDTH + RPPD_LINK_SPACE))
            rows[level] = sorted((near, near + direction * RPPD_LINK_WIDTH))
        middle = sum(pads[end]) // 2
        middle -= middle % tech.grid_nm()
        for group in chosen:
            low, high = rows[group.level]
            reach = high if direction > 0 else low
            risers = []
            for column in group.members:
                left = columns[column] + snap_down((width_nm - RPPD_LINK_WIDTH) // 2)
                risers.append(rect(cell, "Metal1", left, middle, left + RPPD_LINK_WIDTH, reach))
            if len(risers) > 1:
                link = rect(cell, group.metal, risers[0].left, low, risers[-1].right, high)
                if group.metal == "Metal2":
                    for riser in risers:
                        vias1(cell, riser.left, low, riser.right, high)
            else:
                link = kdb.Box(risers[0].left, low, risers[0].right, high)
            if group.pin:
                pin(cell, group.metal, group.net, link)
                pins[group.net] = (group.metal, link)
    return pins


def rppd_ring(cell, columns, width_nm, pads, dummies):
    """The substrate ring, with straps at the pads' height from the dummies to its inner Metal1; returns the VSS pin.

    No ThickGateOx as taps.enclose draws: there is no gate inside.
    """
    inner = cell.bbox().enlarged(taps.RING_CLEARANCE, taps.RING_CLEARANCE)
    _, metals = taps.ring(cell, "p", inner)
    if dummies:
        for low, high in pads.values():
            rect(cell, "Metal1", inner.left, low, columns[dummies - 1] + width_nm, high)
            rect(cell, "Metal1", columns[-dummies], low, inner.right, high)
    pin(cell, "Metal1", RPPD_SUPPLY, metals[0])
    return "Metal1", metals[0]


# RPPD SINGLE RESISTOR
# One resistor of equal straight segments in series, drawn as the array's series mode with
# one letter: Metal1 links at alternate ends, and dummy segments at both ends of the row
# tied to the substrate ring.

RPPD_SINGLE_SEGMENTS = (1, 64)


@dataclass
class RppdSingleRecord:
    name: str
    width: float  # um, each segment
    length: float  # um, each segment's body under SalBlock
    segments: int
    dummies: int  # at each end of the row
    pattern: str  # the row from left to right, dummies as D
    box: kdb.DBox = None  # um, the cell
    ring: str = "p"
    supply: str = RPPD_SUPPLY
    dummy_net: str = RPPD_SUPPLY
    pins: dict = field(default_factory=dict)  # pin name to (metal, box in nm)

    def segment_resistance(self):
        return rppd_segment_resistance(self.width, self.length)

    def resistance(self):
        """Nominal ohms from R1 to R2, heads included; the process spreads it by about 10 %."""
        return self.segments * self.segment_resistance()

    def nets(self):
        """R1, the nets between segments, R2."""
        return ["R1"] + [f"N{index}" for index in range(1, self.segments)] + ["R2"]

    def schematic(self):
        nets = self.nets()
        devices = [{"kind": "rppd", "name": f"R_{index + 1}", "w": self.width, "l": self.length, "body": self.supply,
                    "plus": nets[index], "minus": nets[index + 1]} for index in range(self.segments)]
        title = (f"laven_cells {self.name}: one rppd resistor, {self.segments} segments of {self.width:g} um by "
                 f"{self.length:g} um in series, {self.resistance() / 1e3:.2f} kOhm drawn; dummies left out; "
                 f"typed by laven.views")
        return {"title": title, "ports": [("R1", "inout"), ("R2", "inout"), (self.supply, "inout")],
                "devices": devices}


def check_single_segments(segments):
    low, high = RPPD_SINGLE_SEGMENTS
    if not whole_in(segments, low, high):
        raise PassiveError(f"segments = {segments!r} is illegal; a single resistor has {low} to {high} segments")


def plan_rppd_single(resistance, width, segments):
    """The segment length in um on the grid whose drawn resistance, heads included, is nearest to `resistance` ohms.

    The resistance lies between `segments` segments of the least length (Rppd.e) and of the
    longest (1 mm, the maxL of the kit's rppd PCell); width and segments are as in draw_rppd_single().
    """
    width_nm = rppd_width_nm(width)
    check_single_segments(segments)
    width = width_nm / 1000
    least_length, longest_length = tech.rule_nm("Rppd.e") / 1000, pcell.length_nm("rppd_maxL") / 1000
    least = segments * rppd_segment_resistance(width, least_length)
    most = segments * rppd_segment_resistance(width, longest_length)
    legal = f"the legal range is {least:.1f} to {most:.4g} ohm"
    if not number(resistance):
        raise PassiveError(f"resistance = {resistance!r} ohm is no finite number; {legal}")
    if resistance < least:
        raise PassiveError(f"resistance = {resistance!r} ohm is below {segments} segment(s) of the least length "
                           f"{least_length:g} um (Rppd.e) at {width:g} um wide, {least:.1f} ohm; {legal}")
    if resistance > most:
        raise PassiveError(f"resistance = {resistance!r} ohm is above {segments} segment(s) of the longest length "
                           f"{longest_length:g} um (the PCell's maxL) at {width:g} um wide; {legal}")
    body = resistance / segments - 2 * RPPD_HEAD / width
    length = body * (width + RPPD_WIDTH_DELTA) / RPPD_SHEET
    grid = tech.grid_nm()
    length_nm = round(length * 1000 / grid) * grid
    length_nm = min(max(length_nm, tech.rule_nm("Rppd.e")), pcell.length_nm("rppd_maxL"))
    return length_nm / 1000


def draw_rppd_single(layout, name, width, length, segments, dummies=1):
    """Draw one resistor of `segments` segments in series into a new cell; pins R1 R2 and the ring's VSS.

    R1 is at the bottom of the first segment, R2 at the far end of the last: at the top when
    `segments` is odd, at the bottom otherwise.

    A bad parameter raises PassiveError before the cell is made. The limits of width and length
    are those of draw_rppd(), with segments of 1 to 64 (RPPD_SINGLE_SEGMENTS) and dummies of 0 to 4
    at each end.
    """
    width_nm, length_nm = rppd_width_nm(width), rppd_length_nm(length)
    check_single_segments(segments)
    check_dummies(dummies)
    cell = layout.create_cell(name)
    row = "D" * dummies + "R" * segments + "D" * dummies
    columns, pads = rppd_row(cell, width_nm, length_nm, len(row))
    groups = series_groups(list(range(dummies, dummies + segments)), "R1", "R2", "N")
    pins = rppd_links(cell, groups, columns, width_nm, pads)
    pins[RPPD_SUPPLY] = rppd_ring(cell, columns, width_nm, pads, dummies)
    record = RppdSingleRecord(name, width_nm / 1000, length_nm / 1000, segments, dummies, row,
                              cell.dbbox(), pins=pins)
    return cell, record


# CAP_CMIM ARRAY
# Two capacitors CA and CB of equal square units, rows of A B B A and B A A B taking
# turns, so that every row holds as many A as B units and mirrors itself: both centroids
# lie on the middle of the array. Turning the array half round about that middle swaps
# A and B, so everything of CA is drawn once and CB is the same shapes turned. Each
# unit's top plate is TopMetal1 over Vmim; an A unit reaches up to its bus in the
# channel above its row, a B unit down to its bus in the channel below, and the buses
# of CA join a spine left of the array, those of CB one right of it. Each unit has its
# own Metal5 bottom plate; Metal4 lines under the columns join them, CA's to a header
# above the array, CB's to one below. Dummy units round the array have both plates on
# VSS, tied by a TopVia1 beside each, so LVS drops them as shorted; their Metal5 forms
# one frame, joined to the substrate ring at the four corners.

CMIM_AREA_CAPACITANCE = 1.5e-3  # F/m2, CMIMA target, process specification 2.12
CMIM_HEADER_WIDTH = 2000  # nm, Metal4 headers of the bottom plates
CMIM_LINE_WIDTH = 2000  # nm, Metal4 lines of the bottom plates, narrow where they pass under the other capacitor
CMIM_SUPPLY = "VSS"
CMIM_PINS = ("CA_TOP", "CA_BOT", "CB_TOP", "CB_BOT", CMIM_SUPPLY)
CMIM_ROWS = ("ABBA", "BAAB")
CMIM_INNER_ROWS = (2, 16)
CMIM_INNER_COLUMNS = (4, 16)
CMIM_DUMMY_RINGS = (0, 4)


class CmimError(PassiveError):
    pass


@dataclass
class CmimRecord:
    name: str
    unit: float  # um, side of each square MIM
    rows: int  # inner rows
    columns: int  # inner columns
    dummy_ring: int  # rings of dummy units
    arrangement: list  # inner rows from the bottom, A and B
    width: float = 0.0  # um, the cell
    height: float = 0.0
    supply: str = CMIM_SUPPLY
    dummy_net: str = CMIM_SUPPLY
    ring: str = "p"
    pins: dict = field(default_factory=dict)  # pin name to (metal, box in um)

    @property
    def units(self):
        """Units of CA, and of CB."""
        return self.rows * self.columns // 2

    @property
    def area_um2(self):
        """MIM area of CA, and of CB."""
        return self.units * self.unit ** 2

    def capacitance(self):
        """Nominal farads of CA (and of CB) from the area alone, for the datasheet; the process spreads it by 10 %."""
        return self.area_um2 * 1e-12 * CMIM_AREA_CAPACITANCE


def cmim_length_nm(value):
    """`value` um in nm when it is a number on the kit's grid; None otherwise."""
    if not number(value):
        return None
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % tech.grid_nm():
        return None
    return nm


def cmim_unit_range():
    """(least, largest) side of a unit in nm, and the rule that sets the least."""
    floors = {
        "MIM width Mim.a": tech.rule_nm("Mim.a"),
        "TopMetal1 width TM1.a": tech.rule_nm("TM1.a"),
        "MIM area Mim.f": math.ceil(math.sqrt(tech.rule("Mim.f")) * 1000 / tech.grid_nm()) * tech.grid_nm(),
    }
    reason = max(floors, key=floors.get)
    largest = math.floor(math.sqrt(tech.rule("Mim.g")) * 1000 / tech.grid_nm()) * tech.grid_nm()
    return floors[reason], largest, reason


def cmim_validate(unit, rows, columns, dummy_ring):
    """Raise CmimError naming the parameter and its legal range; return the unit in nm."""
    least, largest, reason = cmim_unit_range()
    legal = f"a unit is {least / 1000:g} to {largest / 1000:g} um on the {tech.grid_nm()} nm grid"
    unit_nm = cmim_length_nm(unit)
    if unit_nm is None:
        raise CmimError(f"unit = {unit!r} um is off the {tech.grid_nm()} nm grid or no number; {legal}")
    if unit_nm > largest:
        raise CmimError(f"unit = {unit} um gives {unit ** 2:g} um2, above the MIM area Mim.g of "
                        f"{tech.rule('Mim.g'):g} um2; {legal}")
    if unit_nm < least:
        raise CmimError(f"unit = {unit} um is below the minimum of {least / 1000:g} um set by {reason}; {legal}")
    area = unit ** 2
    if area < tech.rule("Mim.f"):
        raise CmimError(f"unit = {unit} um gives {area:g} um2, below the MIM area Mim.f of {tech.rule('Mim.f'):g} um2; "
                        f"{legal}")
    if area > tech.rule("Mim.g"):
        raise CmimError(f"unit = {unit} um gives {area:g} um2, above the MIM area Mim.g of {tech.rule('Mim.g'):g} um2; "
                        f"{legal}")
    low, high = CMIM_INNER_ROWS
    if not whole_in(rows, low, high) or rows % 2:
        raise CmimError(f"rows = {rows!r} is illegal; rows is an even whole number of {low} or more, "
                        f"at most {high}, as {' and '.join(CMIM_ROWS)} take turns")
    low, high = CMIM_INNER_COLUMNS
    if not whole_in(columns, low, high) or columns % 4:
        raise CmimError(f"columns = {columns!r} is illegal; columns is a whole multiple of 4 (4, 8, ...) "
                        f"up to {high}, a row being groups of {CMIM_ROWS[0]}")
    low, high = CMIM_DUMMY_RINGS
    if not whole_in(dummy_ring, low, high):
        raise CmimError(f"dummy_ring = {dummy_ring!r} is illegal; dummy_ring is a whole number of {low} or more, "
                        f"at most {high}")
    return unit_nm


def cmim_arrangement(rows, columns):
    """The inner units, row 0 at the bottom: ABBA ABBA ... and BAAB BAAB ... taking turns."""
    return [CMIM_ROWS[row % 2] * (columns // 4) for row in range(rows)]


@dataclass
class CmimGrid:
    """Positions in nm of a full grid of units (inner and dummy), the lower left MIM at the origin."""

    unit: int
    rows: int
    columns: int
    dummy_ring: int

    def __post_init__(self):
        inset = min(tech.rule_nm("TM1.b") - tech.rule_nm("Mim.e"), (self.unit - tech.rule_nm("TM1.a")) // 2)
        self.inset = inset - inset % tech.grid_nm()  # MIM edge to its TopMetal1 plate
        self.clearance = max(tech.rule_nm("Mim.e"), tech.rule_nm("TM1.b") - self.inset)  # MIM edge to a TopMetal1 bus
        self.bus = tech.rule_nm("TM1.a")
        self.tie = tech.rule_nm("Mim.c") - tech.rule_nm("TV1.c") - tech.rule_nm("TV1.a")  # MIM edge to a tie's TopVia1
        tie_reach = self.tie + tech.rule_nm("TV1.a") + tech.rule_nm("TV1.d")
        self.gap_x = max(2 * tech.rule_nm("Mim.c") + tech.rule_nm("Mn.f"), tie_reach + self.clearance)
        self.gap_y = 2 * self.clearance + 2 * self.bus + tech.rule_nm("TM1.b")
        self.pitch_x = self.unit + self.gap_x
        self.pitch_y = self.unit + self.gap_y
        self.full_rows = self.rows + 2 * self.dummy_ring
        self.full_columns = self.columns + 2 * self.dummy_ring
        self.span_x = self.full_columns * self.pitch_x - self.gap_x
        self.span_y = self.full_rows * self.pitch_y - self.gap_y

    def mim(self, row, column):
        """The MIM of the unit in full row and column."""
        x, y = column * self.pitch_x, row * self.pitch_y
        return kdb.Box(x, y, x + self.unit, y + self.unit)

    def inner(self, row, column):
        return self.mim(row + self.dummy_ring, column + self.dummy_ring)

    def turned(self, box):
        """`box` turned half round about the middle of the array."""
        return kdb.Box(self.span_x - box.right, self.span_y - box.top, self.span_x - box.left, self.span_y - box.bottom)

    def is_dummy(self, row, column):
        ring = self.dummy_ring
        return not (ring <= row < ring + self.rows and ring <= column < ring + self.columns)


def cmim_cuts(x1, y1, x2, y2, size, space):
    """Boxes of square cuts filling [x1, x2] x [y1, y2]."""
    return [kdb.Box(x, y, x + size, y + size)
            for x in row_positions(x1, x2, size, space) for y in row_positions(y1, y2, size, space)]


def cmim_unit_shapes(grid, mim):
    """MIM, TopMetal1 plate and Vmim of one unit, as (layer, box)."""
    plate = mim.enlarged(-grid.inset, -grid.inset)
    enclosure = tech.rule_nm("TV1.d")
    cuts = cmim_cuts(plate.left + enclosure, plate.bottom + enclosure, plate.right - enclosure, plate.top - enclosure,
                     tech.rule_nm("TV1.a"), tech.rule_nm("TV1.b"))
    return [("MIM", mim), ("TopMetal1", plate)] + [("Vmim", cut) for cut in cuts]


def cmim_tie_shapes(grid, mim, side):
    """A dummy's TopVia1 row just outside its MIM on `side` ("right" or "top"), and TopMetal1 over them."""
    plate = mim.enlarged(-grid.inset, -grid.inset)
    size, enclosure = tech.rule_nm("TV1.a"), tech.rule_nm("TV1.d")
    if side == "right":
        x = mim.right + grid.tie
        cuts = cmim_cuts(x, plate.bottom + enclosure, x + size, plate.top - enclosure, size, tech.rule_nm("TV1.b"))
        metal = kdb.Box(plate.right - enclosure, plate.bottom, x + size + enclosure, plate.top)
    else:
        y = mim.top + grid.tie
        cuts = cmim_cuts(plate.left + enclosure, y, plate.right - enclosure, y + size, size, tech.rule_nm("TV1.b"))
        metal = kdb.Box(plate.left, plate.top - enclosure, plate.right, y + size + enclosure)
    return [("TopMetal1", metal)] + [("TopVia1", cut) for cut in cuts]


def cmim_bottom_line(grid, column):
    """The Metal4 line of CA's bottom plates under inner `column`: the left part of the column's Metal5."""
    enclosure = tech.rule_nm("Mim.c")
    mim = grid.inner(0, column)
    width = min((grid.unit + 2 * enclosure - tech.rule_nm("Mn.f")) // 2, CMIM_LINE_WIDTH)
    width -= width % tech.grid_nm()
    return mim.left - enclosure, mim.left - enclosure + width


def cmim_capacitor_a(grid):
    """Every shape of CA and of its bottom plate routing, as (layer, box), and its pins as name to (layer, box)."""
    shapes = []
    enclosure = tech.rule_nm("Mim.c")
    via_size, via_space, via_enclosure = tech.rule_nm("Vn.a"), tech.rule_nm("Vn.b1"), tech.rule_nm("Vn.c1")
    arrangement = cmim_arrangement(grid.rows, grid.columns)

    # UNITS, each reaching up to its bus and down to its Metal4 line
    for row in range(grid.rows):
        for column in range(grid.columns):
            if arrangement[row][column] != "A":
                continue
            mim = grid.inner(row, column)
            shapes += cmim_unit_shapes(grid, mim)
            plate = mim.enlarged(-grid.inset, -grid.inset)
            reach = mim.top + grid.clearance + grid.bus
            shapes.append(("TopMetal1", kdb.Box(plate.left, plate.bottom, plate.right, reach)))
            bottom = mim.enlarged(enclosure, enclosure)
            shapes.append(("Metal5", bottom))
            left, right = cmim_bottom_line(grid, column)
            shapes += [("Via4", cut) for cut in cmim_cuts(left + via_enclosure, bottom.bottom + via_enclosure,
                                                        right - via_enclosure, bottom.top - via_enclosure,
                                                        via_size, via_space)]

    # TOP PLATE BUSES AND SPINE
    # Without a dummy column CB's spine stands only a clearance beyond the last column, so the
    # buses stop TM1.b short of it; they still reach the right edge of the last column's plate.
    first, last = grid.inner(0, 0), grid.inner(grid.rows - 1, grid.columns - 1)
    spine_right = grid.mim(0, 0).left - grid.clearance
    spine_left = spine_right - grid.bus
    other_spine = grid.span_x - spine_right
    bus_right = min(last.right, other_spine - tech.rule_nm("TM1.b"))
    buses = []
    for row in range(grid.rows):
        bottom = grid.inner(row, 0).top + grid.clearance
        buses.append(kdb.Box(spine_left, bottom, bus_right, bottom + grid.bus))
    spine = kdb.Box(spine_left, buses[0].bottom, spine_right, buses[-1].top)
    shapes += [("TopMetal1", bus) for bus in buses] + [("TopMetal1", spine)]

    # BOTTOM PLATE LINES AND HEADER
    header_bottom = grid.span_y + enclosure + tech.rule_nm("Mn.f")
    header_top = header_bottom + CMIM_HEADER_WIDTH
    lines = [cmim_bottom_line(grid, column) for column in range(grid.columns)]
    for left, right in lines:
        shapes.append(("Metal4", kdb.Box(left, first.bottom - enclosure, right, header_top)))
    header = kdb.Box(lines[0][0], header_bottom, lines[-1][1], header_top)
    shapes.append(("Metal4", header))
    return shapes, {"CA_TOP": ("TopMetal1", spine), "CA_BOT": ("Metal4", header)}


def cmim_dummies_left(grid):
    """The dummies of the left half with their ties: top rows tie upward, bottom rows downward, columns rightward."""
    shapes = []
    for row in range(grid.full_rows):
        for column in range(grid.full_columns // 2):
            if not grid.is_dummy(row, column):
                continue
            mim = grid.mim(row, column)
            shapes += cmim_unit_shapes(grid, mim)
            if row >= grid.dummy_ring + grid.rows:
                shapes += cmim_tie_shapes(grid, mim, "top")
            elif row < grid.dummy_ring:
                shapes += [(layer, grid.turned(box))
                           for layer, box in cmim_tie_shapes(grid, grid.turned(mim), "top")]
            else:
                shapes += cmim_tie_shapes(grid, mim, "right")
    return shapes


def cmim_dummy_frame(grid):
    """The Metal5 under every dummy unit: the array's Metal5 less the inner units' and their spacing, as boxes."""
    enclosure = tech.rule_nm("Mim.c")
    outer = kdb.Box(0, 0, grid.span_x, grid.span_y).enlarged(enclosure, enclosure)
    first, last = grid.inner(0, 0), grid.inner(grid.rows - 1, grid.columns - 1)
    hole = kdb.Box(first.left, first.bottom, last.right, last.top).enlarged(2 * enclosure, 2 * enclosure)
    return [kdb.Box(outer.left, outer.bottom, outer.right, hole.bottom),
            kdb.Box(outer.left, hole.top, outer.right, outer.top),
            kdb.Box(outer.left, hole.bottom, hole.left, hole.top),
            kdb.Box(hole.right, hole.bottom, outer.right, hole.top)]


def cmim_stack(cell, x1, x2, ring_side):
    """Metal2 to Metal4 and a row of each via from Metal1 to Metal5, over the ring's Metal1 side between x1 and x2."""
    end = max(tech.rule_nm("V1.c1"), tech.rule_nm("Vn.c1"))
    for via, upper in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
        rect(cell, upper, x1, ring_side.bottom, x2, ring_side.top)
        size = tech.rule_nm("V1.a" if via == "Via1" else "Vn.a")
        space = tech.rule_nm("V1.b" if via == "Via1" else "Vn.b")
        for cut in cmim_cuts(x1 + end, ring_side.bottom + end, x2 - end, ring_side.top - end, size, space):
            rect(cell, via, cut.left, cut.bottom, cut.right, cut.top)


def draw_cmim(layout, name, unit, rows, columns, dummy_ring=1):
    """Draw CA and CB into a new cell; pins CA_TOP CA_BOT CB_TOP CB_BOT and the ring's VSS. Returns (cell, CmimRecord).

    `unit` is the side in um of every square MIM, `rows` and `columns` count the inner units,
    half of them CA's, and `dummy_ring` the rings of dummy units around them. The top plate is
    the first terminal of the kit's cap_cmim, as in the schematic.

    A bad parameter raises CmimError before the cell is made. The unit runs from the largest of
    Mim.a, TM1.a and the root of Mim.f up to the root of Mim.g (75 um), all of the layout rules and
    well inside the 1 mm maxLW of the kit's cmim PCell, on the 5 nm grid. rows, columns and
    dummy_ring are whole counts within CMIM_INNER_ROWS, CMIM_INNER_COLUMNS and CMIM_DUMMY_RINGS.
    """
    unit_nm = cmim_validate(unit, rows, columns, dummy_ring)
    grid = CmimGrid(unit_nm, rows, columns, dummy_ring)
    cell = layout.create_cell(name)

    # CA, AND CB AS CA TURNED
    shapes, pins = cmim_capacitor_a(grid)
    shapes += cmim_dummies_left(grid)
    for layer, box in shapes:
        for drawn in (box, grid.turned(box)):
            rect(cell, layer, drawn.left, drawn.bottom, drawn.right, drawn.top)
    for net, (layer, box) in pins.items():
        pin(cell, layer, net, box)
        pin(cell, layer, net.replace("CA_", "CB_"), grid.turned(box))

    # DUMMY FRAME AND SUBSTRATE RING
    if dummy_ring:
        for box in cmim_dummy_frame(grid):
            rect(cell, "Metal5", box.left, box.bottom, box.right, box.top)
    inner = cell.bbox().enlarged(taps.RING_CLEARANCE, taps.RING_CLEARANCE)
    _, metals = taps.ring(cell, "p", inner)
    pin(cell, "Metal1", CMIM_SUPPLY, metals[0])
    if dummy_ring:
        bottom_side, top_side = metals[0], metals[1]
        for corner in (grid.mim(0, 0), grid.mim(0, grid.full_columns - 1)):
            rect(cell, "Metal5", corner.left, bottom_side.bottom, corner.right, 0)
            rect(cell, "Metal5", corner.left, grid.span_y, corner.right, top_side.top)
            for side in (bottom_side, top_side):
                cmim_stack(cell, corner.left, corner.right, side)

    box = cell.bbox()
    record = CmimRecord(name, unit_nm / 1000, rows, columns, dummy_ring, cmim_arrangement(rows, columns),
                        box.width() / 1000, box.height() / 1000)
    for net, (layer, drawn) in pins.items():
        record.pins[net] = (layer, drawn.to_dtype(layout.dbu))
        record.pins[net.replace("CA_", "CB_")] = (layer, grid.turned(drawn).to_dtype(layout.dbu))
    record.pins[CMIM_SUPPLY] = ("Metal1", metals[0].to_dtype(layout.dbu))
    return cell, record


# CAP_CMIM SINGLE CAPACITOR
# One capacitor, one square MIM or a row of equal square units, with no dummies. Each unit
# has its own Metal5 bottom plate, taken down over a Metal4 header that joins them; each
# unit's TopMetal1 plate reaches up to a bus above the row. The header carries BOT and the
# bus TOP, both outside the MIM. A substrate ring on VSS surrounds it.

CMIM_PERIMETER_CAPACITANCE = 40e-12  # F/m, CMIMP target, process specification 2.12, as CJSW of the kit's cmim_core
CMIM_UNITS = (1, 8)  # units of a single capacitor


def cmim_unit_capacitance(side_nm):
    """Nominal farads of one square unit of `side_nm`: its area and its perimeter."""
    side = side_nm * 1e-9
    return CMIM_AREA_CAPACITANCE * side ** 2 + CMIM_PERIMETER_CAPACITANCE * 4 * side


@dataclass
class CmimSingleRecord:
    name: str
    side: float  # um, each square MIM
    units: int
    box: kdb.DBox = None  # um, the cell
    ring: str = "p"
    supply: str = CMIM_SUPPLY
    pins: dict = field(default_factory=dict)  # pin name to (metal, box in um)

    @property
    def area_um2(self):
        """MIM area of all units."""
        return self.units * self.side ** 2

    def capacitance(self):
        """Nominal farads from the area and the perimeter of the MIM; the process spreads it by 10 %."""
        return self.units * cmim_unit_capacitance(round(self.side * 1000))

    def schematic(self):
        devices = [{"kind": "cmim", "name": f"C_{index + 1}", "w": self.side, "l": self.side,
                    "plus": "TOP", "minus": "BOT"} for index in range(self.units)]
        shape = "one MIM" if self.units == 1 else f"{self.units} MIM units in parallel"
        title = (f"laven_cells {self.name}: one cap_cmim capacitor, {shape} of {self.side:g} um by {self.side:g} um, "
                 f"{self.capacitance() * 1e12:.3f} pF drawn; typed by laven.views")
        return {"title": title, "ports": [("TOP", "inout"), ("BOT", "inout"), (self.supply, "inout")],
                "devices": devices}


def plan_cmim_single(capacitance, units=None):
    """(side in um on the grid, unit count) whose nominal capacitance is nearest to `capacitance` farads.

    Without `units`, one plate is drawn when it stays within Mim.g, and otherwise the fewest
    equal units that do. The capacitance lies between one unit of the least side (the largest of
    Mim.a, TM1.a and the root of Mim.f) and CMIM_UNITS' most units of the largest side, the root
    of Mim.g, all of the layout rules.
    """
    least, largest, reason = cmim_unit_range()
    low, high = CMIM_UNITS
    smallest = cmim_unit_capacitance(least)
    biggest = cmim_unit_capacitance(largest)
    legal = f"the legal range is {smallest:.3g} to {high * biggest:.4g} F"
    if not number(capacitance):
        raise CmimError(f"capacitance = {capacitance!r} F is no finite number; {legal}")
    if capacitance < smallest:
        raise CmimError(f"capacitance = {capacitance!r} F is below one unit of the least side {least / 1000:g} um "
                        f"set by {reason}, {smallest:.3g} F; {legal}")
    if capacitance > high * biggest:
        raise CmimError(f"capacitance = {capacitance!r} F is above {high} units of the largest side "
                        f"{largest / 1000:g} um set by the MIM area Mim.g, {high * biggest:.4g} F; {legal}")
    if units is None:
        units = math.ceil(capacitance / biggest)
    elif not whole_in(units, low, high):
        raise CmimError(f"units = {units!r} is illegal; a single capacitor has {low} to {high} units")
    elif capacitance / units > biggest:
        raise CmimError(f"units = {units} is too few for {capacitance!r} F; each unit would pass the MIM area Mim.g "
                        f"of {tech.rule('Mim.g'):g} um2")
    elif capacitance / units < smallest:
        raise CmimError(f"units = {units} is too many for {capacitance!r} F; each unit would be below the least side "
                        f"{least / 1000:g} um set by {reason}")

    # SIDE, the root of area and perimeter, then the nearer of its two grid neighbours
    area, perimeter = CMIM_AREA_CAPACITANCE * 1e-18, CMIM_PERIMETER_CAPACITANCE * 4e-9  # F per nm2, F per nm
    wanted = capacitance / units
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * wanted)) / (2 * area)
    grid = tech.grid_nm()
    below = math.floor(side / grid) * grid
    chosen = min((below, below + grid), key=lambda nm: abs(cmim_unit_capacitance(nm) - wanted))
    return min(max(chosen, least), largest) / 1000, units


def draw_cmim_single(layout, name, capacitance, units=None):
    """Draw one capacitor of `capacitance` farads into a new cell; pins TOP BOT and the ring's VSS.

    TOP is the top plate, the first terminal of the kit's cap_cmim, on a TopMetal1 bus above
    the MIM; BOT is the bottom plate, on a Metal4 header below it. Returns (cell, CmimSingleRecord).

    A bad parameter raises CmimError before the cell is made; the limits of capacitance and units
    are those of plan_cmim_single().
    """
    side, units = plan_cmim_single(capacitance, units)
    side_nm = round(side * 1000)
    grid = CmimGrid(side_nm, 1, units, 0)
    cell = layout.create_cell(name)
    enclosure = tech.rule_nm("Mim.c")
    header_top = -enclosure
    header_bottom = header_top - CMIM_HEADER_WIDTH
    bus_bottom = side_nm + grid.clearance
    bus_top = bus_bottom + grid.bus

    # UNITS, each plate up to the bus and each Metal5 down over the header
    for column in range(units):
        mim = grid.mim(0, column)
        for layer, box in cmim_unit_shapes(grid, mim):
            rect(cell, layer, box.left, box.bottom, box.right, box.top)
        plate = mim.enlarged(-grid.inset, -grid.inset)
        rect(cell, "TopMetal1", plate.left, plate.bottom, plate.right, bus_top)
        rect(cell, "Metal5", mim.left - enclosure, header_bottom, mim.right + enclosure, mim.top + enclosure)
        vias(cell, "Via4", mim.left - enclosure, header_bottom, mim.right + enclosure, header_top)

    # BUS AND HEADER
    first, last = grid.mim(0, 0), grid.mim(0, units - 1)
    bus = rect(cell, "TopMetal1", first.left + grid.inset, bus_bottom, last.right - grid.inset, bus_top)
    header = rect(cell, "Metal4", first.left - enclosure, header_bottom, last.right + enclosure, header_top)
    pin(cell, "TopMetal1", "TOP", bus)
    pin(cell, "Metal4", "BOT", header)

    # SUBSTRATE RING
    inner = cell.bbox().enlarged(taps.RING_CLEARANCE, taps.RING_CLEARANCE)
    _, metals = taps.ring(cell, "p", inner)
    pin(cell, "Metal1", CMIM_SUPPLY, metals[0])

    record = CmimSingleRecord(name, side_nm / 1000, units, cell.dbbox())
    for net, (layer, drawn) in (("TOP", ("TopMetal1", bus)), ("BOT", ("Metal4", header)),
                                (CMIM_SUPPLY, ("Metal1", metals[0]))):
        record.pins[net] = (layer, drawn.to_dtype(layout.dbu))
    return cell, record
