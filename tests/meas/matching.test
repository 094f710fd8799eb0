# Known-answer tests of meas/matching.tcl (the drawn cells' pair centroid and resistor row order).
# Cases typed in by hand in tests/cases/meas/*.ext.txt, in the form of Magic's .ext files (named .txt so that
# no one takes them for extraction output), 0.005 um a unit (a 1 um gate is l=200 there, as Magic
# writes sky130A).
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set ::row_sides {-side p=inp,sum_p,r2p1,oa_n -side n=inn,sum_n,r2n1,oa_p}
proc pair {file args} { values [lindex [run_cli matching [case $file] -mode pair -name pair {*}$args] 1] }
proc row {file} { values [lindex [run_cli matching [case $file] -mode row -name row {*}$::row_sides] 1] }

test matching-quad-centred "ABBA over BAAB: the two sides' centroids coincide" -body {
    set v [pair quad_centred.ext.txt -a inp -b inn]
    all_near [near centroid [dict get $v pair_centroid_um] 0 1e-9] \
        [near fingers_a [dict get $v pair_fingers_a] 4 0] [near fingers_b [dict get $v pair_fingers_b] 4 0]
} -result {}

test matching-quad-shifted "one pair of devices swapped between sides: 500 units, 2.5 um along x" -body {
    set v [pair quad_shifted.ext.txt -a inp -b inn]
    all_near [near centroid [dict get $v pair_centroid_um] 2.5 1e-9] [near dx [dict get $v pair_dx_um] 2.5 1e-9] \
        [near dy [dict get $v pair_dy_um] 0 1e-9]
} -result {}

test matching-quad-swapped-nets "the nets given in the other order: the same distance, dx of the other sign" -body {
    set v [pair quad_shifted.ext.txt -a inn -b inp]
    all_near [near centroid [dict get $v pair_centroid_um] 2.5 1e-9] [near dx [dict get $v pair_dx_um] -2.5 1e-9]
} -result {}

test matching-quad-weighted "fingers weighted by w*l: dx 5 um, dy 3 um, 5.831 um apart" -body {
    set v [pair quad_weighted.ext.txt -a inp -b inn]
    all_near [near centroid [dict get $v pair_centroid_um] [expr {hypot(5, 3)}] 1e-5] \
        [near dx [dict get $v pair_dx_um] 5 1e-9] [near dy [dict get $v pair_dy_um] 3 1e-9]
} -result {}

test matching-row-mirror "D p n n p p n n p D: one row, both ends dummies, centroids coincide" -body {
    set v [row row_mirror.ext.txt]
    all_near [near rows [dict get $v row_rows] 1 0] [near ends [dict get $v row_end_dummies] 2 0] \
        [near centroid [dict get $v row_centroid_um] 0 1e-9] [near pitch [dict get $v row_pitch_um] 2.5 1e-9] \
        [near pitches [dict get $v row_centroid_pitches] 0 1e-9] \
        [expr {[dict exists $v "row order: D p n n p p n n p D"] ? "" : "order: [dict keys $v]"}]
} -result {}

test matching-row-abab "p n p n D: one end dummy, centroids one pitch (2.5 um) apart" -body {
    set v [row row_abab.ext.txt]
    all_near [near ends [dict get $v row_end_dummies] 1 0] [near centroid [dict get $v row_centroid_um] 2.5 1e-9] \
        [near pitches [dict get $v row_centroid_pitches] 1 1e-9] \
        [expr {[dict exists $v "row order: p n p n D"] ? "" : "order: [dict keys $v]"}]
} -result {}

test matching-row-two "units in two rows are counted as two" -body {
    dict get [row row_two.ext.txt] row_rows
} -result 2

test matching-row-cross "a unit whose ends lie on two sides fails" -body {
    failure [run_cli matching [case row_cross.ext.txt] -mode row -name row {*}$::row_sides]
} -match glob -result {1 1 {Error: *on no side and is no dummy}}

test matching-garbled "a device line with a place that is not a number fails" -body {
    failure [run_cli matching [case quad_garbled.ext.txt] -mode pair -a inp -b inn -name pair]
} -match glob -result {1 1 {Error: *not a whole number}}

test matching-noscale "a file with no scale line is not read as Magic's" -body {
    failure [run_cli matching [case quad_noscale.ext.txt] -mode pair -a inp -b inn -name pair]
} -match glob -result {1 1 {Error: *no scale line*}}

test matching-missing "a missing file fails" -body {
    failure [run_cli matching [case no_such_file.ext.txt] -mode pair -a inp -b inn -name pair]
} -match glob -result {1 1 {Error: *}}

test matching-nonet "a net with no gate on it fails" -body {
    failure [run_cli matching [case quad_centred.ext.txt] -mode pair -a inp -b x1 -name pair]
} -match glob -result {1 1 {Error: *no MOS gate on net x1}}

test matching-empty "an empty file fails" -body {
    failure [run_cli matching [case empty.txt] -mode pair -a inp -b inn -name pair]
} -match glob -result {1 1 {Error: *}}

# -netlist: the signed-off netlist must hold the same fingers and units as the .ext.txt
test matching-netlist-same "a netlist with the .ext.txt's 4 fingers a side passes, figures unchanged" -body {
    set v [pair quad_centred.ext.txt -a inp -b inn -netlist [case quad_net.spice] -cell olf_ota_lna]
    all_near [near centroid [dict get $v pair_centroid_um] 0 1e-9] [near fingers_b [dict get $v pair_fingers_b] 4 0]
} -result {}

test matching-netlist-short "a netlist with one inn finger fewer is another drawing: fails" -body {
    failure [run_cli matching [case quad_centred.ext.txt] -mode pair -a inp -b inn -name pair -netlist [case quad_net_short.spice] -cell olf_ota_lna]
} -match glob -result {1 1 {Error: *has 4 and 3 fingers*4 and 4: not the same drawing}}

test matching-netlist-row "the row's netlist with 4 units a side passes against the mirrored row" -body {
    dict get [values [lindex [run_cli matching [case row_mirror.ext.txt] -mode row -name row {*}$::row_sides -netlist [case row_net.spice] -cell olf_lna_fb] 1]] row_centroid_pitches
} -result 0

test matching-netlist-row-other "the same netlist against a row of 2 units a side fails" -body {
    failure [run_cli matching [case row_abab.ext.txt] -mode row -name row {*}$::row_sides -netlist [case row_net.spice] -cell olf_lna_fb]
} -match glob -result {1 1 {Error: *4 resistor units on side p*2: not the same drawing}}

test matching-netlist-nocell "a netlist without the cell fails" -body {
    failure [run_cli matching [case quad_centred.ext.txt] -mode pair -a inp -b inn -name pair -netlist [case quad_net.spice] -cell olf_nocell]
} -match glob -result {1 1 {Error: *has no .subckt olf_nocell}}

test matching-netlist-alone "-netlist without -cell fails" -body {
    failure [run_cli matching [case quad_centred.ext.txt] -mode pair -a inp -b inn -name pair -netlist [case quad_net.spice]]
} -match glob -result {1 1 {Error: -netlist and -cell go together*}}

finish
