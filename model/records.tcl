# model/records.tcl: the long records on the OTA model (signoff command bench `records`, run by
# `make records` through benches/records_run.tcl; outside CI).
#
#   tclsh model/records.tcl        (from the project's root, inside a signoff command bench, after
#                                   model/modelbench.tcl -only cells has written model_cells.spice)
#
# At the corner signoff gives it, in $SIGNOFF_DIR, it runs the chain as benches/inc/chain.spice wires
# it (the line, olf_top, the ADC load) on the model: $SIGNOFF_HEADER, then $SIGNOFF_DIR/model_cells.spice
# (the Verilog-A OTAs olf_ota_lna and olf_ota_flt, fed that corner's parameters, with the transistor
# cells olf_bias and olf_lna_fb), loaded with pre_osdi build/model/olf_ota.osdi. Three records:
#
# 1. HD3 against output level and frequency: 0.25, 0.5, 1, 1.5 and 2 Vpp differential at the ADC
#    input, at 50 k, 100 k, 200 k, 500 k and 1 MHz. The EMF is scaled from the model chain's own
#    .ac gain at that frequency (as benches/hd3.sp does), and meas/hd3.tcl takes HD3 by a
#    single-bin DFT over 4 whole periods after max(20 periods, 20 us) of settling, at 500 time
#    steps a period. The tone's phase is set so that the line's coupling capacitors start where
#    the steady state has them: the EMF is A sin(wt + ph), ph = -arg(1 - Hc), Hc the capacitors'
#    share of the EMF from the same .ac, so the input current starts at its zero crossing and the
#    3 kHz input corner (tau about 55 us) leaves no decaying offset in the window. (Started at
#    phase 0, that offset leaked -85 dBc into the 200 kHz HD3 bin after benches/hd3.sp's 30 us.)
#    Prints hd3_<f>_<level>_dbc, hd2_<f>_<level>_dbc and vout_<f>_<level> (vpp as measured, from
#    the fundamental), e.g. hd3_200k_1vpp_dbc; and gain_<f>_db, the model chain's .ac gain.
#    The chain is symmetric, so its HD2 is mostly the record's own error: an upper bound on the
#    floor under the HD3 figures.
# 2. A multitone record: tones at k x 34.5 kHz for k = 4 to 32 (138 kHz to 1.104 MHz, the
#    downstream band) except k = 18 (621 kHz, left empty), 28 tones of equal amplitude at the
#    output (each EMF tone scaled and phased from the .ac gain), output phases from a fixed-seed
#    generator (Park and Miller's, seed 1), the amplitude set so that the designed output peaks at
#    0.5 V (1 Vpp differential peak to peak). A source in series with the EMF starts it at the
#    value that leaves the coupling capacitors at their steady state, and steps to zero in 1 ns at
#    t = 0. DFT over 2 whole periods of the grid (57.97 us) after 20 us (model/mtpr.tcl). Prints
#    mtpr_db (mean tone power over the power in the empty bin), mt_floor_db (the same over the
#    off-grid bins, where no product falls: the record's floor), mt_spread_db, mt_vpp, mt_crest,
#    mt_vrms, mt_tone_vpp.
# 3. The same multitone transient on the transistor chain ($SIGNOFF_NETLIST: the cells as the
#    configuration gives them) in the same run: t_model_s and t_trans_s, each the wall time of
#    its ngspice run (deck read, operating point and transient), speed_ratio = t_trans_s /
#    t_model_s, and the transistor chain's mtpr_trans_db, mt_floor_trans_db, mt_vpp_trans.
#
# CSVs in $SIGNOFF_DIR: records_hd3.csv, records_mtpr.csv, records_speed.csv.
# Any failure (a missing variable or file, an ngspice error, a figure not found) prints one line
# 'Error: ...' and exits 1.
package require Tcl 8.6

namespace eval ::records {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    # HD3 record
    variable levels {0.25 0.5 1 1.5 2}
    variable freqs {50e3 100e3 200e3 500e3 1e6}
    variable hd_periods 4
    variable hd_steps 500
    variable hd_settle_periods 20
    variable hd_settle_min 20e-6
    # multitone record
    variable grid 34.5e3
    variable kmin 4
    variable kmax 32
    variable hole 18
    variable mt_periods 2
    variable mt_settle 20e-6
    variable mt_tmax 2e-9
    variable mt_seed 1
    variable mt_peak 0.5
}
source [file join $::records::root meas hd3.tcl]
source [file join $::records::here mtpr.tcl]

proc ::records::fail {text} {
    return -code error -errorcode OLF "Error: $text"
}

