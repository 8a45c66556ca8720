# ------------------------------------------------------------------------------
# plot_layout.py: the six drawn core cells side by side
# ------------------------------------------------------------------------------
"""Usage: plot_layout.py GDS_FOLDER OUT.png"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["frontend", "decision_comparator", "residue_comparator", "integrator", "hold", "packet"]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# ------------------------------------------------------------------------------
# Picture, in um and pixels
# ------------------------------------------------------------------------------
NAME_LAYER = (1000, 0)   # off the kit's layer map
NAME_GAP   = 3.0
CELL_GAP   = 40.0
MARGIN     = 4.0
FOOTER     = 14.0        # room for two lines of names
WIDTH      = 1600


def place_cells(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in CELLS:
        path = os.path.join(folder, name + ".gds")
        if not os.path.isfile(path):
            raise FileNotFoundError(f"{path} is missing; run make layout first")
        layout.read(path)

    # The view draws all texts in one font, so the pin texts go from this copy:
    # at this scale they would cover the small cells.
    for index in layout.layer_indexes():
        for cell in layout.each_cell():
            for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
                cell.shapes(index).erase(shape)

    core = layout.create_cell("core")
    names = layout.layer(*NAME_LAYER)
    x = 0
    for name in CELLS:
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"{name}.gds holds no cell named {name}")
        box = cell.bbox()
        core.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        label = db.Text(f"{name}\n{box.width() / 1000:.1f} x {box.height() / 1000:.1f} um",
                        db.Trans(x + box.width() // 2, -round(NAME_GAP / layout.dbu)))
        label.halign = db.HAlign.HAlignCenter
        label.valign = db.VAlign.VAlignTop
        core.shapes(names).insert(label)
        x += box.width() + round(CELL_GAP / layout.dbu)
    return layout, core


def render(layout, core, path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = core
    view.load_layer_props(LAYER_PROPERTIES)

    name_properties = lay.LayerPropertiesNode()
    name_properties.source = f"{NAME_LAYER[0]}/{NAME_LAYER[1]}@{index + 1}"
    name_properties.frame_color = 0x000000
    view.insert_layer(view.end_layers(), name_properties)
    view.max_hier()

    margin = round(MARGIN / layout.dbu)
    box = core.bbox().enlarged(margin, margin)
    box.bottom -= round(FOOTER / layout.dbu)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(path, WIDTH, height, 0, 2, 0, box.to_dtype(layout.dbu), False)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    layout, core = place_cells(argv[1])
    render(layout, core, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
