# Routed sequencer picture

import os

import pya

# Take the GDS and picture paths from -rd
source = globals().get("gds")
target = globals().get("picture")
if not source or not target:
    raise SystemExit("plot: give -rd gds=PATH -rd picture=PATH")
if not os.path.isfile(source):
    raise SystemExit("plot: %s is missing, run make flow first" % source)

# Draw every layer of the routed block on white
print("plot: drawing %s from %s" % (target, source))
view = pya.LayoutView()
view.load_layout(source, "sg13g2", False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(target, 480, 480, 0, 0, 0, pya.DBox(), False)
print("plot: wrote %s (%d bytes)" % (target, os.path.getsize(target)))
