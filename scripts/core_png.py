import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default="build/gds/core.gds")
parser.add_argument("--out", default="doc/core_layout.png")
parser.add_argument("--width", type=int, default=1000)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(args.gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox()
height = round(args.width * box.height() / box.width())
view.resize(args.width, height)
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(args.out, args.width, height)
