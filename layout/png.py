# Layout picture

import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, with fill, frame and dither
LAYERS = [
    (31, 0, 0x9AD29A, 0x5E9E5E, 1, "NWell"),
    (1, 0, 0x3BB33B, 0x267326, 5, "Activ"),
    (5, 0, 0xE0322F, 0xA01E1C, 5, "GatPoly"),
    (128, 0, 0xE0322F, 0xA01E1C, 3, "PolyRes"),
    (6, 0, 0x000000, 0x000000, 0, "Cont"),
    (8, 0, 0x2F6BE0, 0x1E46A0, 9, "Metal1"),
    (19, 0, 0x000000, 0x000000, 0, "Via1"),
    (10, 0, 0xD3A12F, 0x8F6C1E, 10, "Metal2"),
    (29, 0, 0x000000, 0x000000, 0, "Via2"),
    (30, 0, 0xB34FD6, 0x7A3592, 11, "Metal3"),
    (49, 0, 0x000000, 0x000000, 0, "Via3"),
    (50, 0, 0x2FB8C4, 0x1F7C85, 12, "Metal4"),
    (66, 0, 0x000000, 0x000000, 0, "Via4"),
    (67, 0, 0xE07B2F, 0xA0551E, 13, "Metal5"),
    (36, 0, 0x6E6E6E, 0x404040, 2, "MIM"),
    (126, 0, 0xC8C864, 0x8C8C3C, 14, "TopMetal1"),
]


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: png.py LAYOUT.gds OUT.png [width]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 1000

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))

    view.clear_layers()
    for layer, datatype, fill, frame, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"png: wrote {png}, {width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
