#!/usr/bin/env python3
"""Generates docs/core_layout.png, the picture of the drawn core.

    $PYTHON_EXE layout/plot.py build/layout/core.gds docs/core_layout.png

Reads the GDS that layout/core.py writes and renders it with KLayout's own
LayoutView in the kit's colours (sky130A.lyp; li in a darker brown), the
implants and npc hidden so that wells, diffusion, poly, li and metal read
clearly. `make layout-png` runs it.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:  # pragma: no cover
    sys.exit("layout/plot.py: this Python has no klayout module (use $PYTHON_EXE)")

HIDDEN = {(93, 44), (94, 20), (95, 20)}     # nsdm, psdm, npc
LI = (67, 20)                               # the kit's li colour is too pale on white


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: layout/plot.py CORE.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"layout/plot.py: no GDS at '{gds}' (make layout writes it)", file=sys.stderr)
        return 2
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.45")
    view.set_config("text-font", "0")
    view.load_layout(str(gds), True)
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    used = {(info.layer, info.datatype) for info in view.cellview(0).layout().layer_infos()}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in used and key not in HIDDEN
        if key == LI:
            node.fill_color = node.frame_color = 0xb07020
            node.dither_pattern = 5
        it.next()
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    box = view.cellview(0).layout().top_cell().dbbox()
    width = 1600                                # the stage 6 core is some 3.3 times wider than high
    height = round(width * box.height() / box.width() * 1.08) + 40
    view.save_image(str(png), width, height)
    print(f"{png}: {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
