# The benches `model` and `model_hd3`: the Verilog-A OTA model fed at this corner and held to the
# transistors.
#
#   tclsh model/modelbench.tcl ?-only cells|hd3?   (from the project root, as a signoff command bench)
#
# At the corner signoff gives it, in $SIGNOFF_DIR, with the cells of $SIGNOFF_NETLIST (the drawn LNA
# core's extraction and the other leaves' schematics) and the models of $SIGNOFF_HEADER:
# 1. Characterises each OTA (olf_ota_lna, olf_ota_flt) at its operating point in the chain: biased
#    by the transistor olf_bias, inputs and outputs at VOCM, on the chain's supply, its loop closed
#    only at DC (1 GH from each output to the opposite input, 1 F from there to ground). An .op
#    alone first: the quiescent supply and bias-pin currents, the input pair's gm/Id, the output
#    devices' gate voltages and the outputs' rest level, and every node's voltage, which starts
#    every later .op of this run (.nodeset): without it the chain's .op with the extracted core
#    fails gmin stepping and takes 14 s of source stepping each time. Then, from that point: the
#    open-loop response H (10 Hz to 1 GHz, 10 points a decade), stage 1's gain to its outputs (the
#    nets x1p/x1n or d1p/d1n, labelled in the drawn cell), the output impedance (a current into the
#    outputs, inputs at AC ground), the input capacitance at 1 MHz (input current), the CM loop's
#    gain (the CMFB broken at its sense pair's gate as meas/loopbench.tcl breaks it), and the
#    input-referred noise at 200 kHz and 1 kHz (.noise; the flicker corner from their ratio). Last,
#    the output stage's own devices at this corner's models: every sink device of outp at its
#    quiescent gate and every source device at its quiescent gate and at four other gate voltages,
#    each with its drain swept from ground to vdd (each device's knee and output conductance; the
#    source device's knee against its current), and every source device at full gate drive (the
#    output's source limit).
# 2. Solves the model's parameters from those figures (model/extract.tcl) and writes
#    model_cells.spice: a .model card for each OTA and subcircuits olf_ota_lna and olf_ota_flt with
#    the cells' ports around the Verilog-A model, and the transistor cells olf_bias and olf_lna_fb.
#    With `-only cells` it stops here (make records uses it).
# 3. Runs each comparison twice, on the transistor cells and on the model, with the same resistors,
#    capacitors, line and ADC load: the chain's .ac (benches/ac.sp), each differential loop
#    (benches/loop_lna.sp, loop_eq.sp, loop_bq.sp, read by meas/loop.tcl) and the chain's .noise
#    (benches/noise.sp); or, with `-only hd3` (the bench model_hd3), only the chain's HD3 at 200 kHz
#    against output level (a staircase of levels in one transient; meas/hd3.tcl on each step), the
#    long part, kept apart so that the planted fault's reruns of the bench model stay short. On the
#    transistors each deck starts its .op from the characterisation's node voltages, every OTA and
#    the bias wherever the deck places them.
# Prints `name = value` lines: the fed parameters (lna_*, flt_*), then err_1mhz_db (|gain at 1 MHz,
# model - transistors|), for each loop its unity-gain frequency and margin on both and their
# differences, and the noise at 200 kHz on both; or the HD3 comparison. Nothing is cached: every
# figure is simulated in this run. Any failure prints one 'Error: ...' line and exits 1.
package require Tcl 8.6

set ::here [file dirname [file normalize [info script]]]
set ::root [file dirname $::here]
source [file join $::root meas wrdata.tcl]
source [file join $::root meas loop.tcl]
source [file join $::root meas hd3.tcl]
source [file join $::here extract.tcl]
# the loop benches' deck handling (deck_body, probe_cms, write_file, log_errors); its main only
# runs when it is the script started
source [file join $::root meas loopbench.tcl]

namespace eval ::mb {
    # the OTAs: cell, stage 1's output nets, the bias output that feeds it, its feedback's name
    variable otas {
        lna {cell olf_ota_lna n1p x1p n1n x1n bias ib_lna}
        flt {cell olf_ota_flt n1p d1p n1n d1n bias ib_eq}
    }
    variable osdi [file join $::root build model olf_ota.osdi]
    # the characterisation's load on each output (F), taken out again by the solve
    variable clx 5e-12
    # where the model's CM loop gain is held to the OTA's: twice the HD3 tone, the frequency of the
    # even-order current error of the class-A outputs that the CMFB corrects
    variable fcm 400e3
    # the source device's gate moved from its quiescent voltage (V) for its knee against its current
    variable knee_dvg {-0.08 -0.04 0.04 0.08}
}

proc ::mb::fail {text} { return -code error -errorcode OLF "Error: $text" }

proc ::mb::slurp {path} {
    if {[catch {open $path r} f]} { fail "cannot read $path" }
    set t [read $f]; close $f; return $t
}

