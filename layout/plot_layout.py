"""PNG pictures of the drawn cells for the datasheet, from the GDS files that make gds writes."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDE = {(14, 0), (7, 0), (28, 0), (111, 0), (52, 0), (51, 0), (63, 0), (26, 0), (40, 0), (46, 21),
        (1, 20), (7, 21), (33, 0), (31, 2), (32, 0)}


def plot(gds, png, width):
    if not os.path.exists(gds):
        sys.exit("plot_layout.py: %s is missing (make gds)" % gds)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key not in HIDE and node.source_datatype in (0,)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    os.makedirs("doc/plots", exist_ok=True)
    plot("build/gds/core.gds", "doc/plots/core_layout.png", 900)
    plot("build/gds/tail.gds", "doc/plots/tail_layout.png", 600)
    plot("build/gds/buf.gds", "doc/plots/buf_layout.png", 700)
    plot("build/gds/bias.gds", "doc/plots/bias_layout.png", 900)
