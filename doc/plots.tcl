# cartune datasheet plots
#
# This script writes doc/tuning_tt.png, doc/tuning_worst.png, doc/isf.png and
# doc/startup.png from a finished signoff run of signoff/cartune.toml. They
# are generated files, so rerun it (make plots) instead of editing them.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

namespace eval ::plots {
    variable doc $::here
    variable corners {tt ss_cold ss_cold_bcs ff_hot}
    variable bands 8
    variable size 640,400

    # the fine span is judged over vct 0.1 to 0.6 V, as in scripts/tune.tcl
    variable fineLow 0.1
    variable fineHigh 0.6

    # en rises at 50 ns in benches/startup_run.spice
    variable enableUs 0.05
}

proc ::plots::say {text} {
    puts "plots: $text"
    flush stdout
}

# Read one corner's tuning table, every band in order
proc ::plots::read_tune {path} {
    variable bands
    set tune [::cartune::read_tune $path]
    set codes [dict get $tune bands]
    if {[llength $codes] != $bands} {
        error "table $path: [llength $codes] bands, expected $bands"
    }
    set index 0
    foreach code $codes {
        if {$code != $index} {
            error "table $path: row [expr {$index + 2}] holds band $code, expected $index"
        }
        incr index
    }
    return $tune
}

# Read every corner's tuning table
proc ::plots::read_tuning {folder} {
    variable corners
    set tables {}
    foreach corner $corners {
        dict set tables $corner [read_tune [file join $folder tune $corner tune.csv]]
    }
    return $tables
}

# Find the smallest fine span over the bands, in percent, and its band
proc ::plots::fine_span {tune} {
    variable fineLow
    variable fineHigh
    set controls [dict get $tune controls]
    if {[llength [::cartune::in_window $controls $controls $fineLow $fineHigh]] < 2} {
        error "fine span: fewer than two vct points between $fineLow and $fineHigh V"
    }
    set smallest Inf
    set worstBand -1
    set band 0
    foreach row [dict get $tune rows] {
        set span [::cartune::span [::cartune::in_window $controls $row $fineLow $fineHigh]]
        if {$span < $smallest} {
            set smallest $span
            set worstBand $band
        }
        incr band
    }
    return [list $smallest $worstBand]
}

# Pick the corner with the smallest fine span, the first listed on a tie
proc ::plots::worst_corner {tables} {
    set worst ""
    set smallest Inf
    dict for {corner tune} $tables {
        set span [lindex [fine_span $tune] 0]
        if {$span < $smallest} {
            set smallest $span
            set worst $corner
        }
    }
    if {$worst eq ""} {
        error "worst corner: no tuning tables"
    }
    return $worst
}

# Name the netlist behind one bench folder from the cell list signoff wrote there
proc ::plots::netlist_source {folder} {
    set path [file join $folder cells.spice]
    set names {cartune_ring ring cartune_bias bias cartune_buf buffer}
    set extracted {}
    set schematic {}
    set seen {}
    foreach line [split [::cartune::read_file $path] \n] {
        if {![regexp {^\*\s+(cartune_\w+)\s*(,\s*extracted)?} $line -> cell drawn]} continue
        # The first mention of a cell names its netlist, a title line of the netlist may follow
        if {[dict exists $seen $cell]} continue
        dict set seen $cell 1
        set name [expr {[dict exists $names $cell] ? [dict get $names $cell] : $cell}]
        if {$drawn ne ""} {
            lappend extracted $name
        } else {
            lappend schematic $name
        }
    }
    if {$extracted eq "" && $schematic eq ""} {
        error "$path: lists no cartune cell"
    }
    if {$extracted eq ""} {
        return "schematic"
    }
    if {$schematic eq ""} {
        return "extracted layout"
    }
    return "extracted [join $extracted { and }] with schematic [join $schematic { and }]"
}

# Quote a gnuplot string
proc ::plots::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