# Run ngspice on DECK in the current folder; its log is LOG. Fails on an error line or exit code.
proc ::mb::ngspice {deck log} {
    set code [catch {exec ngspice -b $deck >& $log} result]
    set text [slurp $log]
    set errors [log_errors $text]
    if {[llength $errors]} { fail "ngspice on $deck: [lindex $errors 0]; see [file join [pwd] $log]" }
    if {$code} { fail "ngspice exited with an error on $deck; see [file join [pwd] $log]" }
    return $text
}

# `name = value` printed by ngspice (print or meas) in a log; the last one counts.
proc ::mb::logged {text name} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*[string map {( \\( ) \\) \[ \\\[ \] \\\]} $name]\\s*=\\s*(\\S+)" $line -> v]} { set found $v }
    }
    if {$found eq "" || ![::meas::is_number $found]} { fail "the log has no number for $name" }
    return [expr {double($found)}]
}

# The lines of subcircuit NAME in a netlist's lines (.subckt to .ends), or fail.
proc ::mb::subckt {lines name} {
    set out {}; set inside 0
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $w 0] .subckt] && [string equal -nocase [lindex $w 1] $name]} { set inside 1 }
        if {$inside} { lappend out $line }
        if {$inside && [string match -nocase .ends* [lindex $w 0]]} { return $out }
    }
    fail "the netlist has no .subckt $name"
}

# The first MOS instance of subcircuit lines whose gate is on NET: its name.
proc ::mb::gate_device {sub net} {
    foreach line $sub {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $w 0]] && [llength $w] > 5
            && [regexp -nocase {^sky130_fd_pr__nfet_01v8$} [lindex $w 5]] && [string equal -nocase [lindex $w 2] $net]} {
            return [string tolower [lindex $w 0]]
        }
    }
    fail "no nfet_01v8 of the cell has its gate on $net"
}

# Every MOS of TYPE (nfet or pfet, 01v8) of subcircuit lines whose channel joins nets A and B (a
# schematic's one device with its fingers, or an extraction's fingers one by one), as
# {name gate {model and parameters}}.
proc ::mb::channel_devices {sub type a b} {
    set out {}
    foreach line $sub {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $w 0]] && [llength $w] > 5
            && [string equal -nocase [lindex $w 5] sky130_fd_pr__${type}_01v8]} {
            set ds [string tolower [list [lindex $w 1] [lindex $w 3]]]
            if {$ds eq [list $a $b] || $ds eq [list $b $a]} {
                lappend out [list [string tolower [lindex $w 0]] [string tolower [lindex $w 2]] [lrange $w 5 end]]
            }
        }
    }
    if {![llength $out]} { fail "no ${type}_01v8 of the cell joins $a and $b" }
    return $out
}

# The node voltages of an operating point that ngspice printed with `print all > FILE`: a dict
# {node volts}, device-internal and branch entries (names with '#', m. or @) left out. Fails when
# the file is missing or holds no node.
proc ::mb::op_nodes {path} {
    set d [dict create]
    foreach line [split [slurp $path] "\n"] {
        if {[regexp {^\s*([^\s=#@]+)\s*=\s*(\S+)\s*$} $line -> name v] && ![string match m.* $name]
            && [::meas::is_number $v]} {
            dict set d [string tolower $name] [expr {double($v)}]
        }
    }
    if {![dict size $d]} { fail "$path holds no node voltage" }
    return $d
}

# LINES with every .include of a SPICE file replaced by that file's lines (recursively, at most
# 8 deep; paths absolute or relative to FOLDER).
proc ::mb::expand {lines folder {depth 0}} {
    if {$depth > 8} { fail "SPICE includes nested more than 8 deep under $folder" }
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.inc\w*\s+['"]?([^'"\s]+)['"]?\s*$} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} { set name [file join $folder $name] }
            set out [concat $out [expand [::meas::spice_lines $name] [file dirname $name] [expr {$depth + 1}]]]
        } else {
            lappend out $line
        }
    }
    return $out
}

# The hierarchical paths (x1.x2...) of every instance of subcircuit CELL in a netlist's lines.
proc ::mb::instances {lines cell} {
    # each subcircuit's instances {name subckt}, and the top level's under ""
    set subs [dict create "" {}]
    set cur ""
    foreach line $lines {
        set w [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $w 0] eq ".subckt"} { set cur [lindex $w 1]; dict set subs $cur {}; continue }
        if {[string match .ends* [lindex $w 0]]} { set cur ""; continue }
        if {[string match x* [lindex $w 0]]} {
            # the subcircuit is the last word that is not a parameter
            set name {}
            foreach x [lreverse [lrange $w 1 end]] { if {![string match *=* $x]} { set name $x; break } }
            dict lappend subs $cur [list [lindex $w 0] $name]
        }
    }
    set cell [string tolower $cell]
    set found {}
    set todo [list [list "" ""]]
    for {set n 0} {$n < 10000 && [llength $todo]} {incr n} {
        set todo [lassign $todo item]
        lassign $item path sub
        if {![dict exists $subs $sub]} continue
        foreach inst [dict get $subs $sub] {
            lassign $inst iname isub
            set p [expr {$path eq "" ? $iname : "$path.$iname"}]
            if {$isub eq $cell} { lappend found $p } else { lappend todo [list $p $isub] }
        }
    }
    return $found
}

