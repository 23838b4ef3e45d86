import os
import struct
import sys
import zlib

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
layers = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# metal5 and the top metal would hide the capacitor's neighbours, so they are
# drawn as outlines only
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    if props.source_layer in (67, 126):
        props.dither_pattern = 1
        view.set_layer_properties(iterator, props)
    iterator.next()

view.zoom_fit()
view.save_image(target, 900, 560)

# record the generator in a text chunk after the header
with open(target, "rb") as handle:
    data = handle.read()
text = b"Software\0layout/render.py from build/gds/fillin_core.gds, drawn by layout/fillin_core.py"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
header_end = 8 + 8 + 13 + 4
with open(target, "wb") as handle:
    handle.write(data[:header_end] + chunk + data[header_end:])