# Build a gnuplot data block from rows of numbers
proc ::plots::block {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

# Check for gnuplot before reading anything
proc ::plots::require_gnuplot {} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (apt-get install -y gnuplot-nox)"
    }
}

# Run one gnuplot script that writes one PNG
proc ::plots::draw {png script} {
    variable size
    set head "set terminal pngcairo size $size font \"sans,9\" noenhanced\nset output [quoted $png]\n"
    if {[catch {exec gnuplot << "$head$script\nunset output\n" 2>@1} output]} {
        set lines [lsearch -all -inline -not -regexp [split $output \n] {^\s*$}]
        error "gnuplot failed on [file tail $png]: [lindex $lines end]"
    }
    if {![file exists $png]} {
        error "gnuplot wrote no [file tail $png]"
    }
    say [format "wrote %s (%.1f kB)" $png [expr {[file size $png] / 1024.0}]]
}

# Plot frequency against vct, one curve a band
proc ::plots::tuning_plot {png tune heading caption} {
    set rows {}
    set index 0
    foreach vct [dict get $tune controls] {
        set row [list $vct]
        foreach band [dict get $tune rows] {
            lappend row [lindex $band $index]
        }
        lappend rows $row
        incr index
    }
    set script [block tune $rows]
    append script "
set title [quoted "$heading\n$caption"]
set xlabel \"vct (V)\"
set ylabel \"frequency (MHz)\"
set key outside right top
set grid
plot for \[band=0:[expr {[llength [dict get $tune rows]] - 1}]\] \$tune using 1:(column(band + 2)) \\
    with linespoints pointtype 7 pointsize 0.5 title sprintf(\"band %d\", band), \\
    500 with lines dashtype 2 linecolor rgb \"black\" title \"500 MHz\"
"
    draw $png $script
}

# Plot the ISF of node 1 and of the rail over one period
proc ::plots::isf_plot {png table caption} {
    set phases [dict get $table phase]
    set node [dict get $table gamma_node1]
    set rail [dict get $table gamma_rail]
    set count [llength $phases]
    set rows {}
    foreach k $phases g $node r $rail {
        lappend rows [list [expr {double($k) / $count}] $g $r]
    }

    # repeat phase 0 at phase 1 so both curves span the whole period
    lappend rows [list 1.0 [lindex $node 0] [lindex $rail 0]]

    set script [block isf $rows]
    append script "
set title [quoted "Impulse sensitivity behind the phase-noise estimate\n$caption"]
set xlabel \"phase after the rising edge of node 1 (share of a period)\"
set ylabel \"ISF (normalized to q_max)\"
set xrange \[0:1\]
set key top center horizontal
set grid
set xzeroaxis
plot \$isf using 1:2 with linespoints pointtype 7 pointsize 0.5 title \"node 1\", \\
    \$isf using 1:3 with linespoints pointtype 5 pointsize 0.5 title \"rail\"
"
    draw $png $script
}

# Plot clk_out over the whole run and close up on the first cycles
proc ::plots::startup_plot {png table caption} {
    variable enableUs
    set times [::cartune::column $table time]
    set clock [::cartune::column $table v(clk_out)]
    set enable {}
    if {[dict exists $table v(en)]} {
        set enable [dict get $table v(en)]
    }
    set rows {}
    if {[llength $enable] == 0} {
        foreach t $times v $clock {
            lappend rows [list [expr {$t * 1e6}] $v]
        }
    } else {
        foreach t $times v $clock e $enable {
            lappend rows [list [expr {$t * 1e6}] $v $e]
        }
    }
    set stop [expr {[lindex $times end] * 1e6}]

    # Centre the close-up on the first rise of clk_out after enable
    set firstUs ""
    foreach row $rows {
        if {[lindex $row 0] > $enableUs && [lindex $row 1] > 0.5} {
            set firstUs [lindex $row 0]
            break
        }
    }
    if {$firstUs eq ""} {
        error "startup plot: clk_out never rises after enable"
    }
    set closeFrom [expr {$firstUs - 0.02}]
    set closeTo [expr {$firstUs + 0.06}]

    if {[llength $enable] > 0} {
        set enableCurve ", \$wave using 1:3 with lines linecolor rgb \"gray50\" title \"en\""
        set marker "set ylabel \"voltage (V)\"
set key top left opaque"
    } else {
        set enableCurve ""
        set marker "set ylabel \"clk_out (V)\"
unset key
set arrow from $enableUs, graph 0 to $enableUs, graph 1 nohead dashtype 2 linecolor rgb \"gray40\"
set label \"en rises\" at $enableUs, graph 0.93 offset 0.5, 0"
    }
    set script [block wave $rows]
    append script "
set multiplot layout 2,1 title [quoted "Start-up after enable\n$caption"]
set offsets 0, 0, graph 0.15, graph 0.08
$marker
set xrange \[0:$stop\]
set xlabel \"time (us)\"
plot \$wave using 1:2 with lines linecolor rgb \"#1f5fa8\" title \"clk_out\"$enableCurve
set xrange \[$closeFrom:$closeTo\]
set xlabel \"time (us), close-up of the first cycles\"
plot \$wave using 1:2 with lines linecolor rgb \"#1f5fa8\" title \"clk_out\"$enableCurve
unset multiplot
"
    draw $png $script
}

proc ::plots::main {arguments} {
    variable doc
    variable corners
    if {[llength $arguments] > 2} {
        error "usage: tclsh doc/plots.tcl ?RUN_FOLDER? ?RUN_NAME?"
    }
    set folder [lindex $arguments 0]
    if {$folder eq ""} {
        set folder [file join $doc .. build signoff cartune spec]
    }
    set folder [file normalize $folder]
    set run [lindex $arguments 1]
    if {$run eq ""} {
        set run "signoff run"
    }
    require_gnuplot
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    say "reading $folder"

    # read every input first, so a bad file fails before any PNG is written
    set tables [read_tuning $folder]
    set worst [worst_corner $tables]
    foreach corner [lsort -unique [list tt $worst]] {
        dict set tuneSource $corner [netlist_source [file join $folder tune $corner]]
    }
    set isfPath [file join $folder pnoise tt isf.csv]
    set isf [::cartune::read_csv $isfPath]
    foreach name {phase gamma_node1 gamma_rail} {
        if {![dict exists $isf $name]} {
            error "table $isfPath: no $name column"
        }
    }
    set isfSource [netlist_source [file join $folder pnoise tt]]
    set wavePath [file join $folder startup tt startup_wave.txt]
    say "reading $wavePath"
    set wave [::cartune::read_table $wavePath]
    if {![dict exists $wave time] || ![dict exists $wave v(clk_out)]} {
        error "table $wavePath: no time or v(clk_out) column"
    }
    set startupSource [netlist_source [file join $folder startup tt]]

    foreach corner $corners {
        lassign [fine_span [dict get $tables $corner]] span band
        say [format "fine span at %s: %.2f %% (band %d)" $corner $span $band]
    }
    say "smallest fine span at $worst"

    # tuning at tt and at the worst corner
    foreach corner [list tt $worst] name {tuning_tt tuning_worst} {
        lassign [fine_span [dict get $tables $corner]] span band
        set heading [format "Tuning at %s, smallest fine span %.2f %% (band %d)" $corner $span $band]
        if {$name eq "tuning_worst"} {
            set heading [format "Tuning at %s, the corner with the smallest fine span (%.2f %%, band %d)" \
                $corner $span $band]
        }
        set caption "[dict get $tuneSource $corner], $run at $corner"
        tuning_plot [file join $doc $name.png] [dict get $tables $corner] $heading $caption
    }

    isf_plot [file join $doc isf.png] $isf "$isfSource, $run at tt"
    startup_plot [file join $doc startup.png] $wave "$startupSource, $run at tt"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
