import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
source = globals().get("gds") or os.path.join(root, "build", "layout", "bias_core.gds")
target = globals().get("png") or os.path.join(root, "doc", "layout.png")
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(colours)
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 900
view.save_image(target, width, round(width * box.height() / box.width()))
print(f"picture of {source} in {target}")
