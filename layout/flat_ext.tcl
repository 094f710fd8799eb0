# layout/flat_ext.tcl: a flat Magic extraction of one drawn cell, for meas/matching.tcl.
# Run by `make layout` in build/layout with the kit's magicrc and OLF_CELL set to the cell's name:
# reads OLF_CELL.gds, flattens the cell into OLF_CELL_flat (every device then lies in one cell,
# placed in the top cell's coordinates, with the labels' net names) and writes OLF_CELL_flat.ext.
# LVS and the parasitic extraction are signoff's; this .ext serves only the geometry check.
set cell $env(OLF_CELL)
gds read $cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
extract no all
extract all
quit -noprompt
