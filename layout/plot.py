"""PNG of the mixer core's layout, for klayout -zz -r with -rd gds=... -rd png=..."""

import os

import pya

WIDTH_PX = 900
HEIGHT_PX = 1200

# drawn layers that show the arrays and the wiring; the rest would hide them
SHOWN = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (19, 0), (29, 0), (49, 0)}


def main():
    gds = globals().get("gds")
    png = globals().get("png")
    if not gds or not png:
        raise SystemExit("plot: give -rd gds=FILE -rd png=FILE")
    if not os.path.isfile(gds):
        raise SystemExit(f"plot: {gds}: no such file")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(png, WIDTH_PX, HEIGHT_PX)
    print(f"plot: {png} written from {gds}")


main()
