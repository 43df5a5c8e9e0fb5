#!/usr/bin/env python3
# ============================================================================
#  plot_layout.py : routed logic layout to PNG by KLayout
# ============================================================================
# Runs under $PYTHON_EXE, which has the klayout module. The caption goes into
# the PNG's Description text chunk and is printed, since the view has no room
# for a title.
import argparse
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900

# Routing layers, lowest first: GDS layer, colour
METALS = [("M1", 19, "#4060ff"), ("M2", 20, "#ff4040"), ("M3", 30, "#40c040"),
          ("M4", 40, "#e0c000"), ("M5", 50, "#c040ff"), ("M6", 60, "#00c0c0")]
DIE_AREA = 235


def png_with_text(data, key, text):
    """A PNG's bytes with one tEXt chunk added after its header chunk."""
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise ValueError("not a PNG")
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    header_end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    return data[:header_end] + chunk + data[header_end:]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("caption")
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"plot_layout: missing {args.gds}")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.clear_layers()
    for name, layer, colour in METALS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/0@1"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 2
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    frame = lay.LayerPropertiesNode()
    frame.source = f"{DIE_AREA}/0@1"
    frame.frame_color = 0xffffff
    frame.dither_pattern = 1
    view.insert_layer(view.end_layers(), frame)
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    raw = args.png.with_suffix(".raw.png")
    view.save_image_with_options(str(raw), WIDTH, WIDTH, 0, 0, 0.0, db.DBox(), False)
    args.png.write_bytes(png_with_text(raw.read_bytes(), "Description", args.caption))
    raw.unlink()
    print(f"{args.png}: {args.caption}")


if __name__ == "__main__":
    main()
