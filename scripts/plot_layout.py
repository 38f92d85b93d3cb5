"""Draw build/layout/peat_array.gds into doc/plots/array_layout.png and a close-up
of the bitcells into doc/plots/cell_closeup.png."""

import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/peat_array.gds"
array_png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/array_layout.png"
closeup_png = sys.argv[3] if len(sys.argv) > 3 else "doc/plots/cell_closeup.png"
source = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout", "peat_array.tcl")

# WHOLE ARRAY
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(array_png, 1000, 600)

# CLOSE-UP
# The kit's layer colours draw nwell and met2 alike and licon1 near white, so
# the close-up has its own. Layers are drawn in list order, the last on top.
LAYERS = [  # legend name, layer, datatype, colour, stipple
    ("NWELL", 64, 20, 0xc58cff, 3),
    ("DIFFUSION", 65, 20, 0x1aa31a, 0),
    ("TAP", 65, 44, 0x8a6d00, 0),
    ("POLY", 66, 20, 0xe01010, 4),
    ("LI1", 67, 20, 0x4f9fff, 9),
    ("MET1", 68, 20, 0x0020c0, 13),
    ("MET2", 69, 20, 0xff8c00, 12),
    ("LICON1 CONTACT", 66, 44, 0x000000, 0),
    ("MCON CONTACT", 67, 44, 0x808080, 1),
    ("VIA1", 68, 44, 0x8a00d0, 0),
]
FRAME = (255, 1)
BACK = (255, 2)
TEXT = (255, 0)

with open(source) as tcl:
    pitch = {name: float(value) for name, value in re.findall(r"^set (W|H|TAP) +([\d.]+)", tcl.read(), re.M)}
W, H, TAP = pitch["W"], pitch["H"], pitch["TAP"]

layout = db.Layout()
layout.read(gds)
array = layout.top_cell()
um = lambda value: int(round(value / layout.dbu))
font = db.TextGenerator.default_generator()
capital = font.text("H", layout.dbu).bbox().height() * layout.dbu

# Columns 0 and 1 of rows 7 and 8, with the tap row between them.
bottom = 7 * H
top = bottom + 2 * H + TAP
margin = 0.2
window = db.Box(um(-margin), um(bottom - margin), um(2 * W + margin), um(top + margin))
closeup = layout.create_cell("closeup")
closeup.insert(db.CellInstArray(layout.clip(array.cell_index(), window), db.Trans()))


def label(text, x, y, height, back=False):
    scale = height / capital
    closeup.shapes(layout.layer(*TEXT)).insert(font.text(text, layout.dbu, scale).moved(um(x), um(y)))
    if back:
        width = len(text) * font.dwidth() * scale
        closeup.shapes(layout.layer(*BACK)).insert(db.Box(um(x - 0.06), um(y - 0.06), um(x + width + 0.04), um(y + height + 0.06)))


# legend
x_legend = 2 * W + 0.9
for row, (name, number, datatype, colour, stipple) in enumerate(LAYERS):
    y = top - row * 0.75
    closeup.shapes(layout.layer(number, datatype)).insert(db.Box(um(x_legend), um(y - 0.5), um(x_legend + 0.5), um(y)))
    label(name, x_legend + 0.8, y - 0.4, 0.3)

# One bitcell of row 8 is framed and its devices named. The offsets follow the
# half cell of the drawing and its copy turned about the cell centre.
y_cell = bottom + H + TAP
closeup.shapes(layout.layer(*FRAME)).insert(db.Box(0, um(y_cell), um(W), um(y_cell + H)))
for name, x, y in [("PG", 1.05, 0.2), ("PD", 1.05, 2.2), ("PU", 1.45, 1.4),
                   ("PG", 3.6, 2.45), ("PD", 3.3, 0.5), ("PU", 3.3, 1.3), ("TAP", 0.35, -0.9)]:
    label(name, x, y_cell + y, 0.3, back=True)
label("PG PASS GATE   PD PULL-DOWN   PU PULL-UP   FRAME = ONE BITCELL", 0, bottom - 0.75, 0.3)

view = lay.LayoutView()
index = view.create_layout(False)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell_name = "closeup"
view.clear_layers()
for number, datatype, colour, stipple, width in (
        [(number, datatype, colour, stipple, 1) for _, number, datatype, colour, stipple in LAYERS]
        + [(*FRAME, 0x000000, 1, 2), (*BACK, 0xffffff, 0, 1), (*TEXT, 0x000000, 0, 1)]):
    props = lay.LayerProperties()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.width = width
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_box(db.DBox(-0.4, bottom - 0.95, x_legend + 5.0, top + 0.4))
view.save_image(closeup_png, 1300, 680)
