# Known-answer tests of meas/supply.tcl (each supply of a drawn cell one piece of metal, tap
# diffusion aside). Cases written for these tests in tests/cases/meas/supply_*.cif.txt, in the form
# of Magic's flat CIF dump (layout/flat_ext.tcl); each file's comment says what it holds and its
# answer. Most are in 0.0005 um units (DS 1 1 20, as Magic writes sky130A); supply_cuts in 0.01 um
# (DS 1 1 1), so that a slip in the scale moves its pieces' places.
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc supply {file args} { values [lindex [run_cli supply [case $file] -name t {*}$args] 1] }
# the lines that place the extra pieces, sorted
proc places {file args} {
    lsort [lsearch -all -inline -glob [lindex [run_cli supply [case $file] -name t {*}$args] 1] "*a piece at*"]
}

test supply-open "rings open at the corners in metal and li (the first drawing): vss 4 pieces, vdd 2" -body {
    set v [supply supply_open.cif.txt -supply vss=p -supply vdd=n]
    all_near [near vss [dict get $v t_vss_pieces] 4 0] [near vdd [dict get $v t_vdd_pieces] 2 0]
} -result {}

test supply-open-places "the open rings' pieces, each placed at its lowest box (um)" -body {
    places supply_open.cif.txt -supply vss=p -supply vdd=n
} -result [lsort {{t_vss: a piece at (0.120, 0.130) um on LI} {t_vss: a piece at (0.120, 9.530) um on LI}
    {t_vss: a piece at (0.130, 0.720) um on LI} {t_vss: a piece at (9.530, 0.720) um on LI}
    {t_vdd: a piece at (20.130, 0.120) um on LI} {t_vdd: a piece at (29.530, 0.720) um on LI}}]

test supply-open-kinds-swapped "tap kinds the other way round: vss takes the n ring's 2 pieces and its own, vdd the p ring's 4 and its own" -body {
    set v [supply supply_open.cif.txt -supply vss=n -supply vdd=p]
    all_near [near vss [dict get $v t_vss_pieces] 3 0] [near vdd [dict get $v t_vdd_pieces] 5 0]
} -result {}

test supply-open-no-taps "with no tap kind, only the labelled piece counts: 1 each" -body {
    set v [supply supply_open.cif.txt -supply vss=- -supply vdd=-]
    all_near [near vss [dict get $v t_vss_pieces] 1 0] [near vdd [dict get $v t_vdd_pieces] 1 0]
} -result {}

test supply-closed "the same rings closed round the corners: 1 piece each, no place lines" -body {
    set v [supply supply_closed.cif.txt -supply vss=p -supply vdd=n]
    all_near [near vss [dict get $v t_vss_pieces] 1 0] [near vdd [dict get $v t_vdd_pieces] 1 0] \
        [expr {[llength [places supply_closed.cif.txt -supply vss=p -supply vdd=n]] ? "place lines printed" : ""}]
} -result {}

test supply-cuts "via1 and via2 cuts join; an edge joins, a corner does not, a bridge cut at one end only: vss 1, vdd 3" -body {
    set v [supply supply_cuts.cif.txt -supply vss=p -supply vdd=-]
    all_near [near vss [dict get $v t_vss_pieces] 1 0] [near vdd [dict get $v t_vdd_pieces] 3 0]
} -result {}

test supply-cuts-places "in 0.01 um units (DS 1 1 1) the pieces' places are still in um" -body {
    places supply_cuts.cif.txt -supply vss=p -supply vdd=-
} -result [lsort {{t_vdd: a piece at (20.000, 0.000) um on MET1} {t_vdd: a piece at (30.000, 0.000) um on MET1}
    {t_vdd: a piece at (32.000, 2.000) um on MET1}}]

test supply-capm "a via3 cut on a MIM's top plate does not join metal3 to metal4; one with no CAPM does" -body {
    set v [supply supply_capm.cif.txt -supply vss=- -supply vdd=-]
    all_near [near vss [dict get $v t_vss_pieces] 2 0] [near vdd [dict get $v t_vdd_pieces] 1 0]
} -result {}

