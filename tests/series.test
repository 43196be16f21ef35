# Resistor segment tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. xschem series.tcl]

test series-count "a segment count is split from the segment's size" -body {
    series_split {w=0.5u l=25.9u series=26}
} -result {26 {w=0.5u l=25.9u}}

test series-none "a size without series= is one segment" -body {
    series_split {w=0.5u l=40u}
} -result {1 {w=0.5u l=40u}}

test series-garbled "a count that is not a whole number fails" -body {
    series_split {w=0.5u l=100u series=two}
} -returnCodes error -match glob -result {*series=two is not a segment count}

test series-zero "a count of zero fails" -body {
    series_split {w=0.5u l=100u series=0}
} -returnCodes error -match glob -result {*series=0 is not a segment count}

cleanupTests
