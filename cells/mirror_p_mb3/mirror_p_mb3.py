"""Draws mirror_p_mb3: the amplifier's Vgs/R mirror, MB3 feeding MB4, MP3, MP4, MBNS, MQNS and MCNS, in four rows."""

from laven import mirror

TYPED_VIEWS = True


def draw(layout):
    outputs = {"NBB": 5, "A1": 25, "A2": 25, "NBB2": 2, "VABN": 2, "VBNC": 2}
    return mirror.draw_units(layout, "mirror_p_mb3", "pmos", finger_width=7.05, length=3.0, reference=5,
                             outputs=outputs, rows=4, ends=("A1", "A2", "REF", "NBB"), balanced=[("A1", "A2")])
