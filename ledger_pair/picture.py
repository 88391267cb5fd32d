"""PNG picture of a cell layout from its GDS, in the kit's layer colours."""

import argparse
import os
import struct
import sys
import tempfile
import zlib
from pathlib import Path

import klayout.lay as lay

GENERATOR = "ledger_pair.picture"
KIT_LYP = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

DEFAULT_WIDTH = 900
MIN_SIZE = 100
MAX_SIZE = 4000

# share of the cell width or height left free around it
MARGIN = 0.02

BACKGROUND = "#000000"
TEXT_COLOUR = "#ffffff"

# nSD and pSD with all their datatypes
HIDDEN_LAYERS = {7, 14}
NWELL = 31
HOLLOW = 1

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class PictureError(Exception):
    """An input or output that the picture cannot be made from or written to."""


def kit_lyp():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PictureError("PDK_ROOT is not set, so the kit's layer properties cannot be found (give --lyp)")
    return Path(pdk_root) / KIT_LYP


# layout and layers

def load(view, gds, cell_name):
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"{gds}: no such GDS file")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds}: cannot read as GDS ({error})") from None

    layout = view.cellview(index).layout()
    top_names = sorted(cell.name for cell in layout.top_cells())
    if cell_name not in top_names:
        found = ", ".join(top_names) if top_names else "none"
        raise PictureError(f"{gds}: no top cell {cell_name} (top cells: {found})")

    view.cellview(index).set_cell_name(cell_name)
    cell = layout.cell(cell_name)
    if cell.bbox().empty():
        raise PictureError(f"{gds}: cell {cell_name} has no shapes")
    return layout, cell


def drawn_layers(layout, cell):
    layers = set()
    for index in layout.layer_indexes():
        if not cell.begin_shapes_rec(index).at_end():
            info = layout.get_info(index)
            layers.add((info.layer, info.datatype))
    return layers


def apply_layer_properties(view, lyp, layers):
    lyp = Path(lyp)
    if not lyp.is_file():
        raise PictureError(f"{lyp}: no such layer-properties file")
    try:
        view.load_layer_props(str(lyp), False)
    except RuntimeError as error:
        raise PictureError(f"{lyp}: cannot read as layer properties ({error})") from None

    # a layer without an entry would be drawn in a made-up colour
    described = set()
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        if not properties.has_children():
            described.add((properties.source_layer, properties.source_datatype))
        node.next()
    missing = sorted(layers - described)
    if missing:
        names = ", ".join(f"{layer}/{datatype}" for layer, datatype in missing)
        raise PictureError(f"{lyp}: no entry for layer {names} of the layout")

    view.remove_unused_layers()

    # implants hidden, NWell as an outline
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        if properties.source_layer in HIDDEN_LAYERS:
            properties.visible = False
        elif properties.source_layer == NWELL:
            properties.dither_pattern = HOLLOW
        node.next()


# PNG

def with_text(png, entries):
    """The PNG with tEXt chunks put in right after its header."""
    header_end = len(PNG_SIGNATURE) + 8 + 13 + 4
    if not png.startswith(PNG_SIGNATURE) or png[len(PNG_SIGNATURE) + 4:len(PNG_SIGNATURE) + 8] != b"IHDR":
        raise PictureError("KLayout returned an image that is not a PNG")

    chunks = b""
    for keyword, text in entries.items():
        body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1", "replace")
        kind_and_body = b"tEXt" + body
        chunks += struct.pack(">I", len(body)) + kind_and_body + struct.pack(">I", zlib.crc32(kind_and_body))
    return png[:header_end] + chunks + png[header_end:]


def write_atomically(data, output):
    output = Path(output)
    try:
        handle, temporary = tempfile.mkstemp(dir=output.parent, prefix=f".{output.name}.", suffix=".tmp")
    except OSError as error:
        raise PictureError(f"{output}: cannot write ({error.strerror})") from None

    try:
        with os.fdopen(handle, "wb") as stream:
            stream.write(data)
        os.chmod(temporary, 0o644)
        os.replace(temporary, output)
    except OSError as error:
        os.unlink(temporary)
        raise PictureError(f"{output}: cannot write ({error.strerror})") from None


# picture

def parse_window(text):
    """x1,y1,x2,y2 in um, as given on the command line."""
    try:
        x1, y1, x2, y2 = (float(part) for part in text.split(","))
    except ValueError:
        raise PictureError(f"window {text!r} is not four numbers x1,y1,x2,y2 in um") from None
    if x2 <= x1 or y2 <= y1:
        raise PictureError(f"window {text!r} is empty")
    return x1, y1, x2, y2


def render(cell_name, gds, output, width=DEFAULT_WIDTH, lyp=None, window=None):
    """Write the picture of the cell, or of a window of it in um, and return its caption."""
    if not MIN_SIZE <= width <= MAX_SIZE:
        raise PictureError(f"width {width} px is outside {MIN_SIZE} to {MAX_SIZE} px")
    lyp = kit_lyp() if lyp is None else lyp

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", TEXT_COLOUR)
    view.set_config("default-font-size", "1")

    layout, cell = load(view, gds, cell_name)
    apply_layer_properties(view, lyp, drawn_layers(layout, cell))
    view.max_hier()

    extent = cell.dbbox()
    if window is not None:
        extent = extent & type(extent)(*window)
        if extent.empty() or extent.width() <= 0 or extent.height() <= 0:
            raise PictureError(f"{gds}: window {window} lies outside cell {cell_name}")
    frame = extent.enlarged(MARGIN * extent.width(), MARGIN * extent.height())
    height = round(width * frame.height() / frame.width())
    if not MIN_SIZE <= height <= MAX_SIZE:
        raise PictureError(f"{gds}: cell {cell_name} would be {height} px high at {width} px wide, "
                           f"outside {MIN_SIZE} to {MAX_SIZE} px")

    # oversampling 2 smooths the thin stipple lines and keeps the PNG small
    pixels = view.get_pixels_with_options(width, height, 0, 2, 0.0, frame)

    part = "" if window is None else f", window from ({extent.left:.2f}, {extent.bottom:.2f}) um"
    caption = (f"{cell_name} layout{part}, {extent.width():.2f} um by {extent.height():.2f} um, "
               f"rendered by {GENERATOR} from {gds}")
    png = with_text(pixels.to_png_data(), {
        "Software": f"{GENERATOR} from {gds}",
        "Description": caption,
    })
    write_atomically(png, output)
    return caption


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}", description=__doc__)
    parser.add_argument("cell", help="top cell to draw")
    parser.add_argument("gds", help="GDS file holding the cell")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--width", type=int, default=DEFAULT_WIDTH, help="picture width in pixels")
    parser.add_argument("--lyp", help="layer-properties file (default: the kit's, under $PDK_ROOT)")
    parser.add_argument("--window", help="part of the cell to draw, x1,y1,x2,y2 in um")
    arguments = parser.parse_args(argv)

    try:
        window = None if arguments.window is None else parse_window(arguments.window)
        caption = render(arguments.cell, arguments.gds, arguments.output, arguments.width, arguments.lyp, window)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
