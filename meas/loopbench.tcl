# Loop bench runner: one feedback loop of the chain, broken in place.
#
#   tclsh meas/loopbench.tcl DECK CELL        (from the project root, as a signoff command bench)
#
# The differential loop is broken in the deck itself, with a Tian probe between the OTA's outputs
# and its feedback network (the SPICE level's olf_X_fb). The common-mode loop closes inside the OTA
# cell, so this script breaks it in a copy of the cell netlist that signoff supplies
# ($SIGNOFF_NETLIST, the schematic or the extracted layout): the gate(s) of the CM error pair on
# net `cms` move to net `cms_inj`, and a 0 V source with AC value {cmprobe} joins cms_inj to cms
# (Middlebrook voltage injection at a gate, exact while the gate draws no current). The cell takes
# cmprobe as a parameter, 0 by default, so only the instance under test injects.
# The deck writes loop_dm.txt and loop_cm.txt (frequency, re(T), im(T)); meas/loop.tcl turns
# each into its phase margin, unity-gain frequency and gain margin:
#   pm_dm ugf_mhz gm_db (differential loop), pm_cm ugf_cm_mhz gm_cm_db (common-mode loop).
# Any failure prints one 'Error: ...' line and exits 1.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

proc fail {text} {
    return -code error -errorcode OLF "Error: $text"
}

# The file as whole lines, continuation lines ('+') joined to the line before (meas/wrdata.tcl's
# reader, its failure worded as this script's).
proc spice_lines {path} {
    if {[catch {::meas::spice_lines $path} lines]} { fail $lines }
    return $lines
}

# The netlist with CELL's CM loop opened at net cms. Returns the new lines; fails when CELL or a
# MOS gate on cms is not found, since the loop would then not be broken at all.
proc probe_cms {lines cell} {
    set out {}
    set inside 0
    set found 0
    set moved 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set found 1
            lappend out "$line cmprobe=0"
            lappend out "Vcmprobe cms_inj cms dc 0 ac {cmprobe}"
            continue
        }
        if {$inside && [string match ".ends*" $first]} {
            set inside 0
        } elseif {$inside && [string match {x*} $first] && [llength $words] > 5
                  && [regexp -nocase {^sky130_fd_pr__[np]fet_} [lindex $words 5]]
                  && [string equal -nocase [lindex $words 2] cms]} {
            lset words 2 cms_inj
            set line [join $words " "]
            incr moved
        }
        lappend out $line
    }
    if {!$found} { fail "the netlist has no .subckt $cell" }
    if {!$moved} { fail "no MOS gate of $cell is on net cms, so its CM loop can't be broken there" }
    return $out
}

# The deck's lines after its title, with each relative .include made absolute (the run is in
# another folder). A .lib line is refused: models come from the header.
proc deck_body {deck} {
    set folder [file dirname [file normalize $deck]]
    set body {}
    foreach line [lrange [spice_lines $deck] 1 end] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} { fail "$deck has a .lib line; models come from the corner's header" }
        if {[regexp -nocase {^\s*\.inc\w*\s+['"]?([^'"\s]+)['"]?\s*$} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} { set name [file join $folder $name] }
            if {![file readable $name]} { fail "$deck includes $name, which is not there" }
            set line ".include \"$name\""
        }
        lappend body $line
    }
    return $body
}

proc write_file {path lines} {
    set stream [open $path w]
    puts $stream [join $lines "\n"]
    close $stream
}

# Lines of a log that void the run.
proc log_errors {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|could not find a valid modelname|Unable to open} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc main {argv} {
    if {[llength $argv] != 2} { fail "usage: tclsh meas/loopbench.tcl DECK CELL" }
    lassign $argv deck cell
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)]} { fail "$name is not set: this runs as a signoff command bench" }
    }
    set dir $::env(SIGNOFF_DIR)
    set root [pwd]
    set body [deck_body $deck]
    write_file [file join $dir cells_probed.spice] [probe_cms [spice_lines $::env(SIGNOFF_NETLIST)] $cell]
    set head [list "* [file tail $deck], broken in place by meas/loopbench.tcl" \
                  ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"[file join $dir cells_probed.spice]\""]
    write_file [file join $dir loop.sp] [concat $head $body]
    cd $dir
    file delete -force loop_dm.txt loop_cm.txt
    set code [catch {exec ngspice -b loop.sp >& loop.log} result]
    set log [read [set stream [open loop.log r]]][close $stream]
    if {[llength [set errors [log_errors $log]]]} { fail "ngspice: [lindex $errors 0]; see $dir/loop.log" }
    if {$code} { fail "ngspice exited with an error; see $dir/loop.log" }
    cd $root
    set loop [file join $root meas loop.tcl]
    foreach {file names} [list loop_dm.txt {-pm pm_dm -ugf ugf_mhz -gm gm_db} \
                              loop_cm.txt {-pm pm_cm -ugf ugf_cm_mhz -gm gm_cm_db}] {
        if {[catch {exec tclsh $loop [file join $dir $file] {*}$names} text]} {
            fail "meas/loop.tcl on $file: [string trim $text]"
        }
        puts $text
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main $::argv} text]} {
        puts [expr {[string match "Error: *" $text] ? $text : "Error: $text"}]
        exit 1
    }
}
