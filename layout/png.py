"""Writes a PNG of a GDS (the README's layout picture).

    $PYTHON_EXE layout/png.py build/layout/yamaq_fe.gds docs/yamaq_fe_layout.png [WIDTH_PX]

Draws diffusion, poly, li, metal 1-3, wells and the thick-oxide marker of
the flattened top cell with KLayout's layout view (klayout.lay).
"""
import sys
import klayout.lay as lay

# (layer/datatype, fill colour, frame colour, dither pattern, name)
LAYERS = [
    ((64, 20), 0xb0e0b0, 0x60a060, 5, "nwell"),
    ((75, 20), 0xf0d0a0, 0xc08040, 9, "thick oxide"),
    ((65, 20), 0x40c040, 0x208020, 2, "diffusion"),
    ((66, 20), 0xff4040, 0xc00000, 2, "poly"),
    ((67, 20), 0x8080ff, 0x4040c0, 3, "li"),
    ((68, 20), 0x4090ff, 0x2050c0, 6, "metal1"),
    ((69, 20), 0xd040d0, 0x902090, 7, "metal2"),
    ((70, 20), 0xe0c020, 0xa08000, 8, "metal3"),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.load_layout(gds)
    view.max_hier()
    view.clear_layers()
    for (ln, dt), fill, frame, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{ln}/{dt}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.name = name
        view.insert_layer(view.end_layers(), props)
    for ln in (68, 69, 70):                       # port labels
        props = lay.LayerPropertiesNode()
        props.source = f"{ln}/5@1"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
