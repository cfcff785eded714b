import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1400
GAP = 6.0   # um between strips


def cuts(top):
    """Strip edges: the line's left end, slice 6, the first replica copy, the right end."""
    lefts = {}
    for instance in top.each_inst():
        lefts.setdefault(instance.cell.name, []).append(instance.dbbox().left)
    box = top.dbbox()
    return [box.left, sorted(lefts["et_slice"])[6], min(lefts["et_repcopy"]), box.right]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell("et_line")
    box = top.dbbox()
    edges = cuts(top)

    # The row is some sixteen times as long as it is high, so it is cut at
    # cell edges into three strips stacked top down.
    picture = layout.create_cell("picture")
    for index, (left, right) in enumerate(zip(edges, edges[1:])):
        strip = layout.clip(top, db.DBox(left, box.bottom, right, box.top))
        shift = db.DTrans(-left, -index * (box.height() + GAP))
        picture.insert(db.DCellInstArray(strip.cell_index(), shift))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(str(PROPERTIES))
    view.active_cellview().cell = picture
    view.max_hier()
    frame = picture.dbbox().enlarged(1.0, 1.0)
    height = round(WIDTH * frame.height() / frame.width())
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, frame, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
