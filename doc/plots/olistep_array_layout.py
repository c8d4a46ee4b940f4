import os

import pya

gds = globals().get("gds", "build/layout/olistep_array.gds")
png = globals().get("png", "doc/plots/olistep_array_layout.png")
size = int(globals().get("size", "900"))
window = globals().get("box", "")

if not os.path.isfile(gds):
    raise SystemExit(f"{gds}: no such layout")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

if window:
    x1, y1, x2, y2 = (float(value) for value in window.split(","))
    target = pya.DBox(x1, y1, x2, y2)
else:
    target = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)

height = max(1, round(size * target.height() / target.width()))
view.save_image_with_options(png, size, height, 0, 0, 0, target, False)
