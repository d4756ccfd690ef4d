"""A small picture of a drawn cell: make layout-png (docs/bank_inj_layout.png, docs/inj_pair_layout.png).

    $PYTHON_EXE layout/plot_layout.py build/layout/bank_inj.gds docs/bank_inj_layout.png

Renders the GDS with KLayout's LayoutView (klayout.lay) in the kit's layer colours
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp), every level of the hierarchy, showing
the layers that tell the floorplan: Activ, GatPoly, NWell, Metal2 to Metal5, MIM, TopMetal1 and the
port labels, its longer side 1600 pixels. Exits non-zero if the file, its top cell or the layer file is missing.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (31, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0),
         (30, 25), (50, 25), (126, 25)}
WIDTH = 1600


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    if not os.path.exists(argv[1]):
        print(f"plot_layout.py: no {argv[1]}", file=sys.stderr)
        return 1
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(lyp):
        print(f"plot_layout.py: no layer file {lyp}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.load_layout(argv[1], True)
    if view.cellview(0).layout().top_cell() is None:
        print(f"plot_layout.py: {argv[1]} has no top cell", file=sys.stderr)
        return 1
    view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    if box.width() >= box.height():               # the longer side WIDTH pixels (and a margin)
        width, height = WIDTH, int(WIDTH * box.height() / box.width()) + 20
    else:
        width, height = int(WIDTH * box.width() / box.height()) + 20, WIDTH
    view.save_image(argv[2], width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
