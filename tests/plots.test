# Datasheet plot tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. doc plots.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cartune_plots_[pid]]
file mkdir $scratch

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Write a tuning table whose bands sit 40 MHz apart
#
# Each band rises by rise MHz from vct 0.1 to 0.6 V and by a further last MHz
# at 0.7 V, so the span is set by rise and last shows whether 0.7 V counts.
proc tune_csv {path rise {last 0}} {
    set controls {0.10 0.20 0.30 0.40 0.50 0.60 0.70}
    set lines [list "band,[join [lmap vct $controls {format vct_%s $vct}] ,]"]
    for {set band 0} {$band < 8} {incr band} {
        set base [expr {600.0 - 40 * $band}]
        set cells [list $band]
        foreach vct $controls {
            set step [expr {min($vct, 0.6) - 0.1}]
            set f [expr {$base + $rise * $step / 0.5 + ($vct > 0.65 ? $last : 0)}]
            lappend cells [format %.3f $f]
        }
        lappend lines [join $cells ,]
    }
    file mkdir [file dirname $path]
    write_text $path [join $lines \n]\n
}

# Build a run folder with one rise a corner
proc run_folder {name rises} {
    set folder [file join $::scratch $name]
    foreach corner {tt ss_cold ss_cold_bcs ff_hot} rise $rises {
        if {$rise ne ""} {
            tune_csv [file join $folder tune $corner tune.csv] $rise
        }
    }
    return $folder
}

test span-window "the 0.7 V point is left out of the fine span" -body {
    tune_csv [file join $scratch window.csv] 60 200
    lassign [::plots::fine_span [::plots::read_tune [file join $scratch window.csv]]] span band
    list [format %.2f $span] $band
} -result {9.52 0}

test worst-corner-ss "the smaller span wins when it is listed later" -body {
    ::plots::worst_corner [::plots::read_tuning [run_folder later {80 60 70 90}]]
} -result ss_cold

test worst-corner-ff "the smaller span wins when it is listed last" -body {
    ::plots::worst_corner [::plots::read_tuning [run_folder last {60 80 70 50}]]
} -result ff_hot

test worst-corner-tie "a tie goes to the first corner listed" -body {
    ::plots::worst_corner [::plots::read_tuning [run_folder tie {70 70 70 70}]]
} -result tt

test missing-table "a corner without a tuning table fails" -body {
    ::plots::read_tuning [run_folder missing {70 70 {} 70}]
} -returnCodes error -match glob -result {*ss_cold_bcs/tune.csv: missing or unreadable}

test bad-column "a column that is not a vct point fails" -body {
    set path [file join $scratch bad_column.csv]
    write_text $path "band,vct_0.10,freq\n0,500,510\n"
    ::plots::read_tune $path
} -returnCodes error -match glob -result {*column 'freq' is not a vct point}

test bad-number "a cell that is not a number fails" -body {
    set path [file join $scratch bad_number.csv]
    tune_csv $path 60
    set text [string map {,600.000, ,nan?, } [::cartune::read_file $path]]
    write_text $path $text
    ::plots::read_tune $path
} -returnCodes error -match glob -result {*'nan?' is not a number}

test band-order "bands out of order fail" -body {
    set path [file join $scratch band_order.csv]
    tune_csv $path 60
    set lines [split [string trim [::cartune::read_file $path]] \n]
    write_text $path [join [concat [lrange $lines 0 1] [lrange $lines 3 3] [lrange $lines 2 2] \
        [lrange $lines 4 end]] \n]\n
    ::plots::read_tune $path
} -returnCodes error -match glob -result {*holds band 2, expected 1}

test source-extracted "an extracted ring with schematic bias and buffer" -body {
    set folder [file join $scratch extracted]
    file mkdir $folder
    write_text [file join $folder cells.spice] [join {
        "* The cells of bench tune" "* cartune_ring, extracted by Magic" ".subckt cartune_ring a b"
        ".ends" "* sg13g2_buf_1" "* cartune_bias" "* cartune_buf"} \n]
    ::plots::netlist_source $folder
} -result {extracted ring with schematic bias and buffer}

test source-schematic "no extracted cell gives the schematic" -body {
    set folder [file join $scratch schematic]
    file mkdir $folder
    write_text [file join $folder cells.spice] "* cartune_ring\n* cartune_bias\n* cartune_buf\n"
    ::plots::netlist_source $folder
} -result schematic

# Ripple tables as make ripple writes them
source [file join $here .. doc ripple_plot.tcl]

test ripple-read "rows come back sorted by ripple frequency" -body {
    set path [file join $scratch ripple_tt_typ_27C_1.2V.csv]
    write_text $path "ripple_mhz,f0_mhz,dev_khz,pct_per_v,phase_deg\n5,500.1,121.0,4.84,29\n0.1,500.2,90.0,3.60,2\n1,500.1,100.0,4.00,8\n"
    ::plots::read_ripple $path
} -result {{0.1 3.60} {1 4.00} {5 4.84}}

test ripple-corner "the corner comes from the table's name" -body {
    ::plots::ripple_corner build/ripple/ripple_ss_bcs_-40C_1.08V.csv
} -result {ss, bcs passives, -40 C, 1.08 V}

test ripple-name "a table not named by make ripple fails" -body {
    ::plots::ripple_corner build/ripple/table.csv
} -returnCodes error -match glob -result {*not named as make ripple names its tables}

test ripple-column "a table without the sensitivity column fails" -body {
    set path [file join $scratch ripple_ss_wcs_-40C_1.08V.csv]
    write_text $path "ripple_mhz,f0_mhz\n1,500\n5,500\n"
    ::plots::read_ripple $path
} -returnCodes error -match glob -result {*no pct_per_v column}

test ripple-garbled "a garbled sensitivity fails" -body {
    set path [file join $scratch ripple_ff_bcs_105C_1.32V.csv]
    write_text $path "ripple_mhz,pct_per_v\n1,3.1\n5,x3.3\n"
    ::plots::read_ripple $path
} -returnCodes error -match glob -result {*is not a number}

test ripple-missing "a missing table fails" -body {
    ::plots::read_ripple [file join $scratch ripple_tt_typ_27C_1.1V.csv]
} -returnCodes error -match glob -result {*missing or unreadable}

file delete -force $scratch
cleanupTests
