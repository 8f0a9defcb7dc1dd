"""Rectangles, contact and via rows, and pin labels, in database units on the kit's grid."""

import klayout.db as kdb

from laven import tech


class GridError(ValueError):
    pass


def on_grid(value_nm):
    return value_nm % tech.grid_nm() == 0


def snap_down(value_nm):
    return value_nm - value_nm % tech.grid_nm()


def check_grid(*values_nm):
    for value in values_nm:
        if not on_grid(value):
            raise GridError(f"coordinate {value} nm is off the {tech.grid_nm()} nm grid")


def layer_index(layout, name, purpose="drawing"):
    number, datatype = tech.layer(name, purpose)
    return layout.layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2, purpose="drawing"):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    check_grid(x1, y1, x2, y2)
    box = kdb.Box(x1, y1, x2, y2)
    cell.shapes(layer_index(cell.layout(), name, purpose)).insert(box)
    return box


def row_positions(low, high, size, space):
    """Lower edges of as many cuts of `size` as fit in [low, high] at `space`, centred on the grid."""
    pitch = size + space
    count = (high - low + space) // pitch
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + snap_down((high - low - used) // 2)
    return [start + index * pitch for index in range(count)]


def cut_array(cell, name, x1, y1, x2, y2, size, space, wide_space=None, crowded=None):
    """Square cuts filling the box [x1, x2] x [y1, y2]; returns how many were drawn.

    An array of more than `crowded` rows and columns takes `wide_space` between its columns.
    """
    xs = row_positions(x1, x2, size, space)
    ys = row_positions(y1, y2, size, space)
    if wide_space and crowded and len(xs) > crowded and len(ys) > crowded:
        xs = row_positions(x1, x2, size, wide_space)
    for x in xs:
        for y in ys:
            rect(cell, name, x, y, x + size, y + size)
    return len(xs) * len(ys)


def contacts(cell, x1, y1, x2, y2):
    return cut_array(cell, "Cont", x1, y1, x2, y2, tech.rule_nm("Cnt.a"), tech.rule_nm("Cnt.b"),
                     tech.rule_nm("Cnt.b1"), round(tech.rule("Cnt.b1_nr")))


def via_rules(name):
    """(size, space, wide space, crowded count, side enclosure, endcap) of a via layer from the rule table."""
    prefix = {"Via1": "V1", "Via2": "Vn", "Via3": "Vn", "Via4": "Vn"}.get(name)
    if prefix is None:
        raise ValueError(f"via layer {name!r} is unknown; the legal ones are Via1 to Via4")
    side = max(tech.rule_nm(f"{prefix}.c"), tech.rule_nm("Mn.c"))
    return (tech.rule_nm(f"{prefix}.a"), tech.rule_nm(f"{prefix}.b"), tech.rule_nm(f"{prefix}.b1"),
            round(tech.rule(f"{prefix}.b1_nr")), side, tech.rule_nm(f"{prefix}.c1"))


def vias(cell, name, x1, y1, x2, y2):
    """Cuts of `name` inside the overlap [x1, x2] x [y1, y2] of the metals below and above it.

    Every cut keeps the side enclosure on all four sides and the endcap on two opposite ones,
    so that each corner of the metal has an endcap side. The endcaps go on whichever pair of
    sides leaves more cuts.
    """
    size, space, wide_space, crowded, side, end = via_rules(name)
    insets = ((end, side), (side, end))
    counts = [len(row_positions(x1 + dx, x2 - dx, size, space)) * len(row_positions(y1 + dy, y2 - dy, size, space))
              for dx, dy in insets]
    dx, dy = insets[counts.index(max(counts))]
    return cut_array(cell, name, x1 + dx, y1 + dy, x2 - dx, y2 - dy, size, space, wide_space, crowded)


def vias1(cell, x1, y1, x2, y2):
    """Via1 inside the overlap of Metal1 and Metal2."""
    return vias(cell, "Via1", x1, y1, x2, y2)


def pin(cell, metal, text, box):
    """A pin shape over `box` and its label at the centre, on the metal's pin and text purposes."""
    rect(cell, metal, box.left, box.bottom, box.right, box.top, "pin")
    label_layer = layer_index(cell.layout(), metal, "text")
    centre = box.center()
    cell.shapes(label_layer).insert(kdb.Text(text, kdb.Trans(snap_down(centre.x), snap_down(centre.y))))