proc ::records::slurp {path} {
    if {[catch {open $path r} f]} { fail "cannot read $path" }
    set t [read $f]; close $f
    return $t
}
proc ::records::spit {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# Labels used in figure names: 200e3 -> 200k, 1e6 -> 1000k; 0.25 -> 0p25vpp, 1 -> 1vpp.
proc ::records::flabel {f} { return "[expr {round($f / 1e3)}]k" }
proc ::records::llabel {v} { return "[string map {. p} [format %g $v]]vpp" }

# Lines of an ngspice log that void the run (as meas/loopbench.tcl reads them).
proc ::records::log_errors {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|could not find a valid modelname|Unable to open} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run ngspice on DECK in the run's folder; returns the wall time in seconds. Fails on an error line,
# a non-zero exit, or a missing output file.
proc ::records::ngspice {dir deck outputs} {
    set log [file rootname $deck].log
    foreach o $outputs { file delete -force [file join $dir $o] }
    set old [pwd]
    cd $dir
    set t0 [clock milliseconds]
    set code [catch {exec ngspice -b $deck >& $log} result]
    set t1 [clock milliseconds]
    cd $old
    set text [slurp [file join $dir $log]]
    if {[llength [set errors [log_errors $text]]]} { fail "ngspice on $deck: [lindex $errors 0]; see $dir/$log" }
    if {$code} { fail "ngspice on $deck exited with an error; see $dir/$log" }
    foreach o $outputs {
        if {![file exists [file join $dir $o]]} { fail "ngspice on $deck wrote no $o; see $dir/$log" }
    }
    return [expr {($t1 - $t0) / 1000.0}]
}

# The subcircuits of a netlist: dict name -> list of body lines (continuations joined).
proc ::records::subckts {path} {
    if {[catch {::meas::spice_lines $path} lines]} { fail $lines }
    set out [dict create]
    set cur ""
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $w 0]]
        if {$first eq ".subckt"} {
            set cur [lindex $w 1]
            dict set out $cur [list $line]
        } elseif {$cur ne ""} {
            dict lappend out $cur $line
            if {[string match ".ends*" $first]} { set cur "" }
        }
    }
    return $out
}

# model_cells.spice must hold the four cells with the chain's ports, and the two OTAs must be the
# Verilog-A model (an N instance, no transistor), or the "model" chain would not be the model.
proc ::records::check_model_cells {path} {
    if {![file readable $path]} { fail "$path is not there: model/modelbench.tcl -only cells must write it first" }
    set cells [subckts $path]
    set ports {
        olf_ota_lna {inp inn outp outn vocm ibias vdd vss}
        olf_ota_flt {inp inn outp outn vocm ibias vdd vss}
        olf_bias {vdd vss ib_lna ib_eq ib_bq}
        olf_lna_fb {inp inn sum_p sum_n oa_p oa_n vss r2p1 r2p2 r2p3 r2p4 r2n1 r2n2 r2n3 r2n4}
    }
    foreach {cell want} $ports {
        if {![dict exists $cells $cell]} { fail "$path has no .subckt $cell" }
        set body [dict get $cells $cell]
        set head [regexp -all -inline {\S+} [lindex $body 0]]
        set got [lsearch -all -inline -not -glob [lrange $head 2 end] *=*]
        if {[string tolower $got] ne $want} { fail "$path: .subckt $cell has ports '$got', not '$want'" }
        if {[string match olf_ota_* $cell]} {
            if {[lsearch -regexp $body {^\s*[nN]\S*\s}] < 0} { fail "$path: $cell has no Verilog-A instance (N...)" }
            if {[lsearch -regexp $body {(?i)sky130_fd_pr__[np]fet}] >= 0} { fail "$path: $cell holds transistors, not the model" }
        }
    }
}

# A deck: title, includes, the body lines, and a .control section (its first line pre_osdi for
# the model chain).
proc ::records::deck {path title includes body control osdi} {
    set lines [list "* $title" "* written by model/records.tcl"]
    foreach i $includes { lappend lines ".include \"$i\"" }
    lappend lines {*}$body .control
    if {$osdi ne ""} { lappend lines "pre_osdi $osdi" }
    lappend lines "set wr_singlescale" "set wr_vecnames" {*}$control .endc .end
    spit $path [join $lines "\n"]\n
}

