# Noise shares: each block's part of the input-referred noise density, at one frequency.
#
#   tclsh meas/noiseshare.tcl RAW -group NAME=PATH ?-group NAME=PATH ...?
#
# RAW is an ngspice ASCII raw file of a noise analysis's spectral plot at one frequency (written
# with `set filetype=ascii`, `setplot noise1`, `write RAW` after a one-point .noise with
# pts_per_summary 1), which holds every noise generator's output density. A generator's total is
# a vector onoise.X or onoise_X that is not a part of another (onoise.X.id or onoise_X_thermal are
# parts of X). Each total goes to the first group whose instance path it contains (xtop.xlna. is
# matched after a '.' or '_' or at the start of the device's name), the rest to 'other'.
# Printed, input-referred in nV/rtHz (output density over the gain onoise/inoise):
#   noise_NAME_nv for each group, noise_other_nv, and noise_sum_nv (all of them, root-sum-square).
# The totals must add up to the analysis's own onoise_spectrum within 1 %, else the file is not
# read as meant and the run fails. Any bad input prints one 'Error: ...' line and exits 1.
#
#   -noisy PATH=N   at least N resistor units under PATH must make noise (design review G4). A unit
#                   is the instance of a resistor generator onoise_r.UNIT.ELEMENT (the kit's
#                   res_high_po has the elements rhead and rbody); it makes noise when the sum of its
#                   generators' powers is at least 1e-6 of the noisiest unit's under PATH (60 dB
#                   down: the network's units differ by some 25 dB, while a dummy whose two ends sit
#                   on two pieces of an RC-extracted vss net shows about 1e-13 nV). A unit that the
#                   extraction names by a noiseless model has no generator at all, and one with no
#                   signal path (a dummy shorted to vss) none or next to none at the output: either
#                   leaves the count short, and the run fails. Prints noisy_units, the count found.

proc fail {text} {
    return -code error -errorcode OLF "Error: $text"
}

# {names values} of the raw file's first point.
proc read_raw {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set stream [open $path r]
    set lines [split [read $stream] "\n"]
    close $stream
    set count -1
    set names {}
    set values {}
    set part head
    foreach line $lines {
        switch -- $part {
            head {
                if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} { continue }
                if {[regexp {^Flags:\s*(\S+)} $line -> flags] && $flags ne "real"} { fail "$path holds $flags data, not real densities" }
                if {[string match "Variables:*" $line]} { set part vars }
            }
            vars {
                if {[string match "Values:*" $line]} { set part values; continue }
                set words [regexp -all -inline {\S+} $line]
                if {[llength $words] < 2 || ![string is integer -strict [lindex $words 0]]} { fail "$path: unreadable variable line '$line'" }
                lappend names [lindex $words 1]
            }
            values {
                foreach word [regexp -all -inline {\S+} $line] { lappend values $word }
                if {[llength $values] > $count} { break }
            }
        }
    }
    if {$count < 2 || [llength $names] != $count} { fail "$path is not an ngspice ASCII raw file with its variables" }
    # The first value is the point's index.
    set values [lrange $values 1 $count]
    if {[llength $values] != $count} { fail "$path has [llength $values] values for $count variables" }
    foreach value $values {
        if {![string is double -strict $value]} { fail "$path: '$value' is not a number" }
    }
    return [list $names $values]
}

# The generators' totals: {name density ...}, leaving out the parts of a generator.
proc totals {names values} {
    # every generator's name, to look each name's prefixes up in (a part's name is its generator's
    # name and a '.' or '_' and more): linear in the number of names, which runs to thousands on an
    # extracted netlist
    set generator [dict create]
    foreach name $names {
        if {[regexp {^onoise[._]} $name] && $name ne "onoise_spectrum"} { dict set generator $name 1 }
    }
    set found {}
    foreach name $names value $values {
        if {![dict exists $generator $name]} { continue }
        set part 0
        foreach cut [regexp -all -indices -inline {[._]} $name] {
            set at [lindex $cut 0]
            if {$at > 6 && [dict exists $generator [string range $name 0 [expr {$at - 1}]]]} {
                set part 1
                break
            }
        }
        if {!$part} { lappend found $name $value }
    }
    return $found
}

