# doc/curves/curves.tcl: the datasheet's typical curves (`make datasheet`), outside CI.
#
#   tclsh doc/curves/curves.tcl            (from the project's root) simulates, writes the CSVs, draws
#   tclsh doc/curves/curves.tcl -plots     draws again from the CSVs in doc/curves/, simulating nothing
#
# 1. Writes build/datasheet/curves.toml, a scratch configuration (pattern: benches/crossings.tcl):
#    kind, kit, [models] and the three corners of the locked limits (signoff/olelinefront.limits.toml);
#    [library], the drawn cells' [[cell]] layout keys, [spice] and the two corners of its own of
#    signoff/olelinefront.toml, so that every curve comes from the chain with the drawn cells
#    extracted, as CI's rows do (each CSV's first line names which); and four benches of its own
#    (doc/curves/ac.sp, noise.sp, startup.sp, psr.sp) that only write curve data and print a figure
#    or a few. It holds no row and judges nothing.
# 2. Runs them one bench at a time, at most two signoff runs at once, each on one core:
#      signoff sim build/datasheet/curves.toml BENCH --corner C --samples S -j 1 --out build/datasheet/run/JOB
#    curve_ac and curve_startup at tt, slow_cold and fast_hot; curve_noise at tt with --at temp=-40, 27
#    and 85 (noise follows temperature more than process: the noise row's spread at 200 kHz, 9.1 to
#    12.2 nV/rtHz, is mostly its -40 and 85 C), and at fast_highrc (85 C), the noise row's worst
#    corner; curve_psr at tt with no mismatch (S = 0) and with 3 mismatch samples (S = 3: a nameless
#    row, signoff's fixed seeds 1 to 3). S is 0 for every other run.
# 3. Writes small CSVs in doc/curves/ (first line: how and when each was generated): chain_response,
#    eq_boost, bq_response (dB against frequency, a column a corner), noise (nV/rtHz against
#    frequency, a column a temperature or corner), startup (us; a group of columns a corner,
#    resampled to 0.25 us), psr (dB of the tone on vdd against frequency: output CM and differential,
#    with no mismatch and a pair of columns a sample).
# 4. Draws them with gnuplot (doc/curves/*.gp, gnuplot's png terminal, 640 x 400) into doc/curve_*.png,
#    each captioned with its CSV's first line; a PNG over 40 kB fails. (pngcairo's antialiased lines
#    gave 42 to 47 kB on the same plots; the png terminal with a colour map gives 10 to 15 kB, but
#    draws no dash types: doc/curves/style.gp.)
# 5. Last, HD3 against output level at 200 kHz from doc/records/hd3_level.csv (written by `make
#    records`, the OTA model's records): when that file is missing or lacks a corner's 200 kHz rows,
#    this step fails with a message, after the other plots are drawn.
# Exits 1 on any failure: a signoff run that exits non-zero or prints no figure, a data file missing.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. .. meas wrdata.tcl]

set plots_only [expr {$argv eq "-plots"}]
if {[llength $argv] && !$plots_only} { puts "usage: tclsh doc/curves/curves.tcl ?-plots?"; exit 2 }

set project signoff/olelinefront.toml
set limits  signoff/olelinefront.limits.toml
set out     build/datasheet
set config  $out/curves.toml
set here    doc/curves
set records doc/records/hd3_level.csv
set corners {tt slow_cold fast_hot}
set temps   {-40 27 85}
set today   [clock format [clock seconds] -format %Y-%m-%d]

proc die {msg} { puts stderr "Error: $msg"; exit 1 }

source [file join [file dirname [file normalize [info script]]] .. .. benches scratch.tcl]
namespace import ::scratch::*

