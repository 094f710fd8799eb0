# benches/crossings.tcl: each block's shortest bench at the specification's crossings, outside CI.
#
#   tclsh benches/crossings.tcl ?-configs? ?BENCH ...?   (from the project's root; `make crossings`)
#
# -configs writes the configurations below and runs nothing (for scratch runs at a crossing).
# Writes build/crossings/crossings_P.toml for P = ss, ff, sf, fs: the project's configuration
# (signoff/olelinefront.toml: its [library], [spice], [[bench]] and own [[spec]] rows) and the rows
# of the locked limits file copied in, with the crossings as corners in place of the project's.
# The copies leave out the drawn cells' layout keys and the planted faults: the crossings run every
# cell from its schematic (the extracted LNA core is held at the configuration's own five corners in
# CI instead). The crossings are process ss, ff, sf or fs, passives (res and cap together) low or
# high, vdd 1.71 or 1.89 V, -40 or 85 C: eight corners a file, 32 in all. The corner sets the
# temperature and supply, so a row's `at = {...}` is dropped; rows held to named corners
# (`corners = [...]`) are left out, since no crossing is one of them.
# The crossings' configurations also hold the bench headroom (benches/headroom.sp) and its rows: the
# saturation margin of the bias's output legs and of each OTA's CM sense pair, at least 50 mV (the
# third design review). That deck probes devices by their schematic names, so it is a bench of the
# crossings alone, where every cell is simulated from its schematic.
# Then it runs the benches (default: ac loop_lna loop_lna_open loop_eq loop_bq hd3 cm_tone noise startup
# chain_start headroom) at each crossing in turn, `signoff sim CONFIG BENCH... --corner C`, and writes
# doc/crossings.md from what signoff prints: every row's figure and signoff's own word for it (met,
# missed, not measured).
# It judges nothing itself. Exits 1 when a run could not be read.
package require Tcl 8.6

set configs_only [expr {[lindex $argv 0] eq "-configs"}]
if {$configs_only} { set argv [lrange $argv 1 end] }
set benches [expr {[llength $argv] ? $argv : {ac loop_lna loop_lna_open loop_eq loop_bq hd3 cm_tone noise startup chain_start headroom}}]
set project signoff/olelinefront.toml
set limits  signoff/olelinefront.limits.toml
set out     build/crossings
set doc     doc/crossings.md

source [file join [file dirname [file normalize [info script]]] scratch.tcl]
namespace import ::scratch::*

