import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layers drawn, bottom to top, with their colours
LAYERS = [
    ("nwell", 64, 20, 0xB0D0FF),
    ("diff", 65, 20, 0x40C040),
    ("tap", 65, 44, 0x208020),
    ("poly", 66, 20, 0xE03030),
    ("li1", 67, 20, 0xA040E0),
    ("met1", 68, 20, 0x4060FF),
    ("met2", 69, 20, 0xE0A000),
    ("met3", 70, 20, 0x00B0B0),
    ("met4", 71, 20, 0x808080),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None or top.name != "ml_slice":
        raise SystemExit(f"{gds}: top cell is not ml_slice")

    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name.startswith("met") else 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = 1600
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} pixels, cell {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: ml_slice_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
