# cartune tuning table

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

proc wave_name {band vct} {
    return [format "tune_b%d_v%03d.txt" $band [expr {round($vct * 100)}]]
}

# Report each band once all its points are done
proc point_done {deck done total} {
    global remaining
    regexp {tune_b(\d+)_v\d+\.sp$} $deck -> band
    dict incr remaining $band -1
    if {[dict get $remaining $band] == 0} {
        puts "tune: band $band swept ($done of $total points)"
        flush stdout
    }
}

# Sweep every band and measure each point
proc sweep {folder header netlist controls vdd} {
    global remaining
    set decks {}
    set remaining {}
    for {set band 0} {$band < 8} {incr band} {
        foreach vct $controls {
            set deck [file join $folder [file rootname [wave_name $band $vct]].sp]
            ::cartune::write_file $deck [::cartune::point_deck $header $netlist $band $vct [wave_name $band $vct]]
            lappend decks $deck
        }
        dict set remaining $band [llength $controls]
    }
    puts "tune: 8 bands x [llength $controls] vct points, [::cartune::jobs] points at a time"
    flush stdout
    ::cartune::run_all $folder $decks [::cartune::jobs] point_done

    set table {}
    for {set band 0} {$band < 8} {incr band} {
        foreach vct $controls {
            set wave [::cartune::read_table [file join $folder [wave_name $band $vct]]]
            dict set table $band $vct [::cartune::point_frequency $wave $vdd]
        }
    }
    return $table
}

# Span, overlap and knee over vct 0.1 to 0.6 V
proc figures {table controls} {
    set spans {}
    set overlaps {}
    set knees {}
    for {set band 0} {$band < 8} {incr band} {
        set all {}
        foreach vct $controls {lappend all [dict get $table $band $vct]}
        set inWindow [::cartune::in_window $controls $all 0.1 0.6]
        dict set ranges $band $inWindow
        lappend spans [::cartune::span $inWindow]
        lappend knees [::cartune::knee $controls $all]
    }
    for {set band 0} {$band < 7} {incr band} {
        lappend overlaps [::cartune::overlap [dict get $ranges $band] [dict get $ranges [expr {$band + 1}]]]
    }
    return [list $spans $overlaps $knees]
}

proc write_csv {path table controls} {
    set lines [list "band,[join [lmap vct $controls {format vct_%.2f $vct}] ,]"]
    dict for {band row} $table {
        set cells [list $band]
        foreach vct $controls {lappend cells [format %.3f [expr {[dict get $row $vct] / 1e6}]]}
        lappend lines [join $cells ,]
    }
    ::cartune::write_file $path [join $lines \n]\n
}

proc main {arguments} {
    lassign [::cartune::run_files] header netlist folder vdd
    if {[lindex $arguments 0] eq "table"} {
        set controls {}
        for {set k 0} {$k <= 16} {incr k} {lappend controls [format %.2f [expr {0.05 * $k}]]}
    } else {
        set controls {0.1 0.2 0.3 0.4 0.5 0.6}
    }
    set table [sweep $folder $header $netlist $controls $vdd]

    # print the table in MHz
    set csv [file join $folder tune.csv]
    write_csv $csv $table $controls
    puts "tune: frequency in MHz, one row a band code, written to $csv"
    puts [string map {, "  "} [::cartune::read_file $csv]]

    lassign [figures $table $controls] spans overlaps knees
    for {set band 0} {$band < 8} {incr band} {
        puts [format "tune: band %d span %.2f %% knee %.2f V" $band [lindex $spans $band] [lindex $knees $band]]
    }
    puts [format "span_min_pct = %.4f" [::cartune::worst_min $spans]]
    puts [format "overlap_min_pct = %.4f" [::cartune::worst_min $overlaps]]
    puts [format "knee_v = %.4f" [::cartune::worst_min $knees]]
}

if {[catch {main $argv} message]} {
    puts stderr "tune: $message"
    exit 1
}