# .nodeset lines for a transistor deck's lines: every instance of a characterised cell starts from
# the node voltages that its characterisation's operating point gave (::mb::opv, {cell {node v}}),
# so that the deck's .op converges in a few steps instead of through gmin and source stepping.
namespace eval ::mb { variable opv {} }
proc ::mb::nodesets {lines} {
    variable opv
    set out {}
    dict for {cell nodes} $opv {
        foreach path [instances $lines $cell] {
            set row ".nodeset"
            dict for {node v} $nodes {
                append row [format " v(%s.%s)=%.6g" $path $node $v]
                if {[string length $row] > 900} { lappend out $row; set row ".nodeset" }
            }
            if {$row ne ".nodeset"} { lappend out $row }
        }
    }
    return $out
}

# The characterisation decks of one OTA. Returns {figures responses}: the figures dict and the
# responses that the solve fits.
proc ::mb::characterise {key cells} {
    variable otas
    variable opv
    variable fcm
    set o [dict get $otas $key]
    set cell [dict get $o cell]
    set x1p [dict get $o n1p]; set x1n [dict get $o n1n]
    set sub [subckt $cells $cell]
    set dev [gate_device $sub inp]
    set sinks [channel_devices $sub nfet outp vss]
    set sources [channel_devices $sub pfet outp vdd]
    set pdev [lindex $sources 0 0]
    set ngate [lindex $sinks 0 1]
    set pgate [lindex $sources 0 1]
    # the cell with its CM loop opened at its sense pair's gate (meas/loopbench.tcl's probe): idle
    # (0 V) but for the CM loop's run
    write_file cells_$key.spice [probe_cms $cells $cell]
    set head [list "* $cell at this corner, loop closed only at DC (model/modelbench.tcl)" \
                  ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"[file join [pwd] cells_$key.spice]\"" \
                  "Vdd vdd 0 {vdd}" "Vocm vocm 0 0.9" \
                  "* the transistor bias; its other outputs loaded by 47 k to the supply, near an OTA's bias pin" \
                  "Xbias vdd 0 ib_lna ib_eq ib_bq olf_bias"]
    foreach b {ib_lna ib_eq ib_bq} {
        if {$b ne [dict get $o bias]} { lappend head "R$b vdd $b 47k" }
    }
    lappend head "* the OTA on a supply source of its own (its quiescent current), its bias pin through 0 V" \
        "Vddo vddo 0 {vdd}" "Vib [dict get $o bias] ibx 0"
    # DC-only feedback, a differential input, a differential current into the outputs
    set circuit [concat $head [list \
        "Xota inp inn outp outn vocm ibx vddo 0 $cell" \
        "Lfp outn fp 1e9" "Lfn outp fn 1e9" "Cfp fp 0 1" "Cfn fn 0 1" \
        "Vip inp fp dc 0 ac 0.5" "Vin inn fn dc 0 ac 0.5 180" \
        "* a known load on each output, taken out again by the solve: the unloaded OTA's response" \
        "* near 1 GHz is its Miller capacitor's feedforward, which the chain's load always damps" \
        "CXp outp 0 $::mb::clx" "CXn outn 0 $::mb::clx" \
        "Iop 0 outp dc 0 ac 0" "Ion outn 0 dc 0 ac 0"]]
    # 1. the operating point alone (its node voltages start every later deck's .op)
    write_file ${key}_op.sp [concat $circuit [list ".control" "op" \
        "let idd = -i(Vddo)" "let ibp = -i(Vib)" "let vibp = v(ibx)" \
        "let gmid = @m.xota.$dev.msky130_fd_pr__nfet_01v8\[gm\]/abs(@m.xota.$dev.msky130_fd_pr__nfet_01v8\[id\])" \
        "let vdsatp = @m.xota.$pdev.msky130_fd_pr__pfet_01v8\[vdsat\]" "let vgsink = v(xota.$ngate)" \
        "let vgsrc = v(xota.$pgate)" "let vop = v(outp)" \
        "print idd ibp vibp gmid vdsatp vgsink vgsrc vop v(outp) v(outn) v(inp) v(inn)" \
        "print all > ${key}_op.txt" ".endc" ".end"]]
    set log [ngspice ${key}_op.sp ${key}_op.log]
    set nodes [op_nodes ${key}_op.txt]
    # the OTA's and the bias's own nodes, for the chain's decks
    foreach {inst c} [list xota $cell xbias olf_bias] {
        if {[dict exists $opv $c]} continue
        set mine [dict create]
        # (the CM probe's own net, cms_inj, is not in the chain's cells)
        dict for {n v} $nodes {
            if {[string match $inst.* $n] && $n ne "$inst.cms_inj"} { dict set mine [string range $n [string length $inst.] end] $v }
        }
        dict set opv $c $mine
    }
    set ns {}
    dict for {n v} $nodes { lappend ns [format ".nodeset v(%s)=%.9g" $n $v] }
    # 2. small signal from that operating point: H and stage 1's gain, the output impedance, the
    # CM loop's gain (T = -v(cms)/v(cms_inj)), the input noise at 200 kHz and 1 kHz
    set ss [concat $circuit $ns [list \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "ac dec 10 10 1g" \
        "let vid = v(inp)-v(inn)" "let h = (v(outp)-v(outn))/vid" "let a1 = (v(xota.$x1p)-v(xota.$x1n))/vid" \
        "let yin = i(Vip)/v(inp)" \
        "let h_re = real(h)" "let h_im = imag(h)" "let a1_re = real(a1)" "let a1_im = imag(a1)" \
        "let yin_im = imag(yin)" "wrdata ${key}_ol.txt h_re h_im a1_re a1_im yin_im" \
        "alter @Vip\[acmag\] = 0" "alter @Vin\[acmag\] = 0" "alter @Iop\[acmag\] = 1" "alter @Ion\[acmag\] = 1" \
        "ac dec 10 10 1g" \
        "let zo = (v(outp)-v(outn))/2" "let zo_re = real(zo)" "let zo_im = imag(zo)" "wrdata ${key}_zo.txt zo_re zo_im" \
        "alter @Iop\[acmag\] = 0" "alter @Ion\[acmag\] = 0" "alter @v.xota.vcmprobe\[acmag\] = 1" \
        "ac dec 10 10 1g" \
        "let tcm = -v(xota.cms)/v(xota.cms_inj)" "let tcm_re = real(tcm)" "let tcm_im = imag(tcm)" \
        "wrdata ${key}_cm.txt tcm_re tcm_im" \
        "alter @v.xota.vcmprobe\[acmag\] = 0" "alter @Vip\[acmag\] = 0.5" "alter @Vin\[acmag\] = 0.5" \
        "noise v(outp,outn) Vip lin 1 200k 200k" "let vn200 = inoise_spectrum" "print vn200" \
        "noise v(outp,outn) Vip lin 1 1k 1k" "let vn1k = inoise_spectrum" "print vn1k" \
        ".endc" ".end"]]
    write_file ${key}_ss.sp $ss
    set sslog [ngspice ${key}_ss.sp ${key}_ss.log]
    # large signal: the output stage's devices on their own, at this corner's models: every sink
    # device of outp at its quiescent gate, its drain swept from ground to vdd; every source device
    # at full drive (its gate at ground), its drain at VOCM; and every source device at its quiescent
    # gate, its drain swept from ground to vdd
    set vg [logged $log vgsink]
    set vgp [logged $log vgsrc]
    set vdd $::env(SIGNOFF_VDD)
    set odeck [list "* the output stage of $cell, device by device (model/modelbench.tcl)" \
                 ".include \"$::env(SIGNOFF_HEADER)\"" "Vdd vdd 0 {vdd}" "Vgn gn 0 [format %.6g $vg]" \
                 "Vgp gp 0 [format %.6g $vgp]" "Vdn dn 0 0.9" "Vdp dp 0 0.9" "Vdq dq 0 0.9"]
    foreach d $sinks { lappend odeck "[lindex $d 0]_n dn gn 0 0 [join [lindex $d 2]]" }
    foreach d $sources { lappend odeck "[lindex $d 0]_p dp 0 vdd vdd [join [lindex $d 2]]" }
    foreach d $sources { lappend odeck "[lindex $d 0]_q dq gp vdd vdd [join [lindex $d 2]]" }
    lappend odeck ".control" "set wr_singlescale" "set wr_vecnames" \
        "op" "let isnk = -i(Vdn)" "let ipmax = i(Vdp)" "print isnk ipmax" \
        "dc Vdn 0 $vdd 0.01" "let vds = v(dn)" "let isnk_q = -i(Vdn)" "wrdata ${key}_snk.txt vds isnk_q" \
        "dc Vdq 0 $vdd 0.01" "let vsd = $vdd - v(dq)" "let isrc_q = i(Vdq)" "wrdata ${key}_src.txt vsd isrc_q"
    # the source devices' knee at other drives: the gate moved by dvg from its quiescent voltage
    foreach dvg $::mb::knee_dvg {
        lappend odeck "alter Vgp dc = [format %.6g [expr {$vgp + $dvg}]]" "dc Vdq 0 $vdd 0.01" \
            "let vsd = $vdd - v(dq)" "let isrc_q = i(Vdq)" "wrdata ${key}_src_[format %+g $dvg].txt vsd isrc_q"
    }
    lappend odeck ".endc" ".end"
    write_file ${key}_dev.sp $odeck
    set lslog [ngspice ${key}_dev.sp ${key}_dev.log]

    set ol [::meas::read_wrdata ${key}_ol.txt]
    set zo [::meas::read_wrdata ${key}_zo.txt]
    set cm [::meas::read_wrdata ${key}_cm.txt]
    set src [::meas::read_wrdata ${key}_src.txt]
    set f [::meas::column $ol 1]
    set h {}; set a1 {}; set tcm {}
    foreach r [::meas::column $ol h_re] i [::meas::column $ol h_im] { lappend h [list $r $i] }
    foreach r [::meas::column $ol a1_re] i [::meas::column $ol a1_im] { lappend a1 [list $r $i] }
    foreach r [::meas::column $cm tcm_re] i [::meas::column $cm tcm_im] { lappend tcm [list $r $i] }
    set fit [::model::extract::fit_h $f $h]
    set i1m [lsearch -real -exact $f 1e6]
    if {$i1m < 0} { set i1m [nearest $f 1e6] }
    set w1 [expr {2 * $::model::extract::pi * [lindex $f $i1m]}]
    set vn [logged $sslog vn200]
    set vn1k [logged $sslog vn1k]
    set gmid [logged $log gmid]
    set noise [white_flicker $vn $vn1k]
    # each output device's current against its |vds| (rising) at its quiescent gate, about its
    # quiescent |vds| (the output at rest)
    set snk [::meas::read_wrdata ${key}_snk.txt]
    set vop [logged $log vop]
    set trn [::model::extract::triode [::meas::column $snk vds] [::meas::column $snk isnk_q] $vop]
    set vsd {}; set isq {}
    foreach x [lreverse [::meas::column $src vsd]] y [lreverse [::meas::column $src isrc_q]] { lappend vsd $x; lappend isq $y }
    set tri [::model::extract::triode $vsd $isq [expr {$vdd - $vop}]]
    # the knee against the current, from the source devices at the other drives (those within a
    # factor 4 of the quiescent current)
    set iqs [list [dict get $tri iq]]; set vks [list [dict get $tri vk]]
    foreach dvg $::mb::knee_dvg {
        set d [::meas::read_wrdata ${key}_src_[format %+g $dvg].txt]
        set r [::model::extract::triode [lreverse [::meas::column $d vsd]] [lreverse [::meas::column $d isrc_q]] [expr {$vdd - $vop}]]
        if {[dict get $r iq] > [dict get $tri iq] / 4.0 && [dict get $r iq] < 4.0 * [dict get $tri iq]} {
            lappend iqs [dict get $r iq]; lappend vks [dict get $r vk]
        }
    }
    set kv [::model::extract::knee_exp $iqs $vks]
    set figs [dict merge $fit [dict create \
        a1 [lindex $a1 0 0] r2 [lindex [::meas::column $zo zo_re] 0] \
        zout_re [lindex [::meas::column $zo zo_re] $i1m] zout_im [lindex [::meas::column $zo zo_im] $i1m] \
        a1m_re [lindex $a1 $i1m 0] a1m_im [lindex $a1 $i1m 1] \
        cin [expr {abs([lindex [::meas::column $ol yin_im] $i1m]) / $w1}] \
        vn [lindex $noise 0] fc [lindex $noise 1] \
        gmid $gmid isnk [logged $lslog isnk] isrc [expr {[logged $lslog ipmax] - [logged $lslog isnk]}] \
        vdsat_p [logged $log vdsatp] vcmo [expr {([logged $log v(outp)] + [logged $log v(outn)]) / 2.0 - 0.9}] \
        lamn [dict get $trn lam] vkn [dict get $trn vk] lamp [dict get $tri lam] vkp [dict get $tri vk] kv $kv \
        cm_f $f cm_t $tcm \
        idd [logged $log idd] gbias [expr {[logged $log ibp] / ($::env(SIGNOFF_VDD) - [logged $log vibp])}]]]
    # the responses the solve fits, from 10 Hz to twice the unity-gain frequency
    set resp [dict create f {} h {} a1 {} zout {}]
    foreach fi $f hi $h ai $a1 zr [::meas::column $zo zo_re] zi [::meas::column $zo zo_im] {
        if {$fi > 2 * [dict get $fit fu]} break
        dict lappend resp f $fi
        dict lappend resp h $hi
        dict lappend resp a1 $ai
        dict lappend resp zout [list $zr $zi]
    }
    return [list $figs $resp]
}

