# ------------------------------------------------------------------------------
# layout_png.py : picture of the drawn slicer pair
# ------------------------------------------------------------------------------
"""Writes doc/plots/slicer_pair.png from build/gds/slicer_pair.gds (make
layout-png). Renders the pair's GDS with the kit's layer colours, its port labels and a
scale bar. Run with $PYTHON_EXE, which has the klayout module."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPS = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# diffusion, tap, poly, li, met1 to met4, MIM top plate
SHOWN = [(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)]

# Port names go on a layer of their own, so the leaves' labels stay hidden.
PORT_LAYER = (1000, 0)

WIDTH_PX = 1000
TEXT_UM = 1.8


def scale_bar_um(width_um):
    """A round length near a sixth of the picture's width."""
    for length in (1, 2, 5, 10, 20, 50, 100, 200, 500):
        if length >= width_um / 6:
            return length
    return 1000


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--cell", default="slicer_pair")
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"layout_png: no {args.gds}")
    if not LAYER_PROPS.is_file():
        sys.exit(f"layout_png: no layer colours at {LAYER_PROPS} (is PDK_ROOT set?)")

    view = lay.LayoutView()
    index = view.load_layout(str(args.gds), True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.cell):
        sys.exit(f"layout_png: {args.gds} has no cell {args.cell}")
    top = layout.cell(args.cell)
    view.select_cell(top.cell_index(), index)

    # Port labels of the top cell only. Names on the bottom edge run
    # downwards, those on the top edge stand above it in two staggered rows,
    # so that close pins stay legible.
    texts = [shape.text for layer in layout.layer_indexes()
             for shape in top.shapes(layer).each(db.Shapes.STexts)]
    ports = layout.layer(*PORT_LAYER)
    edge = round(2.0 / layout.dbu)
    outline = top.bbox()
    upper = sorted((text for text in texts if text.y > outline.top - edge), key=lambda text: text.x)
    for text in texts:
        text.size = round(TEXT_UM / layout.dbu)
        if text.y < outline.bottom + edge:
            text.trans = db.Trans(db.Trans.R90, text.x, outline.bottom)
            text.halign = db.HAlign.HAlignRight
        elif text in upper:
            row = upper.index(text) % 2
            text.trans = db.Trans(text.x, outline.top + round((0.6 + 2.4 * row) / layout.dbu))
            text.halign = db.HAlign.HAlignCenter
            text.valign = db.VAlign.VAlignBottom
        else:
            text.halign = db.HAlign.HAlignCenter
        top.shapes(ports).insert(text)
    if not texts:
        sys.exit(f"layout_png: {args.cell} has no labels")

    view.load_layer_props(str(LAYER_PROPS))
    shown = {f"{layer}/{datatype}@1" for layer, datatype in SHOWN}
    it = view.begin_layers()
    while not it.at_end():
        props = it.current().dup()
        props.visible = props.source in shown
        view.set_layer_properties(it, props)
        it.next()
    label = lay.LayerProperties()
    label.source = f"{PORT_LAYER[0]}/{PORT_LAYER[1]}@1"
    label.frame_color = 0x000000
    label.fill_color = 0x000000
    view.insert_layer(view.end_layers(), label)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    view.set_config("ruler-color", "#000000")
    view.max_hier()

    # margins, then a scale bar under the drawing
    box = top.dbbox()
    length = scale_bar_um(box.width())
    margin = 0.04 * box.width()
    frame = db.DBox(box.left - margin, box.bottom - 4 * margin, box.right + margin, box.top + 1.6 * margin)
    bar = lay.Annotation()
    bar.p1 = db.DPoint(box.left, box.bottom - 3.2 * margin)
    bar.p2 = db.DPoint(box.left + length, box.bottom - 3.2 * margin)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = f"{length} um"
    view.insert_annotation(bar)

    height = round(WIDTH_PX * frame.height() / frame.width())
    view.zoom_box(frame)
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), WIDTH_PX, height)
    print(f"wrote {args.png} ({WIDTH_PX} x {height} px)")


if __name__ == "__main__":
    main()
