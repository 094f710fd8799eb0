# Known-answer tests of meas/loopbench.tcl's netlist surgery (the loop benches' command).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases meas]
set tool [file join $root meas loopbench.tcl]
source $tool

proc probed {cell} {
    probe_cms [spice_lines [file join $::cases loop_cells.spice]] $cell
}
proc line_of {lines name} {
    foreach line $lines { if {[string match "$name *" $line]} { return $line } }
    return ""
}

test loopbench-gate "the sense gate moves to cms_inj, joined by the injection source" -body {
    set lines [probed olf_ota_case]
    list [line_of $lines XM5] [line_of $lines Vcmprobe] [line_of $lines .subckt]
} -result {{XM5 e1 cms_inj et vss sky130_fd_pr__nfet_01v8 L=1 W=2} {Vcmprobe cms_inj cms dc 0 ac {cmprobe}} {.subckt olf_ota_case inp inn outp outn vocm ibias vdd vss cmprobe=0}}

test loopbench-others "a drain and a resistor on cms stay, and so does another cell's gate" -body {
    set lines [probed olf_ota_case]
    list [line_of $lines XM6] [line_of $lines XRs1] [line_of $lines XM9]
} -result {{XM6 cms vocm et vss sky130_fd_pr__nfet_01v8 L=1 W=2} {XRs1 outp cms vss sky130_fd_pr__res_high_po W=1.41 L=40} {XM9 a cms vss vss sky130_fd_pr__nfet_01v8 L=1 W=2}}

test loopbench-one-source "exactly one injection source is added" -body {
    llength [lsearch -all [probed olf_ota_case] Vcmprobe*]
} -result 1

test loopbench-nogate "a cell with no MOS gate on cms fails" -body {
    catch {probed olf_nocms} text
    set text
} -match glob -result {Error: no MOS gate of olf_nocms is on net cms*}

test loopbench-nocell "a cell that is not in the netlist fails" -body {
    catch {probed olf_absent} text
    set text
} -result {Error: the netlist has no .subckt olf_absent}

test loopbench-missing "a missing netlist fails" -body {
    catch {spice_lines [file join $cases no_such.spice]} text
    set text
} -match glob -result {Error: cannot read*}

test loopbench-includes "relative includes become absolute, absolute ones stay, the title goes" -body {
    set body [deck_body [file join $cases loop_deck.sp]]
    list [lindex $body 0] [lindex $body 1] [lindex $body 2]
} -result [list ".include \"[file join $cases inc_here.spice]\"" {.include "/dev/null"} {R1 a 0 1k}]

test loopbench-lib "a deck with a .lib line fails" -body {
    catch {deck_body [file join $cases loop_deck_lib.sp]} text
    set text
} -match glob -result {Error: *has a .lib line*}

test loopbench-env "run outside signoff (no SIGNOFF_NETLIST) fails with exit 1" -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set code [catch {exec tclsh $tool [file join $cases loop_deck.sp] olf_ota_case} text]
    array set ::env $saved
    list $code $text
} -match glob -result {1 {Error: SIGNOFF_NETLIST is not set*}}

cleanupTests
