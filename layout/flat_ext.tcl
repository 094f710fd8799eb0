# layout/flat_ext.tcl: a flat Magic extraction and a flat dump of one drawn cell, for the geometry
# checks meas/matching.tcl and meas/supply.tcl.
# Run by `make layout` in build/layout with the kit's magicrc and OLF_CELL set to the cell's name:
# reads OLF_CELL.gds, flattens the cell into OLF_CELL_flat (every device then lies in one cell,
# placed in the top cell's coordinates, with the labels' net names), writes OLF_CELL_flat.ext
# (its devices, for the matching check) and OLF_CELL_flat.cif (its mask layers as boxes in the
# kit's gdsii style, with the labels: for the supplies' check).
# LVS and the parasitic extraction are signoff's; these files serve only the geometry checks.
set cell $env(OLF_CELL)
gds read $cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
extract no all
extract all
cif ostyle gdsii
cif write ${cell}_flat
quit -noprompt