# The chain file CHAIN as the model chain takes it, written to PATH: its .nodeset lines left out
# (::meas::no_nodesets says why) and its relative .includes made absolute.
proc ::records::model_chain {chain path} {
    set folder [file dirname [file normalize $chain]]
    set lines {}
    foreach line [::meas::no_nodesets [::meas::spice_lines $chain]] {
        if {[regexp -nocase {^\s*\.inc\w*\s+['"]?([^'"\s]+)['"]?\s*$} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} { set name [file normalize [file join $folder $name]] }
            if {![file readable $name]} { fail "$chain includes $name, which is not there" }
            set line ".include \"$name\""
        }
        lappend lines $line
    }
    spit $path [join $lines "\n"]\n
    return $path
}

# Read the .ac file: list of {f h_re h_im hc_re hc_im}, checked against the frequencies wanted.
proc ::records::read_ac {path fs} {
    set d [::meas::read_wrdata $path]
    set rows [dict get $d rows]
    if {[dict get $d names] ne {frequency h_re h_im hc_re hc_im}} { fail "$path: columns [dict get $d names]" }
    if {[llength $rows] != [llength $fs]} { fail "$path: [llength $rows] rows for [llength $fs] frequencies" }
    foreach r $rows f $fs {
        if {abs([lindex $r 0] - $f) > 1e-6 * $f} { fail "$path: frequency [lindex $r 0], expected $f" }
    }
    return $rows
}

# Park and Miller's minimal standard generator: the next state, and the fraction state/(2^31 - 1).
proc ::records::lcg {state} { return [expr {(16807 * $state) % 2147483647}] }

# The multitone's plan: output tone amplitude (differential), phases (degrees), the designed peak.
proc ::records::mt_plan {} {
    variable grid; variable kmin; variable kmax; variable hole; variable mt_seed; variable mt_peak
    set pi [expr {acos(-1.0)}]
    set s $mt_seed
    set ks {}; set ph {}
    for {set k $kmin} {$k <= $kmax} {incr k} {
        if {$k == $hole} continue
        set s [lcg $s]
        lappend ks $k
        lappend ph [expr {360.0 * $s / 2147483647.0}]
    }
    # peak of sum sin(2 pi k t/T + ph_k) over one grid period, 256 points a cycle of the top tone
    set m [expr {256 * $kmax}]
    set peak 0.0
    for {set j 0} {$j < $m} {incr j} {
        set v 0.0
        foreach k $ks p $ph { set v [expr {$v + sin(2.0 * $pi * $k * $j / $m + $p * $pi / 180.0)}] }
        set peak [expr {max($peak, abs($v))}]
    }
    set a [expr {$mt_peak / $peak}]
    return [dict create ks $ks phases $ph amp $a unit_peak $peak crest [expr {$peak / sqrt([llength $ks] / 2.0)}]]
}

proc ::records::fmt {v} { return [format %.6g $v] }

