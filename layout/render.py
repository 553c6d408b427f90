# ----------------------------------------------------------------------
# render.py  PNG picture of the drawn core from its GDS
# ----------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------
# Layers drawn, bottom to top
# ----------------------------------------------------------------------

LAYERS = [
    # name     layer datatype  fill       dither
    ("nwell",     64, 20, 0xb0b070, 2),
    ("diff",      65, 20, 0x30a030, 0),
    ("tap",       65, 44, 0x208080, 0),
    ("poly",      66, 20, 0xd03030, 0),
    ("hipo",      86, 20, 0xe080e0, 3),
    ("li",        67, 20, 0x8050c0, 2),
    ("met1",      68, 20, 0x3060e0, 2),
    ("met2",      69, 20, 0xe08020, 3),
    ("met3",      70, 20, 0x20c0c0, 3),
    ("met4",      71, 20, 0x806020, 3),
]


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "1.5")
    index = view.load_layout(gds, False)
    view.max_hier()

    for name, layer, datatype, color, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = dither
        props.width = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    labels = lay.LayerPropertiesNode()
    labels.source = f"*/5@{index + 1}"
    labels.name = "labels"
    labels.frame_color = 0x000000
    view.insert_layer(view.end_layers(), labels)

    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py CORE.gds OUT.png")
    render(sys.argv[1], sys.argv[2], 900, 700)
