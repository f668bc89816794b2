#!/usr/bin/env python3
"""Routed tx_core as a PNG for the datasheet

    $PYTHON_EXE flow/layout_png.py [GDS] [PNG]

Reads the flow's 6_final.gds (default build/flow/results/asap7/tx_core/base/) with the
platform's layer colours and writes doc/layout.png.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "tx_core" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "layout.png"
SIZE = 600
# Drawn layers shown (GDS layer: colour): the cell boundary's active area, then M2 to M7
SHOWN = {11: 0xd0d0d0, 20: 0x3060c0, 30: 0xc03030, 40: 0x20a040, 50: 0xd08000, 60: 0x8040c0,
         70: 0x008080}
LIMIT_BYTES = 200_000


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    if not gds.is_file():
        sys.exit(f"layout_png: {gds} not found (run flow/flow.py first)")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("layout_png: FLOW_HOME is not set")
    lyp = Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not lyp.is_file():
        sys.exit(f"layout_png: {lyp} not found")

    # Draw every level of the hierarchy on a white ground
    print(f"# reading {gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()

    # Show the routing layers in solid colours, everything else hidden
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        colour = SHOWN.get(props.source_layer) if props.source_datatype == 0 else None
        props.visible = colour is not None
        if colour is not None:
            props.fill_color = props.frame_color = colour
            props.dither_pattern = 0
            props.transparent = False
        view.set_layer_properties(it, props)
        it.next()
    view.zoom_fit()

    # Save, and keep the file small
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), SIZE, SIZE)
    size = png.stat().st_size
    print(f"# wrote {png} ({size} bytes)", flush=True)
    if size > LIMIT_BYTES:
        sys.exit(f"layout_png: {png} is {size} bytes, over {LIMIT_BYTES}")


if __name__ == "__main__":
    main()