# The configuration text for one process: no include, no locked corner; rows copied.
proc config {process} {
    global project limits
    set text "# Scratch configuration written by benches/crossings.tcl (make crossings): the crossings\n"
    append text "# of process $process; rows copied from $project and $limits, limits unchanged.\n"
    set left {}
    foreach path [list $limits $project] {
        # without the file's own comments: they describe it, not this copy
        foreach block [blocks [regsub -all -line {^\s*#.*\n} [slurp $path] {}]] {
            set head [string trim [lindex $block 0]]
            # the crossings run the schematics: no drawn cell's layout key, no planted fault
            if {$head in {{[[corner]]} {[[cell]]} {[[fault]]}}} continue
            if {$head eq {[[spec]]}} {
                if {[lsearch -regexp $block {^\s*corners\s*=}] >= 0} {
                    regexp {name\s*=\s*"([^"]+)"} [join $block] -> name
                    lappend left $name
                    continue
                }
                set block [lsearch -all -inline -not -regexp $block {^\s*at\s*=}]
            }
            set block [lsearch -all -inline -not -regexp $block {^\s*include\s*=}]
            append text [join $block "\n"] "\n"
        }
    }
    append text $::headroom
    foreach rc {low high} {
        foreach vdd {1.71 1.89} {
            foreach temp {-40 85} {
                append text "\n\[\[corner\]\]\nname = \"[corner $process $rc $vdd $temp]\"\n"
                append text "process = \"$process\"\nvdd = $vdd\ntemp = $temp\nres = \"$rc\"\ncap = \"$rc\"\n"
            }
        }
    }
    return [list $text $left]
}
proc corner {process rc vdd temp} {
    return "${process}_${rc}_[string map {. v} $vdd]_[string map {- m} $temp]c"
}

# The crossings' own bench and rows (see above)
set headroom {
[[bench]]
name = "headroom"
deck = "benches/headroom.sp"
}
foreach {row figure what} {
    headroom_bias bias_sat_mv "the bias's output legs (cascode and mirror of each output)"
    headroom_cms_lna cms_lna_mv "the LNA OTA's CM sense pair"
    headroom_cms_eq cms_eq_mv "the equalizer OTA's CM sense pair"
    headroom_cms_bq cms_bq_mv "the biquad OTA's CM sense pair"
} {
    append headroom "\n\[\[spec\]\]\nname = \"$row\"\nfigure = \"headroom.$figure\"\nmin = 50\nunit = \"mV\"\n"
    append headroom "about = \"third design review: the least vds - vdsat of $what, schematic\"\n"
}

file mkdir $out
set corners {}
foreach process {ss ff sf fs} {
    lassign [config $process] text left
    spit $out/crossings_$process.toml $text
    foreach rc {low high} { foreach vdd {1.71 1.89} { foreach temp {-40 85} {
        lappend corners [list $process [corner $process $rc $vdd $temp] "$process, $rc, $vdd V, $temp C"]
    } } }
}

if {$configs_only} { puts "wrote [glob $out/crossings_*.toml]"; exit 0 }

# Run: every bench at once at a crossing (`signoff sim CONFIG BENCH... --corner C`), four crossings at
# a time, two cores each, each run in its own folder with its log kept. Keep what signoff printed: its
# row lines, each put with the bench that its figure names (the four files hold the same rows), and
# the benches' figures.
set figure_of {}
foreach block [blocks [slurp $out/crossings_ss.toml]] {
    if {[string trim [lindex $block 0]] ne {[[spec]]}} continue
    if {[regexp {name\s*=\s*"([^"]+)"} [join $block] -> name] && [regexp {figure\s*=\s*"([^".]+)\.} [join $block] -> bench]} {
        dict set figure_of $name $bench
    }
}
set jobs 4
set cmds {}
foreach c $corners {
    lassign $c process name label
    set config $out/crossings_$process.toml
    lappend cmds "signoff sim $config $benches --corner $name --samples 0 -j 2 --out $out/run_$name > $out/$name.log 2>&1"
}
spit $out/commands.txt "[join $cmds \n]\n"
puts "== [llength $cmds] runs of `signoff sim CONFIG [join $benches] --corner C`, $jobs at a time (commands in $out/commands.txt)"
# a run whose rows did not all come is reported below from its log; xargs's own status is not used
catch {exec xargs -P $jobs -d "\n" -I CMD sh -c CMD < $out/commands.txt 2>@1}
set status 0
set rows {}
set printed {}
foreach c $corners {
    lassign $c process name label
    set log [slurp $out/$name.log]
    set found {}
    foreach line [split $log "\n"] {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row word rest]} {
            # "VALUE UNIT (LIMIT) at CORNER", or signoff's reason where it measured nothing
            if {![regexp {^(\S+) ?(\S*) \((.*)\) at } $rest -> value unit limit]} {
                lassign [list $rest "" ""] value unit limit
            }
            set bench [expr {[dict exists $figure_of $row] ? [dict get $figure_of $row] : "?"}]
            lappend rows [list $bench $label $row $limit [string map {| /} $value] $unit $word]
            lappend found $bench
        } elseif {[regexp "^(\\S+) $name\[^:\]*: (.*)$" $line -> bench figures] && $bench in $benches} {
            lappend printed [list $bench $label $figures]
        }
    }
    foreach bench $benches {
        if {$bench ni $found} {
            set status 1
            set why [lindex [lsearch -all -inline -regexp [split $log "\n"] "(?i)$bench.*(error|fail)"] 0]
            lappend rows [list $bench $label "(the run)" "" "" "" "signoff gave no row: [string trim $why]"]
        }
    }
}

# doc/crossings.md
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string length [exec git status --porcelain -- spice xschem benches meas signoff/olelinefront.toml signoff/olelinefront.limits.toml]] ? " with uncommitted changes to the sources" : ""}]
set md "# OleLineFront: the crossings\n\n"
append md "Generated by benches/crossings.tcl (`make crossings`); do not edit. Run on [clock format [clock seconds] -format %Y-%m-%d]"
append md " at commit $commit$dirty, schematic netlists.\nEach run is `signoff sim build/crossings/crossings_P.toml BENCH... --corner C --samples 0` (every bench at once);"
append md " the configurations hold the project's benches and rows and the locked rows, limits unchanged,\nwith the crossings as corners"
append md " (process, passives res and cap together, vdd, temperature). The last column is signoff's own word for the row,\nas `signoff sim` printed it.\n"
append md "Rows held to named corners are left out: [join $left {, }].\n\n"
set head "| Bench | Crossing | Row | Limit | Figure | Unit | signoff |\n|---|---|---|---|---|---|---|\n"
set unmet [lsearch -all -inline -not -glob -index end $rows "met *"]
append md "## What signoff did not call met\n\n"
if {[llength $unmet]} {
    append md $head
    foreach r $unmet { append md "| [join $r { | }] |\n" }
} else {
    append md "None: signoff called every row met at every crossing.\n"
}
append md "\n## Every row at every crossing\n\n$head"
foreach r $rows { append md "| [join $r { | }] |\n" }
append md "\n## Every figure printed\n\n| Bench | Crossing | Figures |\n|---|---|---|\n"
foreach p $printed { append md "| [join $p { | }] |\n" }
spit $doc $md
puts "wrote $doc ([llength $rows] rows)"
exit $status
