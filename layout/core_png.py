# core_png.py: picture of the drawn section core for docs/core.png (KLayout, batch).
# Run: klayout -zz -r layout/core_png.py -rd out=docs/core.png -rd gds="build/layout/a.gds ..."
# (`make core-png`). The cells are drawn one above the other, metal and device layers only.
import pya

out = globals().get("out", "docs/core.png")
files = globals().get("gds", "build/layout/ttd_hbridge.gds").split()

# sky130 GDS layers shown, with a fill colour each
LAYERS = [
    ((64, 20), 0xc0c0ff, "nwell"), ((65, 20), 0x40c040, "diff"), ((66, 20), 0xff4040, "poly"),
    ((66, 13), 0xff00ff, "poly res"), ((67, 20), 0x8080ff, "li"), ((68, 20), 0x4060ff, "met1"),
    ((69, 20), 0xff8000, "met2"), ((70, 20), 0x00c0c0, "met3"), ((71, 20), 0xc000c0, "met4"),
    ((72, 20), 0x808000, "met5"), ((89, 44), 0x606060, "capm"),
]

view = pya.LayoutView()
top_layout = pya.Layout()
top_layout.dbu = 0.001
top = top_layout.create_cell("core")
y = 0.0
for f in files:
    ly = pya.Layout()
    ly.read(f)
    src = ly.top_cell()
    cell = top_layout.create_cell(src.name)
    cell.copy_tree(src)
    bb = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(-bb.left, y - bb.top)))
    y -= bb.height() + 5.0

idx = view.create_layout(False)
view.cellview(idx).layout().assign(top_layout)
view.cellview(idx).cell = view.cellview(idx).layout().cell("core")
for (ld, colour, name) in LAYERS:
    lp = pya.LayerPropertiesNode()
    lp.source = "%d/%d@1" % ld
    lp.fill_color = colour
    lp.frame_color = colour
    lp.dither_pattern = 5
    lp.name = name
    view.insert_layer(view.end_layers(), lp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(out, 1400, 1000)
print("wrote", out)
