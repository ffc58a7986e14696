# Picture of the sampler core layout

import os

import pya

GDS = "build/layout/snotrack_sampler.gds"
PICTURE = "doc/layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Layers shown, so that the wiring stays readable under the MIM plates
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0)}

if not os.path.exists(GDS):
    raise SystemExit(f"{GDS} is missing; run make layout first")

print(f"snotrack_sampler_png: reading {GDS}")
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(PROPERTIES)
view.max_hier()

# Hide the markers and cut layers
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

view.save_image(PICTURE, 1200, 600)
print(f"snotrack_sampler_png: wrote {PICTURE}")
