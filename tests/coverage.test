# Band and vct reach tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts coverage.tcl]
source [file join $root scripts spice.tcl]

set build [file join $root build coverage_tests]
file delete -force $build
file mkdir $build

# Write one search run's log under a run folder
proc make_log {name run text} {
    global build
    set folder [file join $build $name op500 $run]
    file mkdir $folder
    ::cartune::write_file [file join $folder run.log] $text
}

proc search_log {band vct} {
    return "op500: band $band at 0.3 V gives 5.0e8 Hz\nvct_500_v = $vct\nband_500 = $band.0000000000e+00\n"
}

# Two corners, the highest and lowest values in either order
make_log known ss_cold [search_log 0 0.2623]
make_log known ss_cold_sample_1 [search_log 1 0.3706]
make_log known ss_cold_sample_2 [search_log 0 0.2529]
make_log known ff_hot [search_log 7 0.3574]
make_log known ff_hot_sample_1 [search_log 6 0.2444]
make_log known ff_hot_sample_2 [search_log 7 0.3558]

test coverage-corners "runs are grouped by corner, samples with their corner" -body {
    set table [::cartune::coverage [file join $build known]]
    lsort [lmap {corner points} $table {list $corner [llength $points]}]
} -result {{ff_hot 3} {ss_cold 3}}

test coverage-reach "lowest and highest band and vct of each corner" -body {
    set table [::cartune::coverage [file join $build known]]
    list [::cartune::reach [dict get $table ss_cold]] [::cartune::reach [dict get $table ff_hot]]
} -result {{0 1 0.2529 0.3706} {6 7 0.2444 0.3574}}

test coverage-reach-order "the reach does not depend on the order of the runs" -body {
    list [::cartune::reach {{3 0.40} {2 0.25}}] [::cartune::reach {{2 0.25} {3 0.40}}]
} -result {{2 3 0.25 0.40} {2 3 0.25 0.40}}

test coverage-command "the command prints each corner with its margin" -body {
    exec tclsh [file join $root scripts coverage.tcl] [file join $build known] ss_cold ff_hot 2
} -match regexp -result {ss_cold\s+3\s+0 to 1\s+0\.2529 to 0\.3706\s+52\.9}

test coverage-complete "every corner has its nominal run and its samples" -body {
    ::cartune::coverage_complete [::cartune::coverage [file join $build known]] {ss_cold ff_hot} 2
} -result {}

test coverage-sample-missing "a corner short of a sample fails" -body {
    ::cartune::coverage_complete [::cartune::coverage [file join $build known]] {ss_cold ff_hot} 3
} -returnCodes error -result {ss_cold has 3 op500 runs, not 4}

test coverage-corner-missing "a corner without runs fails" -body {
    ::cartune::coverage_complete [::cartune::coverage [file join $build known]] {ss_cold tt} 2
} -returnCodes error -result {no op500 run at tt}

test coverage-command-short "the command fails when samples are missing" -body {
    exec tclsh [file join $root scripts coverage.tcl] [file join $build known] ss_cold ff_hot 10
} -returnCodes error -match glob -result {*has 3 op500 runs, not 11*}

test coverage-no-runs "a folder without op500 runs fails" -body {
    file mkdir [file join $build empty]
    ::cartune::coverage [file join $build empty]
} -returnCodes error -result "no op500 runs below [file join $build empty]"

test coverage-missing-figure "a run that printed no band fails" -body {
    make_log missing tt "vct_500_v = 0.3\n"
    ::cartune::coverage [file join $build missing]
} -returnCodes error -match glob -result {*has no band_500}

test coverage-garbled "a garbled vct is not read as a number" -body {
    make_log garbled tt "vct_500_v = 0.3x\nband_500 = 3\n"
    ::cartune::coverage [file join $build garbled]
} -returnCodes error -match glob -result {*has no vct_500_v}

test coverage-no-log "a run folder without its log fails" -body {
    file mkdir [file join $build nolog op500 tt]
    ::cartune::coverage [file join $build nolog]
} -returnCodes error -match glob -result {*has no run.log}

test coverage-band-range "a band outside 0 to 7 fails" -body {
    make_log badband tt [search_log 9 0.3]
    ::cartune::coverage [file join $build badband]
} -returnCodes error -match glob -result {*band_500 as 9*}

cleanupTests