# The white density W and flicker corner fc of S(f) = W^2 (1 + fc/f) through the densities V200 at
# 200 kHz and V1K at 1 kHz (V/rtHz): S(1k)/S(200k) = (1 + fc/1k)/(1 + fc/200k).
proc ::mb::white_flicker {v200 v1k} {
    if {!($v200 > 0 && $v1k > 0)} { fail "noise densities must be positive (got $v200 and $v1k)" }
    set r [expr {($v1k * $v1k) / ($v200 * $v200)}]
    if {$r >= 200.0} { fail [format "the noise at 1 kHz (%g V/rtHz) rises faster than 1/f over the one at 200 kHz (%g)" $v1k $v200] }
    set fc [expr {max(($r - 1.0) / (1.0 / 1e3 - $r / 200e3), 0.0)}]
    return [list [expr {$v200 / sqrt(1.0 + $fc / 200e3)}] $fc]
}

proc ::mb::nearest {xs x} {
    set best 0
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {abs(log([lindex $xs $i] / $x)) < abs(log([lindex $xs $best] / $x))} { set best $i }
    }
    return $best
}

# The .model card and the wrapper subcircuit of one OTA's parameter set.
proc ::mb::model_lines {key p} {
    variable otas
    set cell [dict get $otas $key cell]
    set card ".model ${cell}_va olf_ota"
    foreach k {gm1 r1 c1 i1max cc rz tau3 gm2 r2 cl isnk isrc vkn lamn vkp lamp kv vcmo gcm tauc cin gbias idd vn fc} {
        append card [format " %s=%.6g" $k [dict get $p $k]]
    }
    return [list "* $cell: the Verilog-A OTA model, fed this corner's figures (model/modelbench.tcl)" $card \
                ".subckt $cell inp inn outp outn vocm ibias vdd vss cmprobe=0" \
                "N1 inp inn outp outn vocm ibias vdd vss ${cell}_va" \
                "* the transistor cell's common-mode probe nets, which the loop decks read: idle here" \
                "Vcmprobe cms_inj cms dc 0 ac {cmprobe}" "Rcms cms vss 1" ".ends $cell"]
}

