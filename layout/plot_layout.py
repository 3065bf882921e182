import os
import struct
import sys
import zlib

import klayout.lay as lay

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
SIZE = (640, 620)


def mark_generated(path, note):
    """Insert a tEXt chunk after the PNG header chunk."""
    with open(path, "rb") as handle:
        data = handle.read()
    body = b"Comment\0" + note.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 25  # signature, then IHDR with its length, type and CRC
    with open(path, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, *SIZE)
    mark_generated(png, f"Generated from {os.path.basename(gds)} by layout/plot_layout.py; do not edit")


if __name__ == "__main__":
    main()