# The scratch configuration: what to keep of each file, by the block's head ("" is the top level).
proc config_text {} {
    global project limits
    set keep [dict create $limits {{} {[models]} {[[corner]]}} $project {{[library]} {[[cell]]} {[spice]} {[[corner]]}}]
    set text "# Scratch configuration written by doc/curves/curves.tcl (make datasheet): the datasheet's curves.\n"
    append text "# Kind, kit and corners from $limits; cells, the drawn cells' layout keys, the\n"
    append text "# simulator options and the project's own corners from $project. Benches that only write\n"
    append text "# curve data; no row.\n"
    foreach path [list $limits $project] {
        foreach block [blocks [regsub -all -line {^\s*#.*\n} [slurp $path] {}]] {
            set head [string trim [lindex $block 0]]
            if {![string match {\[*} $head]} { set head "" }
            if {$head ni [dict get $keep $path]} continue
            set block [lsearch -all -inline -not -regexp $block {^\s*include\s*=}]
            append text [join $block "\n"] "\n"
        }
    }
    foreach {bench deck} {curve_ac ac.sp curve_noise noise.sp curve_startup startup.sp curve_psr psr.sp} {
        append text "\n\[\[bench\]\]\nname = \"$bench\"\ndeck = \"doc/curves/$deck\"\n"
    }
    return $text
}

# The project's leaf cells, and the layout of each drawn one: {cells {cell gds ...}}.
proc leaves {} {
    global project
    set cells {}; set drawn [dict create]
    foreach block [blocks [regsub -all -line {^\s*#.*\n} [slurp $project] {}]] {
        set text [join $block "\n"]
        set head [string trim [lindex $block 0]]
        if {$head eq {[library]} && [regexp {(?n)^\s*cells\s*=\s*\[(.*)\]} $text -> list]} {
            set cells [regexp -all -inline {[A-Za-z0-9_]+} $list]
        }
        if {$head eq {[[cell]]} && [regexp {(?n)^\s*name\s*=\s*"([^"]+)"} $text -> name]
            && [regexp {(?n)^\s*layout\s*=\s*"([^"]+)"} $text -> gds]} {
            dict set drawn $name $gds
        }
    }
    if {![llength $cells]} { die "$project: no \[library\] cells" }
    return [list $cells $drawn]
}

# What the curves simulate, for the captions: which leaves come from their layout.
proc netlists {} {
    lassign [leaves] cells drawn
    set plain [lmap c $cells {expr {[dict exists $drawn $c] ? [continue] : $c}}]
    if {![dict size $drawn]} { return "the chain with every cell from its schematic" }
    if {![llength $plain]} { return "the chain with every leaf cell extracted from its layout ([words [dict keys $drawn]])" }
    return "the chain with [words [dict keys $drawn]] extracted from their layouts, [words $plain] from their schematics"
}
proc words {list} {
    if {[llength $list] < 2} { return [join $list] }
    return "[join [lrange $list 0 end-1] {, }] and [lindex $list end]"
}

# The commit the sources stand at, and whether they hold uncommitted changes.
proc provenance {} {
    if {[catch {string trim [exec git rev-parse --short HEAD]} commit]} { return "outside git" }
    set dirty [exec git status --porcelain -- spice xschem layout benches meas signoff doc/curves/curves.tcl doc/curves/ac.sp doc/curves/noise.sp doc/curves/startup.sp doc/curves/psr.sp]
    return "commit $commit[expr {[string length $dirty] ? { with uncommitted changes to the sources} : {}}]"
}

# ---- 2. the runs: a job is {name bench corner at ?samples?}; at most two signoff runs at once
proc launch {job} {
    global config out
    lassign $job name bench corner at samples
    if {$samples eq ""} { set samples 0 }
    set cmd [list signoff sim $config $bench --corner $corner --samples $samples -j 1 --out $out/run/$name]
    if {$at ne ""} { lappend cmd --at $at }
    puts "== [join $cmd]"
    set ch [open |[concat $cmd [list 2>@1]] r]
    fconfigure $ch -blocking 0
    set ::log($name) ""
    fileevent $ch readable [list collect $ch $name]
    incr ::running
}
proc collect {ch name} {
    append ::log($name) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set ::code($name) [catch {close $ch}]
    incr ::running -1
    set ::wake 1
}
proc run_jobs {jobs} {
    set ::running 0
    while {[llength $jobs] || $::running} {
        while {[llength $jobs] && $::running < 2} {
            launch [lindex $jobs 0]
            set jobs [lrange $jobs 1 end]
        }
        vwait ::wake
    }
}

# One job's data: its log kept, its exit code and printed figure checked, its wrdata file read.
proc job_data {name bench figure file} {
    global out
    set value [job_checked $name $bench $figure]
    set dirs [glob -nocomplain -type d $out/run/$name/spec/$bench/*]
    if {[llength $dirs] != 1} { die "$name: expected one run folder under $out/run/$name/spec/$bench, found [llength $dirs]" }
    if {[catch {::meas::read_wrdata [lindex $dirs 0]/$file} data]} { die "$name: $data" }
    puts "   $name: $figure = $value"
    return [list $data $value]
}

# A mismatch job's data: the same checks, then one wrdata file a sample (folders C_sample_K), by K.
proc job_samples {name bench figure file corner count} {
    global out
    set value [job_checked $name $bench $figure]
    set sets {}
    for {set k 1} {$k <= $count} {incr k} {
        set dir $out/run/$name/spec/$bench/${corner}_sample_$k
        if {![file isdirectory $dir]} { die "$name: no run folder $dir for sample $k of $count" }
        if {[catch {::meas::read_wrdata $dir/$file} data]} { die "$name: $data" }
        lappend sets $data
    }
    puts "   $name: $figure = $value ($count samples)"
    return $sets
}

# The log kept; the exit code and the figure's line checked (a sample run prints its range: LO..HI).
proc job_checked {name bench figure} {
    global out
    spit $out/run/$name.log $::log($name)
    set figures ""
    foreach line [split $::log($name) "\n"] {
        if {[regexp "^$bench \[^:\]*: (.*)$" $line -> f]} { set figures $f }
    }
    if {$::code($name) || ![regexp "(^|, )$figure=(\[-+0-9.e]+(?:\\.\\.\[-+0-9.e]+)?)(,|\\(|$)" $figures -> - value]} {
        puts $::log($name)
        die "signoff sim of $bench ($name) [expr {$::code($name) ? {exited non-zero} : {printed no $figure}}]; its log is $out/run/$name.log"
    }
    return $value
}

# The same abscissa in every set (the same analysis at every corner).
proc same_axis {name sets col} {
    set ref [::meas::column [lindex $sets 0] $col]
    foreach d [lrange $sets 1 end] {
        set xs [::meas::column $d $col]
        if {[llength $xs] != [llength $ref]} { die "$name: [llength $xs] rows against [llength $ref] at the first corner" }
        foreach a $ref b $xs {
            if {abs($a - $b) > 1e-6 * abs($a)} { die "$name: the corners' frequency grids differ ($a, $b)" }
        }
    }
    return $ref
}

# A CSV: a comment line, the header, then the rows (each a list of numbers).
proc write_csv {path comments header rows} {
    set text ""
    foreach c $comments { append text "# $c\n" }
    append text "[join $header ,]\n"
    foreach r $rows {
        set f {}
        foreach v $r { lappend f [format %.6g $v] }
        append text [join $f ,] "\n"
    }
    spit $path $text
    puts "   wrote $path ([llength $rows] rows)"
}

# Resample a non-decreasing time axis onto a uniform grid, in one pass (linear between samples).
proc resample {ts ys grid} {
    set out {}; set k 1; set n [llength $ts]
    foreach t $grid {
        if {$t <= [lindex $ts 0]} { lappend out [lindex $ys 0]; continue }
        while {$k < $n - 1 && [lindex $ts $k] < $t} { incr k }
        set ta [lindex $ts [expr {$k - 1}]]; set tb [lindex $ts $k]
        set ya [lindex $ys [expr {$k - 1}]]; set yb [lindex $ys $k]
        lappend out [expr {$tb == $ta ? $yb : $ya + ($yb - $ya) * ($t - $ta) / ($tb - $ta)}]
    }
    return $out
}

proc draw {script args} {
    puts "== gnuplot -c $script [join [lmap a $args {expr {[string match {* *} $a] ? "\"$a\"" : $a}}]]"
    if {[catch {exec gnuplot -c $script {*}$args 2>@1} msg]} { die "gnuplot $script: $msg" }
    set png [lindex $args 1]
    if {![file exists $png]} { die "gnuplot $script wrote no $png" }
    puts "   wrote $png ([file size $png] bytes)"
    if {[file size $png] > 40000} { die "$png is [file size $png] bytes, over the 40 kB the datasheet allows a plot" }
}

# The first comment line of a CSV (how it was generated), without the '#', wrapped for a caption.
proc csv_comment {path} {
    set f [open $path r]; gets $f line; close $f
    if {![regexp {^#\s*(.*)$} $line -> c]} { die "$path: its first line is not the comment that says how it was generated" }
    set lines {}; set cur ""
    foreach w [split $c " "] {
        if {$cur ne "" && [string length "$cur $w"] > 118} { lappend lines $cur; set cur $w } else { set cur [string trim "$cur $w"] }
    }
    return [join [lappend lines $cur] "\n"]
}

if {[auto_execok gnuplot] eq ""} { die "gnuplot is not on PATH (Debian's gnuplot-nox)" }

if {!$plots_only} {
    foreach f [concat [lmap c [lindex [leaves] 0] {string cat build/xschem/ $c .spice}] [dict values [lindex [leaves] 1]]] {
        if {![file exists $f]} { die "$f is missing: run `make netlists layout` first" }
    }
    file mkdir $out/run
    spit $config [config_text]
    puts "wrote $config"
    set prov [provenance]
    # the first comment line of each CSV, and its plot's caption
    proc made {bench corners {temps ""} {more ""}} {
        set cmd "signoff sim $::config $bench --corner [expr {[llength $corners] > 1 ? {C} : $corners}] --samples 0"
        if {[llength $temps]} { append cmd " --at temp=T, a run for each T in [join $temps {, }] C" } else { append cmd ", a run for each C in [join $corners {, }]" }
        append cmd $more
        return "Generated by `make datasheet` (doc/curves/curves.tcl) on $::today at $::prov: $cmd; [netlists]."
    }

    # ac: chain, equalizer, biquad
    run_jobs [lmap c $corners {list ac.$c curve_ac $c ""}]
    set sets {}
    foreach c $corners {
        lassign [job_data ac.$c curve_ac gain_db ac.txt] d g
        lappend sets $d
    }
    set fs [same_axis curve_ac $sets frequency]
    foreach {csv col what} {chain_response chain_db {|H| from the line's EMF to the ADC input}
                            eq_boost eq_db {the equalizer's output over its input}
                            bq_response bq_db {the biquad's output over its input}} {
        set cols [lmap d $sets {::meas::column $d $col}]
        set rows {}
        for {set i 0} {$i < [llength $fs]} {incr i} {
            lappend rows [concat [lindex $fs $i] [lmap c $cols {lindex $c $i}]]
        }
        write_csv $here/$csv.csv [list [made curve_ac $corners] "[string totitle $what 0 0] in dB, a column a corner."] \
            [concat freq_hz [lmap c $corners {string cat $c _db}]] $rows
    }

    # noise: tt at three temperatures, and the noise row's worst corner (fast_highrc, its own 85 C)
    run_jobs [concat [lmap t $temps {list noise.tt.$t curve_noise tt temp=$t}] [list {noise.fast_highrc curve_noise fast_highrc ""}]]
    set sets {}
    foreach t $temps {
        lassign [job_data noise.tt.$t curve_noise vn_100k_nv noise.txt] d v
        lappend sets $d
    }
    lassign [job_data noise.fast_highrc curve_noise vn_100k_nv noise.txt] d v
    lappend sets $d
    set fs [same_axis curve_noise $sets frequency]
    set cols [lmap d $sets {::meas::column $d vn_nv}]
    set rows {}
    for {set i 0} {$i < [llength $fs]} {incr i} {
        lappend rows [concat [lindex $fs $i] [lmap c $cols {lindex $c $i}]]
    }
    write_csv $here/noise.csv [list [made curve_noise tt $temps ", and --corner fast_highrc --samples 0"] \
                                    "Input-referred noise density, referred to the line's differential EMF, in nV/rtHz, a column a temperature (tt, 1.8 V), then fast_highrc."] \
        [concat freq_hz [lmap t $temps {string cat vn_tt_ [string map {- m} $t] c_nv}] vn_fast_highrc_85c_nv] $rows

    # start-up: every corner, resampled onto 0.25 us
    run_jobs [lmap c $corners {list startup.$c curve_startup $c ""}]
    set grid {}
    for {set i 0} {$i <= 240} {incr i} { lappend grid [expr {$i * 0.25e-6}] }
    set header time_us; set cols [list [lmap t $grid {expr {$t * 1e6}}]]
    foreach c $corners {
        lassign [job_data startup.$c curve_startup ib_end_ua startup.txt] d v
        set ts [::meas::column $d time]
        ::meas::check_abscissa $ts "startup.$c: time" 0
        foreach {col name scale} {ib_lna ib_lna_ua 1e6 ib_eq ib_eq_ua 1e6 ib_bq ib_bq_ua 1e6 out_cm out_cm_v 1 supply vdd_v 1} {
            lappend header ${name}_$c
            lappend cols [lmap y [resample $ts [::meas::column $d $col] $grid] {expr {$y * $scale}}]
        }
    }
    set rows {}
    for {set i 0} {$i < [llength $grid]} {incr i} { lappend rows [lmap c $cols {lindex $c $i}] }
    write_csv $here/startup.csv [list [made curve_startup $corners] "Supply and VOCM ramped from 0 V in 10 us; bias output currents in uA, the chain's output common mode and the supply in V, resampled every 0.25 us."] \
        $header $rows

    # supply rejection: tt with no mismatch, and with signoff's first mismatch samples (seeds 1 to N)
    set psr_samples 3
    run_jobs [list {psr.tt curve_psr tt "" 0} [list psr.tt.mm curve_psr tt "" $psr_samples]]
    lassign [job_data psr.tt curve_psr psr_cm_1meg_db psr.txt] d v
    set sets [concat [list $d] [job_samples psr.tt.mm curve_psr psr_dm_1meg_db psr.txt tt $psr_samples]]
    set fs [same_axis curve_psr $sets frequency]
    set tags [list ""]
    for {set k 1} {$k <= $psr_samples} {incr k} { lappend tags _s$k }
    set header freq_hz; set cols {}
    foreach d $sets tag $tags {
        foreach col {cm dm} {
            lappend header $col${tag}_db
            lappend cols [::meas::column $d ${col}_db]
        }
    }
    set rows {}
    for {set i 0} {$i < [llength $fs]} {incr i} {
        lappend rows [concat [lindex $fs $i] [lmap c $cols {lindex $c $i}]]
    }
    write_csv $here/psr.csv [list "Generated by `make datasheet` (doc/curves/curves.tcl) on $::today at $::prov: signoff sim $::config curve_psr --corner tt --samples 0, and again with --samples $psr_samples (signoff's fixed mismatch seeds 1 to $psr_samples); [netlists]." \
                                  "A 1 V ac tone on vdd, the line's EMFs quiet, VOCM ideal: the output common mode (cm) and the differential output (dm) at the ADC input, in dB of the tone; with no mismatch, then _sK for mismatch sample K."] \
        $header $rows
}

# ---- 4. the plots, each captioned with its CSV's first line (the run it came from)
foreach {gp csv png} {
    chain.gp   chain_response curve_chain
    eq.gp      eq_boost       curve_eq
    bq.gp      bq_response    curve_bq
    noise.gp   noise          curve_noise
    startup.gp startup        curve_startup
    psr.gp     psr            curve_psr
} {
    if {![file exists $here/$csv.csv]} { die "$here/$csv.csv is missing: run `make datasheet` (without -plots) first" }
    draw $here/$gp $here/$csv.csv doc/$png.png [csv_comment $here/$csv.csv]
}

# ---- 5. HD3 against level at 200 kHz, from the records (make records): no silent skip
proc hd3_data {path dat} {
    global corners
    if {![file exists $path]} {
        die "$path is missing: it is written by `make records` (the OTA model's HD3 against level); the HD3 plot can't be drawn without it"
    }
    set lines [lsearch -all -inline -not -regexp [split [slurp $path] "\n"] {^\s*(#.*)?$}]
    set header [split [string trim [lindex $lines 0]] ,]
    foreach want {corner vpp freq_hz hd3_dbc} {
        set i($want) [lsearch -exact $header $want]
        if {$i($want) < 0} { die "$path: no column '$want' in its header ($header)" }
    }
    set text "# HD3 at 200 kHz against the differential output level, from $path; a block a corner ($corners)\n"
    foreach c $corners {
        set pts {}
        foreach line [lrange $lines 1 end] {
            set f [split [string trim $line] ,]
            if {[lindex $f $i(corner)] ne $c} continue
            foreach k {vpp freq_hz hd3_dbc} {
                if {![::meas::is_number [lindex $f $i($k)]]} { die "$path: not a number in column $k: '$line'" }
            }
            if {abs([lindex $f $i(freq_hz)] - 200e3) > 1} continue
            lappend pts [list [lindex $f $i(vpp)] [lindex $f $i(hd3_dbc)]]
        }
        if {[llength $pts] < 2} { die "$path: [llength $pts] row(s) at 200 kHz for corner $c; the plot needs the level sweep at every corner" }
        append text "# $c\n"
        foreach p [lsort -real -index 0 $pts] { append text "[join $p { }]\n" }
        append text "\n\n"
    }
    spit $dat $text
}
file mkdir $out
hd3_data $records $out/hd3_200k.dat
draw $here/hd3.gp $out/hd3_200k.dat doc/curve_hd3.png [csv_comment $records]
puts "done: doc/curve_*.png"
