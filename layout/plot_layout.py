# Draws a GDS with the kit's layer colours into a small PNG.
# Run as: klayout -zz -r layout/plot_layout.py -rd gds=CELL.gds -rd png=CELL.png
import os
import pya

if not os.path.isfile(gds):
    raise RuntimeError(f"no GDS at {gds}")
layout = pya.Layout(True)
layout.read(gds)
top = layout.top_cell()

# labels of the top cell only, not the port names inside the kit's devices
for cell in layout.each_cell():
    if cell.cell_index() == top.cell_index():
        continue
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# the via arrays of the MIMs (TopVia1, Vmim) only darken the picture
for layer in view.each_layer():
    if layer.source_layer in (125, 129):
        layer.visible = False

view.zoom_fit()
box = top.dbbox()
height = 900
view.save_image(png, int(height * box.width() / box.height()), height)
print(f"{png}: {top.name} {box.width():.1f} x {box.height():.1f} um")
