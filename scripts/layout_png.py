# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900

# Layers drawn, by GDS layer and datatype: wells, diffusion, poly, metals and the MIM plate
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    source, target = sys.argv[1], sys.argv[2]

    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, 0)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                              "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    # hide implants, contacts and markers, which only darken a picture this small
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN

    # frame the top cell
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    margin = 0.01 * box.width()
    box = box.enlarged(margin, margin)
    height = round(WIDTH * box.height() / box.width())
    print(f"layout_png: {layout.top_cell().name}, {box.width():.1f} x {box.height():.1f} um")
    view.save_image_with_options(target, WIDTH, height, 0, 1, 0, box, False)
    print(f"layout_png: wrote {target}, {WIDTH} x {height} px, {os.path.getsize(target)} bytes")


if __name__ == "__main__":
    main()