# Whether the instance path part stands in the device's name, at its start or after a '.' or '_'.
proc in_path {device part} {
    set at [string first $part $device]
    while {$at >= 0} {
        if {$at == 0 || [string index $device [expr {$at - 1}]] in {. _}} { return 1 }
        set at [string first $part $device [expr {$at + 1}]]
    }
    return 0
}

# {group nV/rtHz ...} in the groups' order, then other and sum.
proc shares {path groups} {
    lassign [read_raw $path] names values
    foreach wanted {frequency inoise_spectrum onoise_spectrum} {
        if {$wanted ni $names} { fail "$path has no $wanted" }
    }
    set inoise [lindex $values [lsearch -exact $names inoise_spectrum]]
    set onoise [lindex $values [lsearch -exact $names onoise_spectrum]]
    if {$inoise <= 0 || $onoise <= 0} { fail "$path has no noise (inoise $inoise, onoise $onoise)" }
    set gain [expr {$onoise / $inoise}]
    set order {}
    foreach {name path_part} $groups {
        lappend order $name
        set power($name) 0.0
    }
    lappend order other
    set power(other) 0.0
    set sum 0.0
    foreach {name density} [totals $names $values] {
        set device [regsub {^onoise[._]} $name ""]
        set group other
        foreach {group_name path_part} $groups {
            if {[in_path $device $path_part]} {
                set group $group_name
                break
            }
        }
        set power($group) [expr {$power($group) + $density * $density}]
        set sum [expr {$sum + $density * $density}]
    }
    if {abs(sqrt($sum) - $onoise) > 0.01 * $onoise} {
        fail "the generators add up to [format %.4g [expr {sqrt($sum)}]] V/rtHz, not the analysis's [format %.4g $onoise]"
    }
    set result {}
    foreach name $order {
        lappend result $name [expr {1e9 * sqrt($power($name)) / $gain}]
    }
    lappend result sum [expr {1e9 * sqrt($sum) / $gain}]
    return $result
}

# {count silent}: the resistor units under PATH_PART that make noise, and those whose generators are all
# zero or 60 dB under the noisiest unit's.
proc noisy_units {path path_part} {
    lassign [read_raw $path] names values
    set units {}
    foreach {name density} [totals $names $values] {
        if {![regexp {^onoise_r\.(.+)\.[^.]+$} $name -> unit] || ![in_path $unit $path_part]} { continue }
        dict set units $unit [expr {[dict exists $units $unit] ? [dict get $units $unit] + $density * $density : $density * $density}]
    }
    set most 0.0
    dict for {unit power} $units { if {$power > $most} { set most $power } }
    set count 0
    set silent {}
    dict for {unit power} $units {
        if {$power > 0 && $power >= 1e-6 * $most} { incr count } else { lappend silent $unit }
    }
    return [list $count $silent]
}

proc main {argv} {
    set path ""
    set groups {}
    set noisy {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word eq "-noisy"} {
            set argv [lassign $argv spec]
            if {![regexp {^(\S+)=(\d+)$} $spec -> part least] || $least < 1} { fail "-noisy takes PATH=N with N at least 1, not '$spec'" }
            set noisy [list $part $least]
        } elseif {$word eq "-group"} {
            set argv [lassign $argv spec]
            if {![regexp {^(\w+)=(\S+)$} $spec -> name path_part]} { fail "-group takes NAME=PATH, not '$spec'" }
            lappend groups $name $path_part
        } elseif {$path eq "" && ![string match -* $word]} {
            set path $word
        } else {
            fail "usage: tclsh meas/noiseshare.tcl RAW -group NAME=PATH ..."
        }
    }
    if {$path eq "" || ![llength $groups]} { fail "usage: tclsh meas/noiseshare.tcl RAW -group NAME=PATH ..." }
    foreach {name value} [shares $path $groups] {
        puts [format "noise_%s_nv = %.6g" $name $value]
    }
    if {[llength $noisy]} {
        lassign $noisy part least
        lassign [noisy_units $path $part] count silent
        puts "noisy_units = $count"
        if {$count < $least} {
            set why [expr {[llength $silent] ? "; silent: [join $silent {, }]" : ""}]
            fail "only $count resistor units under $part make noise, of the $least expected$why"
        }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main $::argv} text]} {
        puts [expr {[string match "Error: *" $text] ? $text : "Error: $text"}]
        exit 1
    }
}
