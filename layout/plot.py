"""Generate the layout pictures in doc/ from the drawn GDS"""
import os
import sys

import pya

# Run as: klayout -zz -r layout/plot.py -rd cells="comparator schmitt phase_sampler"
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
HIDDEN = {(63, 0), (8, 2), (10, 2), (30, 2), (50, 2), (67, 2), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25)}
WIDTH = 900

names = cells.split()  # noqa: F821 (cells comes from -rd)
for name in names:
    source = f"build/gds/{name}.gds"
    target = f"doc/layout_{name}.png"
    if not os.path.exists(source):
        sys.exit(f"plot: {source} is missing; run make layout first")
    print(f"plot: {source} -> {target}")

    # load the cell with the kit's colours
    view = pya.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # hide pin shapes and label layers, which only repeat the metal
    props = view.begin_layers()
    while not props.at_end():
        node = props.current()
        if (node.source_layer, node.source_datatype) in HIDDEN or not node.visible:
            node.visible = False
        view.set_layer_properties(props, node)
        props.next()

    # write the picture at the cell's aspect ratio, with its generator named in the file
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-3)))
    view.save_image_with_options(target, WIDTH, min(height, 1400), 0, 0, 0, pya.DBox(), False)
    print(f"plot: wrote {target} ({WIDTH} x {min(height, 1400)} px)")
