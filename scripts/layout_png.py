# Generates doc/bv_core_layout.png, the drawn core (build/layout/bv_core.gds), with KLayout in batch.
# Run from the project root after bash scripts/layout.sh: $PYTHON_EXE scripts/layout_png.py
# (or klayout -zz -r scripts/layout_png.py). Colours from the kit's sky130A.lyp when it is there.
import os
import sys

try:
    import pya as lay                   # inside klayout -zz -r
    db = lay
except ImportError:
    import klayout.db as db             # the klayout Python module
    import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build/layout/bv_core.gds")
PNG = os.path.join(ROOT, "doc/bv_core_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 800                             # px; the height follows the cell's aspect
HIDDEN = {(235, 4), (81, 4)}            # cell boundary and its outline: frame the view, not the devices

if not os.path.isfile(GDS):
    sys.exit(f"layout_png.py: {GDS} not found: run bash scripts/layout.sh first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
if os.path.isfile(LYP):
    view.load_layer_props(LYP)
else:
    print(f"layout_png.py: {LYP} not found: KLayout's default colours", file=sys.stderr)
view.max_hier()

layout = view.cellview(0).layout()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
        view.set_layer_properties(it, node)
    it.next()

box = layout.top_cells()[0].dbbox().enlarged(1.0, 1.0)   # 1 um margin
height = round(WIDTH * box.height() / box.width())
view.zoom_box(box)
view.save_image_with_options(PNG, WIDTH, height, 0, 1, 0, box, False)
print(f"wrote {os.path.relpath(PNG, ROOT)} ({WIDTH} x {height} px, {os.path.getsize(PNG) // 1024} kB) from {os.path.relpath(GDS, ROOT)}")
