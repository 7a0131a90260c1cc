# Picture of the routed sinc3 block

import os

import pya

# Defaults for a run of flow/flow.py from the project's root
gds = globals().get("gds", "build/sinc3_flow/results/ihp-sg13g2/sinc3/base/6_final.gds")
png = globals().get("png", "doc/sinc3_layout.png")
size = int(globals().get("size", "800"))
layers = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/ihp-sg13g2/sg13g2.lyp")

# Load the final GDS with the platform's layer colours on white
if not os.path.isfile(gds):
    raise SystemExit(f"no GDS at {gds}: run flow/flow.py first")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, layers, True)
view.max_hier()

# Show the drawn metals alone, since the cells' device layers hide the routing
metals = {8, 10, 30, 50, 67, 126, 134}
for entry in view.each_layer():
    entry.visible = entry.source_layer in metals and entry.source_datatype == 0

# Fit the block and write the picture
view.zoom_fit()
view.save_image(png, size, size)
print(f"wrote {png} ({os.path.getsize(png)} bytes)")
