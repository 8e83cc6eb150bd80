# Layout picture

import argparse
import sys

import klayout.lay as lay

# layer colours, with the top two metals hatched so that what lies under them shows
COLOURS = {
    (64, 20): 0x80FF80,
    (64, 18): 0x40A040,
    (65, 20): 0x00C000,
    (65, 44): 0x00C000,
    (66, 20): 0xFF0000,
    (67, 20): 0x8080FF,
    (68, 20): 0x4040FF,
    (69, 20): 0xFF80FF,
    (70, 20): 0x00FFFF,
    (71, 20): 0xFFAA00,
    (72, 20): 0xAA5500,
    (89, 44): 0xFFFF00,
}
HATCHED = {71, 72}


def main():
    parser = argparse.ArgumentParser(description="Render a layout to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900)
    arguments = parser.parse_args()

    print(f"picture: rendering {arguments.gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(arguments.gds)
    view.max_hier()

    # show the drawn layers only
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in COLOURS
        if properties.visible:
            properties.fill_color = COLOURS[key]
            properties.frame_color = COLOURS[key]
            properties.dither_pattern = 5 if key[0] in HATCHED else 1
        view.set_layer_properties(layers, properties)
        layers.next()

    view.zoom_fit()
    view.save_image(arguments.png, arguments.size, arguments.size)
    print(f"picture: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
