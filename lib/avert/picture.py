# Layout picture
import argparse
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

COMMIT_LIMIT = 200 * 1000
MARGIN = 20
BAR_BAND = 50
SMALLEST = 100
LARGEST = 8000

# Implants, thresholds, markers, the cell boundary, labels and pin copies are
# hidden because they lie over whole devices and hide the conductors under them.
HIDDEN_LAYERS = {
    "nsdm", "psdm", "npc", "lvtn", "hvtp", "hvtr", "ldntm", "rpm", "urpm",
    "areaid", "prBoundary", "text",
}
HIDDEN_PURPOSES = {"label", "pin"}

# The kit's colours suit a black background, so li, its contacts and met3
# are darkened to stay readable on white.
DARKER = {
    "licon1": (0x6b6b00, 0x8c8c00),
    "li1": (0x8b5a2b, 0xc08a4a),
    "mcon": (0x303030, 0x505050),
    "met3": (0x00718a, 0x0099bb),
}


def fail(message):
    print(f"picture: {message}", file=sys.stderr)
    sys.exit(1)


def pixel_width(text):
    try:
        width = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"width '{text}' is not a whole number of pixels")
    if width < SMALLEST or width > LARGEST:
        raise argparse.ArgumentTypeError(f"width {width} is outside {SMALLEST} to {LARGEST} pixels")
    return width


def byte_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"limit '{text}' is not a whole number of bytes")
    if count < 0:
        raise argparse.ArgumentTypeError(f"limit {count} is negative")
    return count


def arguments():
    parser = argparse.ArgumentParser(prog="picture", description="Draw the top cell of a GDS file as a PNG picture.")
    parser.add_argument("gds", help="GDS file to read")
    parser.add_argument("png", help="PNG file to write")
    parser.add_argument("--width", type=pixel_width, default=1200, help="picture width in pixels (default 1200)")
    parser.add_argument("--limit", type=byte_count, default=COMMIT_LIMIT, help="size in bytes above which a picture is reported as too large to commit (default 200000)")
    return parser.parse_args()


def layer_file():
    root = os.environ.get("PDK_ROOT", "")
    if root == "":
        fail("PDK_ROOT is not set; point it at the folder that holds sky130A")
    path = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(path):
        fail(f"the kit's layer properties {path} do not exist")
    return path


def top_cell(path):
    if not os.path.isfile(path):
        fail(f"GDS file {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        fail(f"GDS file {path} cannot be read ({reason})")
    tops = layout.top_cells()
    if len(tops) == 0:
        fail(f"GDS file {path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        fail(f"GDS file {path} has {len(tops)} top cells ({names}), not one")
    cell = tops[0]
    if cell.bbox().empty():
        fail(f"top cell {cell.name} of {path} is empty")
    box = cell.dbbox()
    if box.width() <= 0 or box.height() <= 0:
        fail(f"top cell {cell.name} of {path} has no area ({box.width():.3f} x {box.height():.3f} um)")
    return cell.name, box


def set_layers(view):
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        layer, _, purpose = node.name.split(" - ")[0].partition(".")
        if layer in HIDDEN_LAYERS or purpose in HIDDEN_PURPOSES:
            node.visible = False
            view.set_layer_properties(layers, node)
        elif layer in DARKER and purpose == "drawing":
            node.frame_color, node.fill_color = DARKER[layer]
            view.set_layer_properties(layers, node)
        layers.next()


def frame(box, width):
    # Fit the cell inside the margins and keep a band below it for the scale bar
    inner = width - 2 * MARGIN
    scale = inner / box.width()
    tallest = width - 2 * MARGIN - BAR_BAND
    if box.height() * scale > tallest:
        scale = tallest / box.height()
    height = int(round(box.height() * scale)) + 2 * MARGIN + BAR_BAND
    half_width = width / scale / 2
    centre_x = box.center().x
    bottom = box.bottom - (MARGIN + BAR_BAND) / scale
    top = box.top + MARGIN / scale
    return height, db.DBox(centre_x - half_width, bottom, centre_x + half_width, top)


# Name the generator in a tEXt chunk after IHDR
def note_generator(path, gds):
    with open(path, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        fail(f"{path} is not a PNG file that starts with its header")
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    body = b"Comment\0" + f"written by lib/avert/picture.py from {gds}".encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    with open(path, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


def main():
    options = arguments()
    properties = layer_file()
    name, box = top_cell(options.gds)

    # Set up a light view with only the ruler of the grid
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "true")
    view.set_config("grid-show-ruler", "true")
    view.set_config("grid-style1", "invisible")
    view.set_config("grid-style2", "invisible")
    view.set_config("grid-ruler-color", "#000000")
    view.set_config("text-visible", "false")

    # Load the cell with the kit's colours
    view.load_layout(options.gds, True)
    view.load_layer_props(properties, True)
    set_layers(view)
    view.max_hier()

    # Draw and report
    height, window = frame(box, options.width)
    folder = os.path.dirname(options.png)
    if folder:
        os.makedirs(folder, exist_ok=True)
    view.save_image_with_options(options.png, options.width, height, 0, 0, 0, window, False)
    if not os.path.isfile(options.png):
        fail(f"KLayout wrote no picture to {options.png}")
    note_generator(options.png, options.gds)
    size = os.path.getsize(options.png)
    note = ", too large to commit" if size > options.limit else ""
    print(f"picture: wrote {options.png} ({options.width} x {height} px, {size / 1000:.1f} kB{note}),"
          f" {name} {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
