import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


# Later layers are painted over earlier ones, and the gaps in each stipple
# let the layers underneath show through
LAYERS = [   # name, layer, datatype, colour, dither pattern
    ("nwell", 64, 20, 0xc8b040, 1),
    ("diff", 65, 20, 0x2fa84f, 2),
    ("tap", 65, 44, 0xa07a20, 2),
    ("poly", 66, 20, 0xd03a2c, 11),
    ("li1", 67, 20, 0x9a6cd8, 9),
    ("mcon", 67, 44, 0x303030, 0),
    ("met1", 68, 20, 0x1f9ed0, 4),
    ("via1", 68, 44, 0x505050, 0),
    ("met2", 69, 20, 0xd02c9a, 8),
    ("via2", 69, 44, 0x404040, 0),
    ("met3", 70, 20, 0x2c6fd6, 13),
    ("via3", 70, 44, 0x303030, 0),
    ("met4", 71, 20, 0xe08a10, 4),
]
WIDTH = 1600
OVERSAMPLING = 2
MARGIN = 0.02   # of the larger cell side, on each side


class PictureError(ValueError):
    pass


# LOADING

def top_cell(path):
    """The single top cell of a GDS file, refused when it holds nothing."""
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"{path}: KLayout cannot read it ({error})") from error
    tops = layout.top_cells()
    if not tops:
        raise PictureError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise PictureError(f"{path}: {len(tops)} top cells ({names}), expected one")
    cell = tops[0]
    if cell.bbox().empty():
        raise PictureError(f"{path}: top cell {cell.name} is empty")
    shown = [layout.find_layer(layer, datatype) for _, layer, datatype, _, _ in LAYERS]
    if all(index is None or cell.begin_shapes_rec(index).at_end() for index in shown):
        raise PictureError(f"{path}: top cell {cell.name} has nothing on the layers shown")
    return cell.dbbox()


# RENDERING

def render(gds, png, width=WIDTH):
    if width < 16:
        raise PictureError(f"width {width} px is too small")

    # A stale picture from an earlier run must not pass for a new one
    png = Path(png)
    png.unlink(missing_ok=True)
    box = top_cell(gds)
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for label, layer, datatype, colour, pattern in LAYERS:
        properties = lay.LayerProperties()
        properties.name = label
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    try:
        view.save_image_with_options(str(png), width, height, 0, OVERSAMPLING, 0, box, False)
    except RuntimeError as error:
        raise PictureError(f"{png}: KLayout cannot write it ({error})") from error
    if not png.is_file() or png.stat().st_size == 0:
        raise PictureError(f"{png}: no image was written")
    return width, height


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="orogen_analog.picture", description="PNG picture of the top cell of a GDS file.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=WIDTH, help="image width in pixels")
    arguments = parser.parse_args(argv)
    try:
        width, height = render(arguments.gds, arguments.png, arguments.width)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.png}: {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
