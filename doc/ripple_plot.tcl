# cartune supply-ripple plot
#
# This script writes doc/ripple.png from the tables that make ripple wrote at
# two corners. It is a generated file, so rerun it (make ripple_plot) instead
# of editing it.

source [file join [file dirname [file normalize [info script]]] plots.tcl]

# Read one ripple table: frequency and sensitivity, rising frequency
proc ::plots::read_ripple {path} {
    set table [::cartune::read_csv $path]
    foreach name {ripple_mhz pct_per_v} {
        if {![dict exists $table $name]} {
            error "table $path: no $name column"
        }
    }
    set rows {}
    foreach megahertz [dict get $table ripple_mhz] sensitivity [dict get $table pct_per_v] {
        if {![string is double -strict $megahertz] || ![string is double -strict $sensitivity]} {
            error "table $path: '$megahertz, $sensitivity' is not a number pair"
        }
        lappend rows [list $megahertz $sensitivity]
    }
    if {[llength $rows] < 2} {
        error "table $path: fewer than two ripple frequencies"
    }
    return [lsort -real -index 0 $rows]
}

# Take the corner's name from make ripple's table name
proc ::plots::ripple_corner {path} {
    if {![regexp {^ripple_([a-z]+)_([a-z]+)_(-?[0-9.]+)C_([0-9.]+)V\.csv$} [file tail $path] -> process passive temp vdd]} {
        error "table $path: not named as make ripple names its tables"
    }
    return "$process, $passive passives, $temp C, $vdd V"
}

proc ::plots::ripple_main {arguments} {
    variable doc
    if {[llength $arguments] != 3} {
        error "usage: tclsh doc/ripple_plot.tcl TABLE TABLE RUN_NAME"
    }
    lassign $arguments first second run
    require_gnuplot

    # Read both tables before drawing
    set curves {}
    foreach path [list $first $second] {
        say "reading $path"
        lappend curves [ripple_corner $path] [read_ripple $path]
    }

    set script ""
    set plots {}
    set index 0
    foreach {corner rows} $curves {
        append script [block ripple$index $rows] \n
        lappend plots "\$ripple$index using 1:2 with linespoints pointtype 7 pointsize 0.6 title [quoted $corner]"
        incr index
    }
    append script "
set title [quoted "Frequency deviation per volt of supply ripple at 500 MHz\nextracted layout, $run"]
set xlabel \"ripple frequency (MHz)\"
set ylabel \"deviation (% of f0 per V)\"
set logscale x
set yrange \[0:*\]
set key center right
set grid
plot [join $plots {, }]
"
    draw [file join $doc ripple.png] $script
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::plots::ripple_main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
