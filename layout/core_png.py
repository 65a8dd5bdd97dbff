"""Render the drawn core's GDS to a small PNG with the PDK's layer colours."""

import os
import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # implant, marker and text-only layers hide the devices
    keep = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (64, 18), (66, 44), (67, 44), (68, 44), (69, 44)}
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in keep
        shown += props.visible
        view.set_layer_properties(it, props)
        it.next()
    if shown == 0:
        raise SystemExit("no drawing layers found in the layer properties")

    view.zoom_fit()
    view.save_image(png, 1400, 660)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: core_png.py CORE.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
