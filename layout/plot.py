import os
import sys

import pya

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

# layer, colour; everything else stays hidden
SHOWN = {
    (1, 0): 0x40c040, (5, 0): 0xd02020, (31, 0): 0xc0c0a0, (8, 0): 0x3060ff,
    (10, 0): 0xa040c0, (30, 0): 0xe08000, (67, 0): 0x20a0a0, (36, 0): 0x806040, (126, 0): 0x808080,
}


def snapshot(gds, cell, png, width, height, hide=()):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for layer in view.each_layer():
        key = (layer.source_layer, layer.source_datatype)
        layer.visible = key in SHOWN and layer.source_layer not in hide
        if layer.visible:
            layer.fill_color = layer.frame_color = SHOWN[key]
            layer.dither_pattern = 5 if key in ((31, 0), (36, 0), (126, 0), (67, 0)) else 1
    view.zoom_fit()
    view.save_image(png, width, height)


def main(gds, folder):
    snapshot(gds, "core", os.path.join(folder, "core_layout.png"), 1000, 480)
    # the capacitor plates cover the input pair, so the slice view leaves them out
    snapshot(gds, "core_slice", os.path.join(folder, "core_slice.png"), 560, 1000, hide=(36, 67, 126))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds", sys.argv[2] if len(sys.argv) > 2 else "doc")
