# cartune model against the transistors

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] model_run.tcl]

# Held-out points, midway between the tuning table's, on the slope and at the knee
set controls {0.25 0.45}
set parameters [file join $::cartune::root model cartune_params.svh]

proc say {text} {
    puts "model: $text"
    flush stdout
}

proc wave_name {band vct} {
    return [format "model_b%d_v%03d.txt" $band [expr {round($vct * 100)}]]
}

proc main {} {
    global controls parameters
    lassign [::cartune::run_files] header netlist folder vdd
    set figures [::cartune::model_parameters $parameters]

    # refuse a point that the fit has seen
    foreach band {0 1 2 3 4 5 6 7} {
        foreach vct $controls {
            if {[lsearch -exact [lmap point [dict get $figures points] {
                    format "%d %.2f" {*}[lrange $point 0 1]}] [format "%d %.2f" $band $vct]] >= 0} {
                error "band $band, vct $vct V is a fit point, so it cannot test the model"
            }
        }
    }

    # transistors at every held-out point
    set decks {}
    foreach band {0 1 2 3 4 5 6 7} {
        foreach vct $controls {
            set deck [file join $folder [file rootname [wave_name $band $vct]].sp]
            ::cartune::write_file $deck [::cartune::point_deck $header $netlist $band $vct [wave_name $band $vct]]
            lappend decks $deck
        }
    }
    say "8 bands x [llength $controls] held-out vct points, [::cartune::jobs] at a time"
    ::cartune::run_all $folder $decks [::cartune::jobs]

    # model at the same points
    set errors {}
    foreach band {0 1 2 3 4 5 6 7} {
        foreach vct $controls {
            set wave [::cartune::read_table [file join $folder [wave_name $band $vct]]]
            set transistors [::cartune::point_frequency $wave $vdd]
            set model [::cartune::model_frequency $band $vct [file join $folder model]]
            set error [expr {100.0 * ($model - $transistors) / $transistors}]
            lappend errors [expr {abs($error)}]
            say [format "band %d, vct %.2f V: transistors %.3f MHz, model %.3f MHz, %+.3f %%" \
                $band $vct [expr {$transistors / 1e6}] [expr {$model / 1e6}] $error]
        }
    }

    puts [format "freq_error_pct = %.4f" [::cartune::worst_max $errors]]
    puts [format "pn_1mhz_dbc = %.3f" [dict get $figures L_DBC]]
    puts [format "t_start_us = %.6f" [expr {[dict get $figures T_START] * 1e6}]]
}

if {[catch {main} message]} {
    puts stderr "model: $message"
    exit 1
}
