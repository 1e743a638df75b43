"""TIA layout plot"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, back to front: (layer, datatype, colour, KLayout stipple)
LAYERS = [
    (64, 20, 0xe8dcc0, 0),    # nwell
    (65, 20, 0x4f9a4f, 0),    # diffusion
    (66, 20, 0xc83232, 0),    # poly
    (67, 20, 0x9b6fc8, 2),    # li1
    (68, 20, 0x3f6fd0, 5),    # metal1
    (69, 20, 0xd07a2a, 9),    # metal2
    (70, 20, 0x2aa6a6, 5),    # metal3
    (89, 44, 0x8a8a8a, 3),    # MIM capacitor
    (71, 20, 0xc8a020, 9),    # metal4
]

# Group outlines and captions, drawn over the layout
CAPTIONS = [(254, 0, 0x000000, 1), (255, 0, 0x000000, 1)]

# Device names as the script places them, with the caption of each group
GROUPS = [
    ("first inverter", ["nfirst", "pfirst"]),
    ("second inverter", ["nsecond", "psecond"]),
    ("third inverter", ["nthird", "pthird"]),
    ("feedback resistor", ["rfeedbackinput", "rfeedbackoutput"]),
    ("Miller network", ["cmiller", "cmillerlow", "nmillerlow", "pmillerlow", "rmiller"]),
    ("gain switch", ["nswitch", "pswitch"]),
]


def group_boxes(top):
    """Boxes of each named group's instances, from the names that Magic writes as GDS property 61."""
    boxes = {}
    for inst in top.each_inst():
        name = inst.property(61)
        for caption, members in GROUPS:
            if name in members:
                boxes.setdefault(caption, []).append(inst.dbbox())
    return boxes


def caption_point(caption, boxes):
    """Middle of a pair of devices, or of the largest one in a spread group."""
    if caption == "Miller network":
        return max(boxes, key=lambda box: box.area()).center()
    union = boxes[0]
    for box in boxes[1:]:
        union = union + box
    return union.center()


def main():
    parser = argparse.ArgumentParser(description="Plot the TIA layout with its main devices named")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    print(f"plot: reading {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None or top.name != "tia":
        sys.exit(f"plot: {args.gds} has no single top cell tia")

    boxes = group_boxes(top)
    missing = [caption for caption, _ in GROUPS if caption not in boxes]
    if missing:
        sys.exit(f"plot: no instance found for {', '.join(missing)}")

    # Outlines and captions go on layers of their own
    caption_layer = layout.layer(255, 0)
    outline_layer = layout.layer(254, 0)
    for caption, members in boxes.items():
        centre = caption_point(caption, members)
        text = db.DText(caption, db.DTrans(centre.x, centre.y))
        text.size = 3.0
        text.halign = db.HAlign.HAlignCenter
        text.valign = db.VAlign.VAlignCenter
        top.shapes(caption_layer).insert(text)
        for box in members:
            top.shapes(outline_layer).insert(box)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "3.0")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    index = view.show_layout(layout, True)
    view.max_hier()

    for layer, datatype, colour, stipple in LAYERS + CAPTIONS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.width = 1 if layer < 254 else 2
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    bbox = top.dbbox()
    height = int(args.width * bbox.height() / bbox.width())
    print(f"plot: writing {args.png}, {args.width} x {height} pixels")
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
