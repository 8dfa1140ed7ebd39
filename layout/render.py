import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# GDS layer, colour, and whether it is drawn as a hatched outline
LAYERS = [
    ("64/20", 0xa0a0ff, True),     # nwell
    ("75/20", 0x808080, True),     # thick-oxide marker
    ("65/20", 0x00c000, False),    # diffusion
    ("66/20", 0xff0000, False),    # poly
    ("67/20", 0xa0a000, False),    # li
    ("68/20", 0x0000ff, False),    # metal1
    ("69/20", 0xff00ff, False),    # metal2
    ("70/20", 0x00c0c0, False),    # metal3
    ("71/20", 0xff8000, False),    # metal4
    ("89/44", 0x804000, False),    # MIM top plate
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for source, colour, outline in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if outline else 2
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(png, width, int(width * box.height() / box.width()) + 20)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: render.py GDS PNG WIDTH", file=sys.stderr)
        sys.exit(2)
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]))
