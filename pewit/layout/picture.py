# Floor-plan picture

"""Renders the floor plan of a built mixer GDS as a PNG, with each part outlined and named.

Run inside KLayout, after the layout generator, since the parts' boxes come from its printed output:

    klayout -zz -r pewit/layout/picture.py -rd gds=build/gds/mixer.gds -rd log=build/gds/layout.txt \\
        -rd output=doc/floorplan.png

The outlines and names are drawn in the viewer's copy of the layout only, never in the GDS.
"""

import os
import re
import sys

import pya

PART_LINE = re.compile(r"^layout: part (\S+) (\S+) (\S+) (\S+) (\S+) um$")
NOTE_LAYER = (1000, 0)
WIDTH_PIXELS = 1200


def parts(text):
    """(name, box) for each 'layout: part' line of the generator's output."""
    found = []
    for line in text.splitlines():
        if not line.startswith("layout: part"):
            continue
        match = PART_LINE.match(line.strip())
        if not match:
            raise ValueError(f"picture: unreadable part line: {line.strip()}")
        name = match.group(1).replace("_", " ")
        found.append((name, tuple(float(value) for value in match.groups()[1:])))
    if not found:
        raise ValueError("picture: the generator's output holds no part line")
    return found


def render(gds, log, output):
    with open(log) as handle:
        named = parts(handle.read())
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    layout = view.cellview(0).layout()
    top = layout.top_cell()

    # Show the kit's layers, then dim every one so that the outlines stand out
    properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    for node in view.each_layer():
        node.dither_pattern = 1
        node.frame_color = node.fill_color

    # Outline and name each part on a layer of the viewer's copy
    notes = layout.layer(*NOTE_LAYER)
    for name, (left, bottom, right, top_edge) in named:
        box = pya.DBox(left, bottom, right, top_edge)
        top.shapes(notes).insert(pya.DPath([box.p1, pya.DPoint(left, top_edge), box.p2, pya.DPoint(right, bottom), box.p1], 0.3))
        text = pya.DText(name, box.center().x, box.center().y)
        text.halign = pya.DText.HAlignCenter
        text.valign = pya.DText.VAlignCenter
        top.shapes(notes).insert(text)
    note = pya.LayerPropertiesNode()
    note.source = f"{NOTE_LAYER[0]}/{NOTE_LAYER[1]}@1"
    note.fill_color = note.frame_color = 0xFFFFFF
    note.dither_pattern = 1
    note.width = 2
    view.insert_layer(view.end_layers(), note)

    # Draw the names at a fixed size on the cell and save the picture
    view.set_config("default-text-size", "1.2")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    cell = top.dbbox()
    height = int(WIDTH_PIXELS * cell.height() / cell.width())
    view.save_image(output, WIDTH_PIXELS, height)
    print(f"picture: wrote {output}, {WIDTH_PIXELS} x {height} pixels, {len(named)} parts from {log}")


def main():
    try:
        render(globals()["gds"], globals()["log"], globals()["output"])
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        sys.exit(1)


main()
