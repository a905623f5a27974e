#!/usr/bin/env python3
"""The routed logic's layout as a small PNG (doc/logic_layout.png), from the flow's GDS.

Run with the Python that has the klayout module ($PYTHON_EXE):
    $PYTHON_EXE flow/plot_layout.py build/flow doc/logic_layout.png "caption naming the run"
The routing metals M2 to M7, one solid colour each, in the platform's colours (cells, wells and blockages hidden); the
caption is written under the layout in the picture.
"""
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 720, 760   # pixels: the layout square and a strip for the caption
COLOURS = {2: 0x4060e0, 3: 0x30a030, 4: 0xd03030, 5: 0xe09020, 6: 0x9040c0, 7: 0x20b0c0}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py WORK_HOME OUT.png CAPTION")
    work, out, caption = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    gds = work / "results" / "asap7" / "rx16_logic" / "base" / "6_final.gds"
    lyp = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for need in (gds, lyp):
        if not need.is_file():
            sys.exit(f"plot_layout: missing {need}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    for layer in view.each_layer():
        metal = re.search(r"\bM([2-7]) drawing$", layer.name)
        layer.visible = bool(metal)
        if metal:
            layer.fill_color = layer.frame_color = COLOURS[int(metal.group(1))]
            layer.dither_pattern = 0   # solid
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    strip = box.height() * (HEIGHT - WIDTH) / WIDTH
    view.zoom_box(db.DBox(box.left, box.bottom - strip, box.right, box.top))
    note = lay.Annotation()
    note.p1 = db.DPoint(box.left, box.bottom - 0.55 * strip)
    note.p2 = note.p1
    note.fmt = caption
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(note)
    view.save_image(str(out), WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
