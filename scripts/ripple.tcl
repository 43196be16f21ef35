# cartune supply ripple sweep

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

set rippleMegahertz {0.1 0.2 0.5 1 2 5 10}

# Ripple periods for one run: three, or as many as fit in 10 us below 1 MHz
proc ripple_periods {megahertz} {
    return [expr {min(3, max(1, int(floor($megahertz * 10.0 + 1e-9))))}]
}

proc run_name {megahertz} {
    return [format ripple_%gmhz $megahertz]
}

# Post-process a finished run and print its row
proc run_done {deck done total} {
    global rows failures frequencies
    set folder [file dirname $deck]
    set megahertz [dict get $frequencies $folder]
    set post [file join $::cartune::root scripts post.tcl]
    if {[catch {exec env SIGNOFF_DIR=$folder tclsh $post ripple 2>@1} output]} {
        puts "ripple: $megahertz MHz failed in post-processing ($done of $total runs): $output"
        lappend failures $megahertz
        flush stdout
        return
    }
    set figures [::cartune::figures $output]
    set row [list $megahertz]
    foreach name {f0_mhz dev_khz ripple_pct_per_v ripple_phase_deg} {
        if {![dict exists $figures $name]} {
            puts "ripple: $megahertz MHz gave no $name ($done of $total runs)"
            lappend failures $megahertz
            flush stdout
            return
        }
        lappend row [dict get $figures $name]
    }
    dict set rows $megahertz $row
    puts [format "ripple: %g MHz  f0 %.3f MHz  deviation %.2f kHz  %.3f %%/V  phase %.1f deg (%d of %d runs)" \
        {*}$row $done $total]
    flush stdout
}

# Run the ripple deck once for each frequency, each in its own folder
proc sweep {folder header netlist megahertzList} {
    global rows failures frequencies
    set title [lindex [split [::cartune::read_file [file join $::cartune::root benches ripple.sp]] \n] 0]
    set body [::cartune::deck_body ripple]
    set decks {}
    set rows {}
    set failures {}
    set frequencies {}
    foreach megahertz $megahertzList {
        set runFolder [file join $folder [run_name $megahertz]]
        file delete -force $runFolder
        file mkdir $runFolder
        set deck [file join $runFolder ripple.sp]
        set overrides [dict create ripple_freq [format %.6g [expr {$megahertz * 1e6}]] ripple_periods [ripple_periods $megahertz]]
        ::cartune::write_file $deck [::cartune::compose $title $header $netlist $body $overrides]
        dict set frequencies $runFolder $megahertz
        lappend decks $deck
    }
    puts "ripple: [llength $decks] ripple frequencies, [::cartune::jobs] runs at a time"
    flush stdout
    ::cartune::run_all $folder $decks [::cartune::jobs] run_done
    if {[llength $failures]} {
        error "no figures at [join $failures {, }] MHz"
    }
    return $rows
}

proc write_csv {path rows} {
    set lines [list "ripple_mhz,f0_mhz,dev_khz,pct_per_v,phase_deg"]
    foreach megahertz [lsort -real [dict keys $rows]] {
        lassign [dict get $rows $megahertz] frequency f0 deviation sensitivity phase
        lappend lines [format "%g,%.4f,%.3f,%.4f,%.2f" $frequency $f0 $deviation $sensitivity $phase]
    }
    ::cartune::write_file $path [join $lines \n]\n
}

proc main {} {
    global rippleMegahertz
    lassign [::cartune::run_files] header netlist folder vdd

    # take other frequencies from CARTUNE_RIPPLE_MHZ
    set megahertzList $rippleMegahertz
    if {[info exists ::env(CARTUNE_RIPPLE_MHZ)]} {
        set megahertzList $::env(CARTUNE_RIPPLE_MHZ)
    }
    foreach megahertz $megahertzList {
        if {![string is double -strict $megahertz] || $megahertz <= 0} {
            error "'$megahertz' is not a ripple frequency in MHz"
        }
    }
    if {[llength $megahertzList] == 0} {
        error "no ripple frequency to run"
    }

    # run from the slowest ripple, whose runs are longest
    set rows [sweep $folder $header $netlist [lsort -real -unique $megahertzList]]

    set csv [file join $folder ripple.csv]
    write_csv $csv $rows
    puts "ripple: one row a ripple frequency, written to $csv"
    puts [string map {, "  "} [::cartune::read_file $csv]]
}

if {[catch {main} message]} {
    puts stderr "ripple: $message"
    exit 1
}