# Deck DECK (a bench of benches/) on the cells file CELLS, with the model's library when MODEL;
# on the transistors, each OTA and the bias start their .op from their characterisation's.
proc ::mb::deck {name deck cells model} {
    variable osdi
    set lines [list "* [file tail $deck] on [file tail $cells] (model/modelbench.tcl)"]
    if {$model} { lappend lines ".control" "pre_osdi $osdi" ".endc" }
    lappend lines ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"[file join [pwd] $cells]\""
    set body [deck_body $deck]
    if {$model} { set body [::meas::no_nodesets [expand $body [pwd]]] }
    if {!$model} { set lines [concat $lines [nodesets [expand [concat [::meas::spice_lines $cells] $body] [pwd]]]] }
    write_file $name.sp [concat $lines $body]
    return [ngspice $name.sp $name.log]
}

# The chain's HD3 at 200 kHz against output level: one transient whose EMF amplitude steps up at
# whole periods through LEVELS (differential output, Vpp), each level PERIODS periods long and
# measured over its last period (meas/hd3.tcl's DFT). An .ac of the same chain first gives the
# EMF's scale (the chain's own gain at 200 kHz) and, as benches/hd3.sp, the tone's starting phase
# ph = -arg(1 - Hc), Hc the line's coupling capacitors' share of the EMF: the .op then holds the
# EMF's first value across the capacitors where the steady state has them, so no offset decaying
# with their 55 us enters the windows (each later step leaves one of 1.4 % of the step's EMF, which
# gives less than -90 dBc in a window). The output's steps settle in well under a period: at tt on
# the extracted core, levels of 4 periods at 10 ns and of 2 periods at 50 ns gave the same HD3
# within 0.05 dB at every level. Returns {{vpp hd3_dbc} ...}, one a level.
namespace eval ::mb {
    variable levels {2.0 2.4 2.8 3.2 3.6}
    variable periods 2
    variable tstep 50n
}
proc ::mb::staircase {name cells model} {
    variable osdi
    variable levels
    variable periods
    variable tstep
    set f0 200e3; set per 5e-6
    set head [list "* the chain's HD3 at 200 kHz against level (model/modelbench.tcl)"]
    if {$model} { lappend head ".control" "pre_osdi $osdi" ".endc" }
    lappend head ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"[file join [pwd] $cells]\""
    set chain [list ".include \"[file join $::root benches inc chain.spice]\""]
    if {$model} { set chain [::meas::no_nodesets [expand $chain [pwd]]] }
    if {!$model} { set head [concat $head [nodesets [expand [concat [::meas::spice_lines $cells] $chain] [pwd]]]] }
    # the amplitude's steps: level i ends at e_i
    set amp [lindex $levels 0]
    set e [expr {$periods * $per}]
    set ends [list $e]
    foreach prev [lrange $levels 0 end-1] l [lrange $levels 1 end] {
        append amp [format " + %g*u(time-%g)" [expr {$l - $prev}] $e]
        set e [expr {$e + $periods * $per}]
        lappend ends $e
    }
    # each EMF is an AC source (for the .ac) in series with the staircase (for the .tran); EMF peak
    # a side for a differential output of L Vpp: L/4/g200
    write_file ${name}.sp [concat $head $chain [list \
        ".param gs=0 ph=0" \
        "Vsp emfp sp dc 0 ac 0.5" "Vsn emfn sn dc 0 ac 0.5 180" \
        "Bsp sp 0 V = {gs}*($amp)*sin(2*pi*$f0*time+({ph}))" "Bsn sn 0 V = -{gs}*($amp)*sin(2*pi*$f0*time+({ph}))" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "ac lin 1 200k 200k" "let g200 = abs((v(outp)-v(outn))/(v(emfp)-v(emfn)))" \
        "let hc = (v(xline.cp)-v(inp)-v(xline.cn)+v(inn))/(v(emfp)-v(emfn))" \
        "let gsv = 0.25/g200" "let phv = -cph(1-hc)" "print g200 gsv phv" \
        "alterparam gs = \$&gsv" "alterparam ph = \$&phv" "reset" \
        "save v(outp) v(outn)" "tran $tstep [format %g $e] 0 $tstep" \
        "let vout = v(outp)-v(outn)" "wrdata ${name}.txt vout" ".endc" ".end"]]
    set log [ngspice ${name}.sp ${name}.log]
    logged $log g200
    set d [::meas::read_wrdata ${name}.txt]
    set t [::meas::column $d 1]; set x [::meas::column $d vout]
    set out {}
    foreach e $ends {
        set r [::meas::hd3::analyse $t $x $f0 [expr {$e - $per}] 1]
        lappend out [list [dict get $r vpp] [dict get $r hd3_dbc]]
    }
    return $out
}