proc ::records::main {} {
    variable root; variable levels; variable freqs; variable hd_periods; variable hd_steps
    variable hd_settle_periods; variable hd_settle_min
    variable grid; variable kmin; variable kmax; variable hole; variable mt_periods; variable mt_settle
    variable mt_tmax
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set: this runs as a signoff command bench" }
    }
    set dir $::env(SIGNOFF_DIR)
    set corner $::env(SIGNOFF_CORNER)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set cells [file join $dir model_cells.spice]
    set osdi [file join $root build model olf_ota.osdi]
    set chain [file join $root benches inc chain.spice]
    foreach f [list $header $netlist $osdi $chain] {
        if {![file readable $f]} { fail "$f is not there" }
    }
    check_model_cells $cells
    set model_inc [list $header $cells [model_chain $chain [file join $dir chain_model.spice]]]
    set trans_inc [list $header $netlist $chain]
    set pi [expr {acos(-1.0)}]
    set out {}

    # ---- .ac of the model chain: gain and the coupling capacitors' share at every frequency used
    set mtf {}
    for {set k $kmin} {$k <= $kmax} {incr k} { lappend mtf [expr {$k * $grid}] }
    set sweeps {}
    foreach f $freqs { lappend sweeps ac_[flabel $f].txt "ac lin 1 $f $f" }
    lappend sweeps ac_mt.txt "ac lin [llength $mtf] [lindex $mtf 0] [lindex $mtf end]"
    set ctl {}
    foreach {name sweep} $sweeps {
        lappend ctl $sweep {let ve = v(emfp)-v(emfn)} {let h = (v(outp)-v(outn))/ve} \
            {let hc = (v(xline.cp)-v(inp)-v(xline.cn)+v(inn))/ve} \
            {let h_re = real(h)} {let h_im = imag(h)} {let hc_re = real(hc)} {let hc_im = imag(hc)} \
            "wrdata $name h_re h_im hc_re hc_im"
    }
    deck [file join $dir rec_ac.sp] "records: .ac of the model chain" $model_inc \
        [list "Vsp emfp 0 dc 0 ac 0.5" "Vsn emfn 0 dc 0 ac 0.5 180"] $ctl $osdi
    ngspice $dir rec_ac.sp [dict keys $sweeps]

    # ---- 1. HD3 against level and frequency
    set hdrows {}
    foreach f $freqs {
        set fl [flabel $f]
        lassign [lindex [read_ac [file join $dir ac_$fl.txt] [list $f]] 0] - hre him cre cim
        set g [expr {hypot($hre, $him)}]
        lappend out "gain_${fl}_db = [fmt [expr {20.0 * log10($g)}]]"
        # per side EMF amplitude for 1 Vpp out; phase where the input current crosses zero
        set ka [expr {1.0 / (4.0 * $g)}]
        set ph [expr {-atan2(-$cim, 1.0 - $cre) * 180.0 / $pi}]
        set tmax [expr {1.0 / ($f * $hd_steps)}]
        set ts [expr {max($hd_settle_periods / $f, $hd_settle_min)}]
        set tstop [expr {$ts + $hd_periods / $f + 2 * $tmax}]
        set tstart [expr {$ts - 4 * $tmax}]
        set body [list ".param lev=[lindex $levels 0]" \
                      "Vsp emfp 0 dc 0 sin(0 {lev*$ka} $f 0 0 $ph)" \
                      "Vsn emfn 0 dc 0 sin(0 {-lev*$ka} $f 0 0 $ph)"]
        set ctl [list "save outp outn"]
        set files {}
        set first 1
        foreach lv $levels {
            if {!$first} { lappend ctl "alterparam lev=$lv" reset }
            set first 0
            set file hd3_${fl}_[llabel $lv].txt
            lappend files $file
            lappend ctl "tran $tmax $tstop $tstart $tmax" "let vout = v(outp)-v(outn)" "wrdata $file vout" "destroy"
        }
        deck [file join $dir rec_hd3_$fl.sp] "records: HD3 at $f Hz on the model chain" $model_inc $body $ctl $osdi
        ngspice $dir rec_hd3_$fl.sp $files
        foreach lv $levels file $files {
            if {[catch {::meas::hd3::measure [file join $dir $file] $f $ts $hd_periods} r]} { fail "$file: $r" }
            set tag ${fl}_[llabel $lv]
            lappend out "hd3_${tag}_dbc = [fmt [dict get $r hd3_dbc]]" "hd2_${tag}_dbc = [fmt [dict get $r hd2_dbc]]" \
                "vout_${tag} = [fmt [dict get $r vpp]]"
            lappend hdrows [list $corner $lv [expr {round($f)}] [dict get $r hd3_dbc] [dict get $r vpp] [dict get $r hd2_dbc] \
                                [expr {20.0 * log10($g)}]]
        }
    }

    # ---- 2. the multitone record, model chain then transistor chain
    set plan [mt_plan]
    set acmt [read_ac [file join $dir ac_mt.txt] $mtf]
    set a [dict get $plan amp]
    # The EMF: a series chain of one source a tone on each side (from node c to emfp / emfn), each
    # scaled and phased from the .ac gain so that the output tone is a sin(w t + ph_k); under it the
    # source that starts the EMF where the coupling capacitors' steady state has it, so that they
    # start with no offset: comp = sum over the tones of Im((Hc - 1) A e^(j th)), zero after 1 ns.
    set n [llength [dict get $plan ks]]
    set comp 0.0
    set src {}
    set i 0
    foreach k [dict get $plan ks] phd [dict get $plan phases] {
        lassign [lindex $acmt [expr {$k - $kmin}]] f hre him cre cim
        set g [expr {hypot($hre, $him)}]
        set ea [expr {$a / $g}]
        set th [expr {$phd * $pi / 180.0 - atan2($him, $hre)}]
        set comp [expr {$comp + $ea * (($cre - 1.0) * sin($th) + $cim * cos($th))}]
        set thd [expr {$th * 180.0 / $pi}]
        set lo [expr {$i == 0 ? "c" : "t$i"}]
        incr i
        set hi [expr {$i == $n ? "emf" : "t$i"}]
        lappend src "Vsp$k ${hi}p ${lo}p sin(0 [fmt17 [expr {$ea / 2.0}]] $f 0 0 [fmt17 $thd])" \
                    "Vsn$k ${hi}n ${lo}n sin(0 [fmt17 [expr {-$ea / 2.0}]] $f 0 0 [fmt17 $thd])"
    }
    lappend src "Vcp cp 0 pulse([fmt17 [expr {$comp / 2.0}]] 0 0 1n 1n 1 2)" \
                "Vcn cn 0 pulse([fmt17 [expr {-$comp / 2.0}]] 0 0 1n 1n 1 2)"
    set tw [expr {$mt_periods / $grid}]
    set tstop [expr {$mt_settle + $tw + 2 * $mt_tmax}]
    set tstart [expr {$mt_settle - 4 * $mt_tmax}]
    set ctl [list "save outp outn" "tran $mt_tmax $tstop $tstart $mt_tmax" "let vout = v(outp)-v(outn)" "wrdata mt.txt vout"]
    set title "records: multitone, $n tones on k x $grid Hz, k = $kmin to $kmax, k = $hole empty"
    deck [file join $dir rec_mt_model.sp] "$title, model chain" $model_inc $src $ctl $osdi
    deck [file join $dir rec_mt_trans.sp] "$title, transistor chain" $trans_inc $src $ctl ""
    set t_model [ngspice $dir rec_mt_model.sp mt.txt]
    file rename -force [file join $dir mt.txt] [file join $dir mt_model.txt]
    set t_trans [ngspice $dir rec_mt_trans.sp mt.txt]
    file rename -force [file join $dir mt.txt] [file join $dir mt_trans.txt]
    set mtrows {}
    foreach chainname {model trans} {
        set file mt_$chainname.txt
        if {[catch {::meas::mtpr::measure [file join $dir $file] $grid $mt_settle $mt_periods $kmin $kmax $hole} r]} {
            fail "$file: $r"
        }
        set sfx [expr {$chainname eq "model" ? "" : "_trans"}]
        lappend out "mtpr${sfx}_db = [fmt [dict get $r mtpr_db]]" "mt_floor${sfx}_db = [fmt [dict get $r floor_db]]" \
            "mt_spread${sfx}_db = [fmt [dict get $r spread_db]]" "mt_vpp${sfx} = [fmt [dict get $r vpp]]" \
            "mt_crest${sfx} = [fmt [dict get $r crest]]"
        if {$chainname eq "model"} {
            lappend out "mt_vrms = [fmt [dict get $r vrms]]" "mt_tone_vpp = [fmt [expr {2.0 * $a}]]" "mt_tones = $n"
        }
        lappend mtrows [list $corner $chainname $n [expr {round($grid)}] [expr {round($hole * $grid)}] [expr {2.0 * $a}] [dict get $r vpp] \
                            [dict get $r vrms] [dict get $r crest] [dict get $r mtpr_db] [dict get $r floor_db] [dict get $r spread_db]]
    }
    # ---- 3. speed
    if {!($t_model > 0)} { fail "the model chain's run took no measurable time ($t_model s)" }
    set ratio [expr {$t_trans / $t_model}]
    lappend out "t_model_s = [fmt $t_model]" "t_trans_s = [fmt $t_trans]" "speed_ratio = [fmt $ratio]"

    # ---- CSVs
    set stamp "# generated by model/records.tcl at corner $corner, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    set t "$stamp\ncorner,vpp,freq_hz,hd3_dbc,vout_vpp,hd2_dbc,gain_db\n"
    foreach r $hdrows { append t [join [lmap v $r {fmtcsv $v}] ,] \n }
    spit [file join $dir records_hd3.csv] $t
    set t "$stamp\ncorner,chain,tones,grid_hz,hole_hz,tone_vpp,vpp,vrms,crest,mtpr_db,floor_db,spread_db\n"
    foreach r $mtrows { append t [join [lmap v $r {fmtcsv $v}] ,] \n }
    spit [file join $dir records_mtpr.csv] $t
    set t "$stamp\ncorner,transient,sim_us,t_model_s,t_trans_s,speed_ratio\n"
    append t [join [list $corner multitone [fmtcsv [expr {$tstop * 1e6}]] [fmtcsv $t_model] [fmtcsv $t_trans] [fmtcsv $ratio]] ,] \n
    spit [file join $dir records_speed.csv] $t
    return $out
}

proc ::records::fmt17 {v} { return [format %.10g $v] }
# (not through expr's ?: , which would turn the string 1e+06 back into the number 1000000.0)
proc ::records::fmtcsv {v} {
    if {[string is entier -strict $v]} { return $v }
    if {[string is double -strict $v]} { return [format %.6g $v] }
    return $v
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::records::main} lines]} {
        set msg [lindex [split $lines \n] 0]
        puts [expr {[string match "Error: *" $msg] ? $msg : "Error: $msg"}]
        exit 1
    }
    foreach l $lines { puts $l }
}