test supply-li-tap "a tap bar in li only that stops short of the ring is a piece of its own: 2" -body {
    set v [supply supply_litap.cif.txt -supply vss=p]
    list [dict get $v t_vss_pieces] [places supply_litap.cif.txt -supply vss=p]
} -result {2 {{t_vss: a piece at (0.130, 0.120) um on LI} {t_vss: a piece at (1.500, 5.830) um on LI}}}

test supply-newer "a dump no older than -newer's file passes" -body {
    set dir [makeDirectory supply_newer]
    set gds [file join $dir cell.gds]
    set cif [file join $dir cell.cif]
    close [open $gds w]
    file copy -force [file join $::root tests cases meas supply_closed.cif.txt] $cif
    file mtime $gds 1000000000
    file mtime $cif 1000000100
    dict get [values [lindex [run_cli supply $cif -name t -supply vss=p -newer $gds] 1]] t_vss_pieces
} -result 1

test supply-stale "a dump older than -newer's file (an earlier drawing) fails" -body {
    set dir [makeDirectory supply_stale]
    set gds [file join $dir cell.gds]
    set cif [file join $dir cell.cif]
    close [open $gds w]
    file copy -force [file join $::root tests cases meas supply_closed.cif.txt] $cif
    file mtime $cif 1000000000
    file mtime $gds 1000000100
    failure [run_cli supply $cif -name t -supply vss=p -newer $gds]
} -match glob -result {1 1 {Error: *older than*}}

# -netlist and -cell: the signed-off netlist's cell must have the supplies as ports, and the dump
# must label all its ports
test supply-netlist-same "a netlist whose cell has the rings' ports: figures unchanged" -body {
    set v [supply supply_closed.cif.txt -supply vss=p -supply vdd=n -netlist [case supply_net.spice] -cell case]
    all_near [near vss [dict get $v t_vss_pieces] 1 0] [near vdd [dict get $v t_vdd_pieces] 1 0]
} -result {}

foreach {tag args pattern} {
    unlabelled-port {-supply vss=p -netlist tests/cases/meas/supply_net.spice -cell case_more} {Error: *labels no out*not the same drawing}
    not-a-port      {-supply vss=p -supply gnd=- -netlist tests/cases/meas/supply_net.spice -cell case} {Error: gnd is not a port of case*}
    no-cell         {-supply vss=p -netlist tests/cases/meas/supply_net.spice -cell nocell} {Error: *has no .subckt nocell}
    netlist-alone   {-supply vss=p -netlist tests/cases/meas/supply_net.spice} {Error: -netlist and -cell go together*}
} {
    test supply-netlist-$tag "supply refuses $tag with exit 1 and one Error line" -body {
        failure [run_cli supply [case supply_closed.cif.txt] -name t {*}$args]
    } -match glob -result [list 1 1 $pattern]
}

# bad inputs: each gives exit 1 and one Error line
foreach {tag file args pattern} {
    missing     no_such_file.cif.txt     {-supply vss=p}            {Error: can't read*}
    empty       empty.txt                {-supply vss=p}            {Error: *empty}
    garbled     supply_garbled.cif.txt   {-supply vss=p}            {Error: *not a whole number}
    polygon     supply_polygon.cif.txt   {-supply vss=p}            {Error: *polygon*}
    call        supply_call.cif.txt      {-supply vss=p}            {Error: *not one flattened cell}
    on-poly     supply_badlabel.cif.txt  {-supply vss=p}            {Error: *on POLY, not on metal}
    no-metal    supply_badlabel.cif.txt  {-supply vdd=-}            {Error: *lies on no MET1}
    no-label    supply_litap.cif.txt     {-supply vss=p -supply vdd=n} {Error: *no label vdd}
    no-implant  supply_noimplant.cif.txt {-supply vss=p}            {Error: *under neither PSDM nor NSDM}
    not-cif     garbled.dat              {-supply vss=p}            {Error: *}
    bad-kind    supply_closed.cif.txt    {-supply vss=x}            {Error: -supply takes*}
    no-supply   supply_closed.cif.txt    {}                         {Error: no -supply given*}
} {
    test supply-bad-$tag "supply refuses $tag with exit 1 and one Error line" -body {
        failure [run_cli supply [case $file] -name t {*}$args]
    } -match glob -result [list 1 1 $pattern]
}

finish
