import sys

import klayout.db as kdb
import klayout.lay as klay

LAYERS = [
    ((64, 20), "#b0e0b0"), ((65, 20), "#30a030"), ((65, 44), "#207020"), ((66, 20), "#d03030"),
    ((67, 20), "#a0a0ff"), ((68, 20), "#4060ff"), ((69, 20), "#d0a000"), ((70, 20), "#00b0b0"),
    ((89, 44), "#ff80ff"), ((71, 20), "#808080"),
]


def main():
    source, target = sys.argv[1], sys.argv[2]
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = klay.LayerPropertiesNode()
        props.source = "%d/%d@1" % (layer, datatype)
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0 if (layer, datatype) in ((64, 20), (89, 44)) else 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(target, 900, 620)


if __name__ == "__main__":
    main()
