"""Render the first integrator's GDS to the small picture in doc/integ1_layout.png."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown: wells, diffusion, poly, local interconnect, metals 1 to 4 and the MIM plate
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    props = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(props):
        view.load_layer_props(props)
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 800, 800, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
