"""Draws a cell of a GDS in the kit's layer colours into a PNG (python doc/layout_picture.py GDS PNG)."""

import argparse
import os
import sys
import struct
import tempfile
import zlib
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from laven import tech

SHOWN = ["NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM",
         "TopMetal1", "TopMetal2"]
WIDTH = 800  # pixels
MOST_WIDTH = 4000
TALLEST = 2.0  # height over width of the picture
MARGIN = 0.03  # of the longer side of the drawn box
BACKGROUND = "#ffffff"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class PictureError(RuntimeError):
    pass


def layer_table():
    path = tech.kit_root() / tech.LAYER_TABLE
    if not path.is_file():
        raise PictureError(f"the kit's layer table {path} is missing")
    return path


def open_view(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"{gds} is missing")
    view = klay.LayoutView()
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds} cannot be read: {error}") from None
    return view, index


def chosen_cell(layout, gds, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise PictureError(f"{gds} holds no cell {name}")
        return cell
    tops = list(layout.each_top_cell())
    if not tops:
        raise PictureError(f"{gds} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(layout.cell(index).name for index in tops))
        raise PictureError(f"{gds} has {len(tops)} top cells ({names}), so one must be named with --cell")
    return layout.cell(tops[0])


def drawn_box(layout, cell):
    """The box of every shape of the cell and its children on the shown layers, in um."""
    box = kdb.DBox()
    for name in SHOWN:
        index = layout.find_layer(*tech.layer(name))
        if index is not None:
            box += cell.dbbox_per_layer(index)
    return box


def framed(box):
    """The drawn box with a margin, widened so that the picture is never taller than TALLEST."""
    margin = MARGIN * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    if frame.height() > TALLEST * frame.width():
        extra = (frame.height() / TALLEST - frame.width()) / 2
        frame = frame.enlarged(extra, 0)
    return frame


def show_layers(view):
    shown = {tech.layer(name) for name in SHOWN}
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(node, properties)
        node.next()


def with_comment(data, text):
    """The PNG bytes with a tEXt chunk of key Comment placed after the IHDR chunk."""
    if data[:len(PNG_SIGNATURE)] != PNG_SIGNATURE or data[12:16] != b"IHDR":
        raise PictureError("KLayout wrote no PNG")
    end = len(PNG_SIGNATURE) + 12 + struct.unpack(">I", data[8:12])[0]
    body = b"tEXt" + b"Comment\0" + text.encode("latin-1", errors="replace")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    return data[:end] + chunk + data[end:]


def draw(gds, png, cell_name=None, width=WIDTH):
    """Write the picture and return its (width, height) in pixels; nothing is written on an error."""
    if not 16 <= width <= MOST_WIDTH:
        raise PictureError(f"the width must be 16 to {MOST_WIDTH} pixels, not {width}")
    table = layer_table()
    view, index = open_view(gds)
    layout = view.cellview(index).layout()
    cell = chosen_cell(layout, gds, cell_name)
    box = drawn_box(layout, cell)
    if box.empty() or box.area() == 0:
        raise PictureError(f"cell {cell.name} of {gds} has nothing drawn on {', '.join(SHOWN)}")

    view.select_cell(cell.cell_index(), index)
    view.load_layer_props(str(table))
    show_layers(view)
    view.max_hier()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    frame = framed(box)
    height = max(1, round(width * frame.height() / frame.width()))

    # The picture is drawn into a temporary file beside the target and moved over it when whole, so
    # that a failed drawing leaves an earlier picture in place.
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".png", dir=png.parent)
    os.close(handle)
    try:
        view.save_image_with_options(temporary, width, height, 0, 0, 0, frame, False)
        comment = f"Drawn by doc/layout_picture.py from {Path(gds).name}, cell {cell.name}"
        Path(temporary).write_bytes(with_comment(Path(temporary).read_bytes(), comment))
        os.chmod(temporary, 0o644)
        os.replace(temporary, png)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/layout_picture.py")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"picture width in pixels (default {WIDTH})")
    arguments = parser.parse_args(argv)
    try:
        width, height = draw(arguments.gds, arguments.png, arguments.cell, arguments.width)
    except (PictureError, tech.KitError) as error:
        print(f"layout_picture: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.png}: {width} x {height} pixels, {Path(arguments.png).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
