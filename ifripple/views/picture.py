"""Layout pictures for the datasheets, drawn by KLayout; run with a Python that has the klayout module."""

import argparse
import sys

# sky130 layer/datatype: fill colour, stippled
LAYERS = {
    (64, 20): (0x80c0ff, True),    # nwell
    (65, 20): (0x00c000, False),   # diff
    (65, 44): (0x008080, False),   # tap
    (66, 20): (0xff0000, False),   # poly
    (66, 44): (0x000000, False),   # licon1
    (67, 20): (0x8080ff, False),   # li1
    (67, 44): (0x404040, False),   # mcon
    (68, 20): (0x0000a0, False),   # met1
    (93, 44): (0xc0ffc0, True),    # nsdm
    (94, 20): (0xffe0c0, True),    # psdm
    (95, 20): (0xff80ff, True),    # npc
    (78, 44): (0xffa000, True),    # hvtp
}
PIXELS_PER_UM = 40


def draw(gds, png):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        style = LAYERS.get((info.layer, info.datatype))
        if style is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = node.frame_color = style[0]
        node.dither_pattern = 5 if style[1] else 1
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    box = layout.top_cell().dbbox()
    if box.empty():
        raise ValueError(f"{gds}: empty layout")
    view.zoom_fit()
    view.save_image(png, round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ifripple.views.picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        draw(args.gds, args.png)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
