# klayout -zz -r layout/picture.py -rd gds=build/layout/loop_amp.gds -rd png=doc/layout_loop_amp.png [-rd width=900]
import os

import pya

technology = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
width = int(globals().get("width", "640"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(technology)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"wrote {png} from {gds}")
