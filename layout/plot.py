# ---------------------------------------------------------------------------
# plot.py   PNG of the drawn core
# ---------------------------------------------------------------------------

# klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/plots/core_layout.png

import os

import pya

gds = globals().get("gds", "build/layout/core.gds")
png = globals().get("png", "doc/plots/core_layout.png")
width = 800

# drawn layers only: wells, diffusion, poly, local interconnect, metals
shown = {
    (64, 18), (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20),
    (70, 20), (71, 20), (89, 44),
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.cellview(0).layout()
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in shown
    it.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")
