"""Layout picture with the kit's own layer colours (headless: klayout.lay LayoutView needs no display)."""
from pathlib import Path

import klayout.lay as lay

from .tech import KLAYOUT_TECH

LYP = KLAYOUT_TECH / "sg13g2.lyp"


def render_png(gds_path, cell_name, png_path, width_px=1200, highlights=(), window=None):
    """Write `png_path` showing `cell_name` of `gds_path`, all hierarchy levels, kit colours; returns the path.
    highlights: (layer, datatype, colour 0xRRGGBB, name) drawn on top in a bold frame (report markers).
    window: the area drawn (a klayout.db.DBox, um); default the cell's whole extent."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")   # white: readable in reports
    view.set_config("grid-visible", "false")
    idx = view.load_layout(str(gds_path), False)
    view.load_layer_props(str(LYP))                   # after load, so the kit's properties replace the defaults
    for layer, datatype, colour, name in highlights:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.frame_color = node.fill_color = colour
        node.dither_pattern = 5                       # sparse hatch: the layout stays readable below
        node.width = 3
        view.insert_layer(view.end_layers(), node)
    cv = view.cellview(idx)
    cv.cell = cv.layout().cell(cell_name)             # raises if the cell is absent, no silent empty picture
    view.max_hier()                                   # show sub-cell contents, not only frames
    if window is None:
        view.zoom_fit()
        box = cv.cell.dbbox()
    else:                                             # save_image fits the box to the picture's size
        view.zoom_box(window)
        box = window
    height_px = max(1, round(width_px * box.height() / box.width())) if box.width() > 0 else width_px
    png_path = Path(png_path)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png_path), width_px, height_px)
    return png_path
