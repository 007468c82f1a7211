"""Pictures of the drawn cells for the datasheet, from their GDS, with the kit's layer colours.

Run with the Python that has the klayout module ($PYTHON_EXE): plot.py GDS PNG.
"""

import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
HEIGHT = 560
LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def tag(png, text):
    """The PNG with a tEXt comment chunk after its header, naming the generator."""
    data = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))
    header_end = 8 + 25
    if png[:8] != b"\x89PNG\r\n\x1a\n" or png[12:16] != b"IHDR":
        raise ValueError("not a PNG image")
    return png[:header_end] + chunk + png[header_end:]


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: plot.py GDS PNG")
    gds, png = (Path(argument) for argument in arguments)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("PDK_ROOT is not set, so there are no layer colours")
    if not gds.is_file():
        raise SystemExit(f"{gds}: no such layout; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(kit) / LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    png.write_bytes(tag(png.read_bytes(), f"generated from {gds.name} by layout/plot.py (make layout_plots)"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
