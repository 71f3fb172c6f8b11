# ----------------------------------------------------------------------------
# plot_layout.py  Renders a drawn cell to a small PNG
# ----------------------------------------------------------------------------

import argparse
import os

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Two layers that the kit leaves unused, for the leaf names and the scale
# bar on white panels
NOTE_LAYER  = db.LayerInfo(1000, 0)
PANEL_LAYER = db.LayerInfo(1000, 1)
TEXT_HEIGHT = 5.0
SCALE_BAR   = 20.0


def lettering(text, x, y, dbu):
    """TEXT as polygons centred on x y (um), and the panel to go behind it."""
    glyphs = db.TextGenerator.default_generator()
    region = glyphs.text(text, dbu, TEXT_HEIGHT / (glyphs.height() * glyphs.dbu()))
    box = region.bbox()
    region.move(db.Vector(round(x / dbu) - box.center().x, round(y / dbu) - box.center().y))
    return region, region.bbox().enlarged(round(1.0 / dbu), round(1.0 / dbu))


def annotate(layout, top, scale_bar=SCALE_BAR):
    dbu = layout.dbu
    notes = top.shapes(layout.insert_layer(NOTE_LAYER))
    panels = top.shapes(layout.insert_layer(PANEL_LAYER))

    # leaf names
    for instance in top.each_inst():
        middle = instance.dbbox().center()
        region, panel = lettering(instance.cell.name, middle.x, middle.y, dbu)
        notes.insert(region)
        panels.insert(panel)

    # scale bar in the south-west corner of the outline
    outline = top.dbbox()
    x0 = outline.left + 0.04 * outline.width()
    y0 = outline.bottom + 0.04 * outline.height()
    region, panel = lettering(f"{scale_bar:g} um", x0 + scale_bar / 2, y0 + 2.0 + TEXT_HEIGHT / 2, dbu)
    bar = db.DBox(x0, y0, x0 + scale_bar, y0 + 1.0)
    notes.insert(region)
    notes.insert(bar)
    panels.insert(panel + bar.enlarged(1.0, 1.0).to_itype(dbu))


def note_layer(index, info, color):
    node = lay.LayerPropertiesNode()
    node.source = f"{info.layer}/{info.datatype}@{index + 1}"
    node.fill_color = color
    node.frame_color = 0x000000 if info == PANEL_LAYER else color
    node.dither_pattern = 0
    return node


def render(gds, png, cell, width, height, scale_bar=SCALE_BAR):
    view = lay.LayoutView(True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"{gds} has no cell {cell}")
    annotate(layout, top, scale_bar)

    view.insert_layer(view.end_layers(), note_layer(index, PANEL_LAYER, 0xffffff))
    view.insert_layer(view.end_layers(), note_layer(index, NOTE_LAYER, 0x000000))

    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description="Render a cell of a GDS file to PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="lna_core")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    parser.add_argument("--scale", type=float, default=SCALE_BAR, help="length of the scale bar (um)")
    arguments = parser.parse_args()
    render(arguments.gds, arguments.png, arguments.cell, arguments.width, arguments.height, arguments.scale)


if __name__ == "__main__":
    main()
