# Simulator runner tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts spice.tcl]

# Stand-in simulator that logs when each run starts and stops
proc fake_simulator {folder code} {
    file mkdir $folder
    set script [file join $folder ngspice]
    ::cartune::write_file $script [join [list \
        "#!/bin/sh" \
        "echo start >> '$folder/events'" \
        "sleep 0.4" \
        "echo stop >> '$folder/events'" \
        "exit $code"] \n]\n
    file attributes $script -permissions 0755
}

# Decks that the stand-in reads nothing from
proc decks {folder count} {
    set paths {}
    for {set k 0} {$k < $count} {incr k} {
        set path [file join $folder deck$k.sp]
        ::cartune::write_file $path "title\n.end\n"
        lappend paths $path
    }
    return $paths
}

# Most runs at once, from the event log
proc most_at_once {folder} {
    set now 0
    set most 0
    foreach event [split [string trim [::cartune::read_file [file join $folder events]]] \n] {
        incr now [expr {$event eq "start" ? 1 : -1}]
        set most [expr {max($most, $now)}]
    }
    return $most
}

proc with_fake {code body} {
    set folder [makeDirectory runner[incr ::serial]]
    fake_simulator $folder $code
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    try {
        uplevel 1 [list set folder $folder]
        uplevel 1 $body
    } finally {
        set ::env(PATH) $saved
    }
}
set serial 0

test run-all-two "two jobs run two decks at once, not one" -body {
    with_fake 0 {
        ::cartune::run_all $folder [decks $folder 4] 2
        most_at_once $folder
    }
} -result 2

test run-all-four "four jobs run four decks at once" -body {
    with_fake 0 {
        ::cartune::run_all $folder [decks $folder 6] 4
        most_at_once $folder
    }
} -result 4

test run-all-every-deck "every deck gets its output" -body {
    with_fake 0 {
        dict size [::cartune::run_all $folder [decks $folder 5] 3]
    }
} -result 5

test run-all-failure "a simulator that exits with an error fails the run" -body {
    with_fake 1 {
        ::cartune::run_all $folder [decks $folder 2] 2
    }
} -returnCodes error -match glob -result {ngspice exited with 1 on *}

test jobs-garbled "a CARTUNE_JOBS that is not a count fails" -body {
    set ::env(CARTUNE_JOBS) two
    try {::cartune::jobs} finally {unset ::env(CARTUNE_JOBS)}
} -returnCodes error -match glob -result {CARTUNE_JOBS 'two'*}

cleanupTests
