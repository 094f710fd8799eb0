# Pictures of the drawn cells
#   $PYTHON_EXE layout/core_png.py        (from the project root, after `make layout`; `make png`)
# Writes doc/lna_core.png (the LNA core: its feedback network above its OTA, 5 um apart, as they sit
# side by side in the core) and doc/flt_bias.png (the filter OTA and the bias side by side), from
# build/layout/CELL.gds, with the kit's layer colours (sky130A.lyp) in KLayout's batch view.
# Generated files; only pictures: nothing here is checked.
import os
import klayout.db as db
import klayout.lay as lay

root = os.getcwd()
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
lyp = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def picture(name, cells, stack, width, height):
    """cells placed 5 um apart, upwards (stack) or rightwards, lower edges or left edges aligned"""
    out = os.path.join(root, "doc", name + ".png")
    whole = db.Layout()
    whole.dbu = 0.001
    top = whole.create_cell(name)
    at = 0.0
    for cell_name in cells:
        part = db.Layout()
        part.read(os.path.join(root, "build", "layout", cell_name + ".gds"))
        cell = part.cell(cell_name)
        if cell is None:
            raise SystemExit("Error: build/layout/%s.gds has no cell %s" % (cell_name, cell_name))
        box = cell.dbbox()
        target = whole.create_cell(cell_name)
        target.copy_tree(cell)
        if stack:
            shift = db.DCplxTrans(1.0, 0, False, -box.left, at - box.bottom)
            at += box.height() + 5.0
        else:
            shift = db.DCplxTrans(1.0, 0, False, at - box.left, -box.bottom)
            at += box.width() + 5.0
        top.insert(db.DCellInstArray(target.cell_index(), shift))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(whole, False)
    view.active_cellview().cell = top
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, width, height)
    print("wrote %s" % out)


picture("lna_core", ("olf_ota_lna", "olf_lna_fb"), True, 640, 1000)
picture("flt_bias", ("olf_ota_flt", "olf_bias"), False, 640, 512)
