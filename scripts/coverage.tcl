# Band and vct reach over mismatch samples

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::cartune {}

# One figure printed as "name = value" in a run log
proc ::cartune::log_figure {text name path} {
    set figures [figures $text]
    if {![dict exists $figures $name]} {
        error "$path has no $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "$path gives $name as '$value'"
    }
    return $value
}

# Search results of every op500 run below a folder, grouped by corner
proc ::cartune::coverage {folder} {
    set runs [lsort [glob -nocomplain -types d -directory [file join $folder op500] *]]
    if {[llength $runs] == 0} {
        error "no op500 runs below $folder"
    }
    set result {}
    foreach run $runs {
        set log [file join $run run.log]
        if {![file exists $log]} {
            error "$run has no run.log"
        }
        set text [read_file $log]
        set vct [log_figure $text vct_500_v $log]
        set band [log_figure $text band_500 $log]
        if {$band != round($band) || $band < 0 || $band > 7} {
            error "$log gives band_500 as $band"
        }
        set corner [regsub {_sample_\d+$} [file tail $run] {}]
        dict lappend result $corner [list [expr {int(round($band))}] $vct]
    }
    return $result
}

# Check that each corner has its nominal run and every sample
proc ::cartune::coverage_complete {table corners samples} {
    foreach corner $corners {
        if {![dict exists $table $corner]} {
            error "no op500 run at $corner"
        }
        set runs [llength [dict get $table $corner]]
        if {$runs != $samples + 1} {
            error "$corner has $runs op500 runs, not [expr {$samples + 1}]"
        }
    }
}

# Lowest and highest band and vct of one corner's runs
proc ::cartune::reach {points} {
    set bands [lmap point $points {lindex $point 0}]
    set controls [lmap point $points {lindex $point 1}]
    return [list [::tcl::mathfunc::min {*}$bands] [::tcl::mathfunc::max {*}$bands] \
        [::tcl::mathfunc::min {*}$controls] [::tcl::mathfunc::max {*}$controls]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4 || ![string is integer -strict [lindex $argv 3]]} {
        puts stderr "usage: tclsh scripts/coverage.tcl FOLDER CORNER CORNER SAMPLES"
        exit 2
    }
    lassign $argv folder first second samples
    if {[catch {
        set table [::cartune::coverage $folder]
        ::cartune::coverage_complete $table [list $first $second] $samples
    } message]} {
        puts stderr "coverage: $message"
        exit 1
    }

    # Print one line a corner, with the margin to the 0.2 to 0.5 V window
    puts [format "%-12s %5s %7s %17s %12s" corner runs bands "vct (V)" "margin (mV)"]
    dict for {corner points} $table {
        lassign [::cartune::reach $points] bandLow bandHigh vctLow vctHigh
        set margin [expr {1e3 * min($vctLow - 0.2, 0.5 - $vctHigh)}]
        puts [format "%-12s %5d %7s %8.4f to %.4f %12.1f" $corner [llength $points] \
            "$bandLow to $bandHigh" $vctLow $vctHigh $margin]
    }
}
