# ----------------------------------------------------------------------------
# picture.py    PNG of a routed layout through KLayout
# ----------------------------------------------------------------------------

# klayout -b -r uvring/picture.py -rd gds=GDS -rd out=PNG [-rd width=PIXELS]

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pya

from uvring import kit

LAYERS = [
    ("Activ.drawing",   "#00a000"),
    ("GatPoly.drawing", "#d00000"),
    ("Metal1.drawing",  "#0000ff"),
    ("Metal2.drawing",  "#ff00ff"),
    ("Metal3.drawing",  "#00c0c0"),
    ("Metal4.drawing",  "#c08000"),
    ("Metal5.drawing",  "#808080"),
]


def main():
    width = int(globals().get("width", "2000"))
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.clear_layers()
    for name, colour in LAYERS:
        node = pya.LayerPropertiesNode()
        node.source_layer, node.source_datatype = kit.layer(name)
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.box()
    view.save_image(out, width, max(1, round(width * box.height() / box.width())))
    print("uvring: wrote %s" % out)


main()
