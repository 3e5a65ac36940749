import sys

import klayout.lay as lay

# LAYERS
COLOURS = {"Active drawing": 0xc8c8c8, "M2 drawing": 0x1f5fbf, "M3 drawing": 0xc03030, "M4 drawing": 0x2a9a40,
           "M5 drawing": 0xd08a00, "M6 drawing": 0x7a3fb0}


def main():
    if len(sys.argv) != 4:
        print("usage: plot.py LAYOUT.gds LAYERS.lyp OUT.png", file=sys.stderr)
        return 2
    layout, layers, image = sys.argv[1:]
    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(layers)
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    for node in view.each_layer():
        shown = [name for name in COLOURS if node.name.endswith(name)]
        node.visible = bool(shown)
        if shown:
            node.fill_color = node.frame_color = COLOURS[shown[0]]
            node.dither_pattern = 0 if shown[0] == "Active drawing" else 1
            node.width = 1
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, 480, 480)
    return 0


if __name__ == "__main__":
    sys.exit(main())