# The level (Vpp) at which a staircase's HD3 first reaches LIMIT dBc, interpolated in dB against
# log level; fails when it never does.
proc ::mb::level_at {stairs limit} {
    set prev {}
    foreach s $stairs {
        lassign $s v h
        if {$h >= $limit} {
            if {$prev eq ""} { fail [format "HD3 is already %.1f dBc at the staircase's first level, %.2f Vpp" $h $v] }
            lassign $prev v0 h0
            set t [expr {($limit - $h0) / ($h - $h0)}]
            return [expr {$v0 * pow($v / $v0, $t)}]
        }
        set prev $s
    }
    fail [format "HD3 stays under %g dBc up to %.2f Vpp" $limit [lindex $stairs end 0]]
}

# A staircase's HD3 at level V (Vpp), interpolated in dB against log level; fails outside it.
proc ::mb::hd3_at {stairs v} {
    for {set i 1} {$i < [llength $stairs]} {incr i} {
        lassign [lindex $stairs [expr {$i - 1}]] v0 h0
        lassign [lindex $stairs $i] v1 h1
        if {$v >= $v0 && $v <= $v1} {
            return [expr {$h0 + ($h1 - $h0) * log($v / $v0) / log($v1 / $v0)}]
        }
    }
    fail [format "%.3f Vpp lies outside the staircase (%.2f to %.2f Vpp)" $v [lindex $stairs 0 0] [lindex $stairs end 0]]
}

