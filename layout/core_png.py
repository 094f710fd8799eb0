# layout/core_png.py: draws doc/lna_core.png, the drawn LNA core for the datasheet (generated file).
#   $PYTHON_EXE layout/core_png.py        (from the project root, after `make layout`; `make png`)
# Reads build/layout/olf_ota_lna.gds and olf_lna_fb.gds, places the feedback network above the OTA
# as the two would sit side by side in the core (5 um apart), and renders them with the kit's layer
# colours (sky130A.lyp) in KLayout's batch view. Only a picture: nothing here is checked.
import os
import klayout.db as db
import klayout.lay as lay

root = os.getcwd()
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
lyp = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
out = os.path.join(root, "doc", "lna_core.png")

core = db.Layout()
core.dbu = 0.001
top = core.create_cell("olf_lna_core")
y = 0.0
for name in ("olf_ota_lna", "olf_lna_fb"):
    part = db.Layout()
    part.read(os.path.join(root, "build", "layout", name + ".gds"))
    cell = part.cell(name)
    if cell is None:
        raise SystemExit("Error: build/layout/%s.gds has no cell %s" % (name, name))
    box = cell.dbbox()
    target = core.create_cell(name)
    target.copy_tree(cell)
    # each part's lower-left corner at x 0, stacked upwards
    shift = db.DCplxTrans(1.0, 0, False, -box.left, y - box.bottom)
    top.insert(db.DCellInstArray(target.cell_index(), shift))
    y += box.height() + 5.0

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(core, False)
view.active_cellview().cell = top
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(out, 640, 1000)
print("wrote %s" % out)
