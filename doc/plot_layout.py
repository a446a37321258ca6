#!/usr/bin/env python3
"""Plot of the drawn core with its matched groups outlined."""

import json
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path("build/layout/ortab_core.gds")
OUT = Path("doc/ortab_core_layout.png")
# Layers shown: wells, diffusion, poly, poly resistors, Metal1 to Metal4, MIM
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0)}
OVERLAY = (255, 0)


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    groups_file = gds.with_suffix(".groups.json")
    for path in (gds, groups_file):
        if not path.is_file():
            print(f"error: {path} is missing: run make layout first")
            return 1
    groups = json.loads(groups_file.read_text())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layout = view.cellview(index).layout()
    top = view.cellview(index).cell

    # Outline each matched group and name it, on a layer of the plot only
    overlay = layout.layer(*OVERLAY)
    for name, (x1, y1, x2, y2) in groups.items():
        outline = db.DPath([db.DPoint(x1, y1), db.DPoint(x2, y1), db.DPoint(x2, y2), db.DPoint(x1, y2),
                            db.DPoint(x1, y1)], 0.6)
        top.shapes(overlay).insert(outline)
        label = db.DText(name, db.DTrans(db.DVector(x1 + 0.5, y2 + 0.8)))
        label.size = 2.5
        top.shapes(overlay).insert(label)
    node = lay.LayerPropertiesNode()
    node.source = f"{OVERLAY[0]}/{OVERLAY[1]}@{index + 1}"
    node.frame_color = node.fill_color = 0x000000
    node.dither_pattern = 1
    node.width = 2
    view.insert_layer(view.end_layers(), node)

    # Hide the marker and text layers that crowd the picture
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        if props.source_layer >= 0 and (props.source_layer, props.source_datatype) not in SHOWN | {OVERLAY}:
            props.visible = False
            view.set_layer_properties(iterator, props)
        iterator.next()

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = 1400
    height = int(width * box.height() / box.width()) + 40
    view.save_image(str(OUT), width, height)
    print(f"wrote {OUT} ({box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