proc ::mb::say {name value} { puts [format "%s = %.6g" $name $value] }

proc ::mb::main {argv} {
    variable otas
    variable osdi
    variable clx
    variable fcm
    set only ""
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-only" && [lindex $argv 1] in {cells hd3}} {
        set only [lindex $argv 1]
    } elseif {[llength $argv]} {
        fail "usage: tclsh model/modelbench.tcl ?-only cells|hd3?"
    }
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} { fail "$name is not set: this runs as a signoff command bench" }
    }
    if {![file readable $osdi]} { fail "$osdi is not there: `make model` compiles model/olf_ota.va" }
    set netlist [::meas::spice_lines $::env(SIGNOFF_NETLIST)]
    cd $::env(SIGNOFF_DIR)
    write_file cells.spice $netlist
    # 1 and 2: characterise, solve, write the model's cells
    set mlines [list "* The chain's OTAs as the Verilog-A model fed at this corner, and the transistor leaves" \
                    "* olf_bias and olf_lna_fb (written by model/modelbench.tcl; load build/model/olf_ota.osdi first)"]
    set fed {}
    foreach key {lna flt} {
        lassign [characterise $key $netlist] figs resp
        dict set figs i1max [expr {1.0}]
        set p [::model::extract::solve $figs $resp $clx]
        # the pair's current swing: one side's current, gm1 over the pair's measured gm/Id
        dict set p i1max [expr {[dict get $p gm1] / [dict get $figs gmid]}]
        # the output devices' triode and output conductance, each from its own current against
        # |vds| at its quiescent gate: the knee vk of tanh(v/vk) (1 + lam (v - vq)) and lam, its
        # output conductance over its current; the outputs' rest level less VOCM (vcmo)
        foreach k {vkn lamn vkp lamp kv vcmo} { dict set p $k [dict get $figs $k] }
        # the devices' share of the output conductance, (lamn + lamp) isnk, must leave some for the rest
        set share [expr {([dict get $p lamn] + [dict get $p lamp]) * [dict get $p isnk] * [dict get $p r2]}]
        if {!($share < 1.0)} {
            fail [format "%s: the output devices' own conductance (%.3g S) exceeds the OTA's output conductance (1/r2, %.3g S)" \
                      $key [expr {$share / [dict get $p r2]}] [expr {1.0 / [dict get $p r2]}]]
        }
        # the output common-mode correction and its pole: the OTA's measured CM loop gain around fcm
        set q [dict merge $p [dict create clx $clx]]
        set cmfit [::model::extract::cm_loop $q [dict get $figs cm_f] [dict get $figs cm_t] $fcm]
        dict set p gcm [dict get $cmfit gcm]
        dict set p tauc [dict get $cmfit tauc]
        dict set fed $key [list $figs $p]
        set mlines [concat $mlines [model_lines $key $p]]
        # the fed parameters, and what the transistors gave
        set mf [::model::extract::figures $q]
        say ${key}_a0_db [expr {20 * log10([dict get $figs a0])}]
        # open-loop unity-gain frequency with the characterisation's 5 pF, transistors and model
        say ${key}_fu_mhz [expr {[dict get $figs fu] / 1e6}]
        say ${key}_model_fu_mhz [expr {[dict get $mf fu] / 1e6}]
        say ${key}_fp1_khz [expr {[dict get $figs fp1] / 1e3}]
        say ${key}_fp2_mhz [expr {[dict get $figs fp2] / 1e6}]
        say ${key}_zout_1mhz_ohm [::model::extract::cabs [list [dict get $figs zout_re] [dict get $figs zout_im]]]
        say ${key}_cin_pf [expr {[dict get $figs cin] * 1e12}]
        say ${key}_vn_nv [expr {[dict get $figs vn] * 1e9}]
        say ${key}_fc_khz [expr {[dict get $figs fc] / 1e3}]
        say ${key}_isnk_ua [expr {[dict get $figs isnk] * 1e6}]
        say ${key}_dev_share $share
        say ${key}_cm_fit_db [dict get $cmfit rms]
        foreach k {gm1 r1 c1 cc rz tau3 gm2 r2 cl vkn lamn vkp lamp kv vcmo gcm tauc misfit} { say ${key}_$k [dict get $p $k] }
    }
    foreach c {olf_bias olf_lna_fb} { set mlines [concat $mlines [subckt $netlist $c]] }
    write_file model_cells.spice $mlines
    if {$only eq "cells"} return
    # 3. the transistors against the model
    if {$only eq "hd3"} {
        hd3_compare
        return
    }
    set acdeck [file join $::root benches ac.sp]
    set gt [logged [deck t_ac $acdeck cells.spice 0] gain_1mhz_db]
    set gm [logged [deck m_ac $acdeck model_cells.spice 1] gain_1mhz_db]
    say gain_1mhz_db $gt
    say model_gain_1mhz_db $gm
    say err_1mhz_db [expr {abs($gm - $gt)}]
    foreach {loop cell} {lna olf_ota_lna eq olf_ota_flt bq olf_ota_flt} {
        write_file cells_probed.spice [probe_cms $netlist $cell]
        set res {}
        foreach {side cells model} {t cells_probed.spice 0 m model_cells.spice 1} {
            file delete -force loop_dm.txt loop_cm.txt
            deck ${side}_loop_$loop [file join $::root benches loop_$loop.sp] $cells $model
            file rename -force loop_dm.txt ${side}_loop_${loop}_dm.txt
            set a [::meas::loop::measure ${side}_loop_${loop}_dm.txt]
            dict set res $side [list [dict get $a pm] [dict get $a ugf_hz]]
        }
        lassign [dict get $res t] pmt ugt
        lassign [dict get $res m] pmm ugm
        say pm_${loop}_deg $pmt
        say pm_${loop}_model_deg $pmm
        say dpm_${loop}_deg [expr {abs($pmm - $pmt)}]
        say ugf_${loop}_mhz [expr {$ugt / 1e6}]
        say ugf_${loop}_model_mhz [expr {$ugm / 1e6}]
        say ugf_err_${loop}_pct [expr {100 * abs($ugm / $ugt - 1)}]
    }
    set nt [logged [deck t_noise [file join $::root benches noise.sp] cells.spice 0] vn_200k_nv]
    set nm [logged [deck m_noise [file join $::root benches noise.sp] model_cells.spice 1] vn_200k_nv]
    say vn_200k_nv $nt
    say vn_200k_model_nv $nm
    say dvn_200k_db [expr {abs(20 * log10($nm / $nt))}]
}

# The chain's HD3 at 200 kHz on the transistors and on the model, against level: the model's at the
# level where the transistors' reaches -55 dBc.
proc ::mb::hd3_compare {} {
    set st [staircase t_hd3 cells.spice 0]
    set sm [staircase m_hd3 model_cells.spice 1]
    foreach s $st m $sm {
        puts [format "# HD3 at 200 kHz: %.3f Vpp %.2f dBc (transistors), %.3f Vpp %.2f dBc (model)" {*}$s {*}$m]
    }
    set l55 [level_at $st -55]
    set hm [hd3_at $sm $l55]
    say hd3_level_vpp $l55
    say hd3_model_dbc $hm
    say dhd3_db [expr {abs($hm + 55)}]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::mb::main $::argv} text]} {
        puts [expr {[string match "Error: *" $text] ? $text : "Error: $text"}]
        exit 1
    }
}
