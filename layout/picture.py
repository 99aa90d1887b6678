# Block pictures for the documents

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["br_error_amp", "br_divider", "br_sense_mirror", "br_fast_path", "br_boost", "br_input_edge", "br_limit"]
WIDTH = 800

# layer, datatype, fill colour, dither pattern, from the bottom up
# Implants and threshold layers are left out; they would hide the devices.
STYLES = [
    ((64, 20), 0xc8e6c0, 0),    # nwell
    ((86, 20), 0xd8d8d8, 0),    # rpm
    ((65, 20), 0x2e9e3e, 5),    # diff
    ((65, 44), 0x8a5a1e, 5),    # tap
    ((66, 20), 0xd02020, 9),    # poly
    ((66, 13), 0x901010, 1),    # poly resistor marker
    ((66, 44), 0x000000, 0),    # licon
    ((67, 20), 0x9a6ad6, 10),   # li1
    ((67, 44), 0x301060, 0),    # mcon
    ((68, 20), 0x2f6fd8, 7),    # met1
    ((68, 44), 0x202020, 0),    # via
    ((69, 20), 0xe0a000, 5),    # met2
    ((69, 44), 0x604000, 0),    # via2
    ((70, 20), 0x20b0b0, 8),    # met3
    ((89, 44), 0xe040c0, 11),   # capm
    ((70, 44), 0x005050, 0),    # via3
    ((71, 20), 0x806040, 1),    # met4
    ((67, 5), 0x000000, 1),     # li1 labels
    ((68, 5), 0x000000, 1),     # met1 labels
    ((69, 5), 0x000000, 1),     # met2 labels
]


def picture(cell, width=WIDTH):
    """Write doc/CELL.png from build/gds/CELL.gds, turned on its side where it is tall and thin."""
    layout = db.Layout()
    layout.read(f"build/gds/{cell}.gds")
    top = layout.top_cell()
    box = top.dbbox()
    if box.height() > 2 * box.width():
        top.flatten(True)
        top.transform(db.Trans(db.Trans.R90))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "false")
    view.set_config("default-text-size", "1.5")
    view.show_layout(layout, False)
    for (number, datatype), colour, pattern in STYLES:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    # leave room around the outline for the port labels
    view.max_hier()
    box = top.dbbox().enlarged(4.0, 2.0)
    height = round(width * box.height() / box.width())
    path = f"doc/{cell}.png"
    view.save_image_with_options(path, width, height, 0, 0, 0, box, False)
    print(f"{path}: {width} x {height} px, {os.path.getsize(path) // 1024} kB")


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        picture(name)
