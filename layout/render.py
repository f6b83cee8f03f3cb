# Layout picture
import os
import pya

gds = globals().get("gds", "build/gds/rsc_lpf.gds")
png = globals().get("png", "doc/rsc_lpf_layout.png")
width = int(globals().get("width", "800"))

# load the kit's colours so that layers read as they do in the editor
view = pya.LayoutView()
view.load_layout(gds, False)
layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(layer_properties):
    view.load_layer_props(layer_properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# keep the cell's aspect ratio
bbox = view.active_cellview().cell.dbbox()
height = max(1, int(width * bbox.height() / bbox.width()))
print("render: %s -> %s (%d x %d px)" % (gds, png, width, height))
view.save_image(png, width, height)
