# writes doc/sialo_core.png, a picture of build/gds/sialo_core.gds from make layout, and names
# this script inside it
# run from the project root: klayout -zz -r layout/plot.py

import pya

# source, colour, stipple (0 solid, 1 hollow, 5 hatched), name
LAYERS = [
    ("64/20", 0xa0c8ff, 1, "nwell"),
    ("65/20", 0x2e9c2e, 0, "diff"),
    ("66/20", 0xd03030, 0, "poly"),
    ("66/13", 0xff9090, 0, "poly resistor"),
    ("68/20", 0x3050e0, 5, "met1"),
    ("69/20", 0xe040e0, 5, "met2"),
    ("70/20", 0x20b0b0, 5, "met3"),
    ("89/44", 0xf0e020, 0, "mim"),
    ("71/20", 0xc08020, 5, "met4"),
    ("72/20", 0x909090, 1, "met5"),
]

view = pya.LayoutView()
view.load_layout("build/gds/sialo_core.gds", True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for source, color, stipple, name in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = source + "@1"
    node.name = name
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
layout = view.cellview(0).layout()
view.select_cell(layout.cell("sialo_core").cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.save_image("doc/sialo_core.png", 1600, 520)

# name the generator inside the picture, as a PNG text chunk after the header chunk
import struct
import zlib

PNG = "doc/sialo_core.png"
NOTE = b"Comment\0made by klayout -zz -r layout/plot.py from build/gds/sialo_core.gds, which make layout draws"
with open(PNG, "rb") as handle:
    content = handle.read()
header_end = 8 + 8 + struct.unpack(">I", content[8:12])[0] + 4
chunk = struct.pack(">I", len(NOTE)) + b"tEXt" + NOTE + struct.pack(">I", zlib.crc32(b"tEXt" + NOTE) & 0xffffffff)
with open(PNG, "wb") as handle:
    handle.write(content[:header_end] + chunk + content[header_end:])
