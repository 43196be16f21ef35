# Measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set pi [expr {acos(-1)}]

# Build a sampled wave from a script of t
proc wave {stop step body} {
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

# Square wave of a given period and high share, swinging 0 to 1.2 V
proc square {period high stop step} {
    wave $stop $step "expr {fmod(\$t, $period) < $high * $period ? 1.2 : 0.0}"
}

test frequency-sine "500 MHz sine gives 500 MHz" -body {
    lassign [wave 20e-9 2e-12 {expr {0.6 + 0.5 * sin(2 * acos(-1) * 500e6 * $t)}}] t v
    format %.4f [expr {[::cartune::frequency $t $v 0.6 2e-9] / 1e6}]
} -result 500.0000

test frequency-both-edges "the wave starts high, so it has one fall more than rises" -body {
    lassign [square 2e-9 0.5 20e-9 1e-12] t v
    set rises [llength [::cartune::crossings $t $v 0.6 rise]]
    set falls [llength [::cartune::crossings $t $v 0.6 fall]]
    list $rises $falls [format %.1f [expr {[::cartune::frequency $t $v 0.6] / 1e6}]]
} -result {9 10 500.0}

test frequency-too-short "two edges cannot give a frequency" -body {
    lassign [square 2e-9 0.5 3e-9 1e-12] t v
    ::cartune::frequency $t $v 0.6
} -returnCodes error -match glob -result {frequency: only * rising edges*}

test crossings-bad-edge "an unknown edge name fails" -body {
    ::cartune::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {edge must be rise or fall*}

test duty-unequal "30 % high is not 70 %" -body {
    lassign [square 2e-9 0.3 20e-9 1e-12] t v
    format %.1f [::cartune::duty $t $v 0.6]
} -result 30.0

test duty-swapped "the inverted wave gives 70 %" -body {
    lassign [square 2e-9 0.3 20e-9 1e-12] t v
    set inverted {}
    foreach x $v {lappend inverted [expr {1.2 - $x}]}
    format %.1f [::cartune::duty $t $inverted 0.6]
} -result 70.0

# Trapezoid clock of 2 ns with its own rise and fall, 0 to 1.2 V
proc trapezoid {rise fall stop step} {
    wave $stop $step "
        set phase \[expr {fmod(\$t, 2e-9)}\]
        if {\$phase < $rise} {
            expr {1.2 * \$phase / $rise}
        } elseif {\$phase < 1e-9} {
            expr {1.2}
        } elseif {\$phase < 1e-9 + $fall} {
            expr {1.2 * (1.0 - (\$phase - 1e-9) / $fall)}
        } else {
            expr {0.0}
        }"
}

test transition-rise "a 100 ps ramp reads 80 ps between 10 and 90 %" -body {
    lassign [trapezoid 100e-12 50e-12 20e-9 1e-12] t v
    format %.1f [expr {[::cartune::transition $t $v 1.2 rise] / 1e-12}]
} -result 80.0

test transition-fall "the 50 ps fall is not read as the rise" -body {
    lassign [trapezoid 100e-12 50e-12 20e-9 1e-12] t v
    format %.1f [expr {[::cartune::transition $t $v 1.2 fall] / 1e-12}]
} -result 40.0

test transition-swapped "swapping the ramps swaps the figures" -body {
    lassign [trapezoid 50e-12 100e-12 20e-9 1e-12] t v
    list [format %.1f [expr {[::cartune::transition $t $v 1.2 rise] / 1e-12}]] \
        [format %.1f [expr {[::cartune::transition $t $v 1.2 fall] / 1e-12}]]
} -result {40.0 80.0}

test transition-short-swing "a wave that never reaches 90 % has no transition" -body {
    lassign [wave 10e-9 5e-12 {expr {0.6 + 0.3 * sin(2 * acos(-1) * 500e6 * $t)}}] t v
    ::cartune::transition $t $v 1.2 rise
} -returnCodes error -match glob -result {transition: only 0 full rises*}

test transition-bad-edge "an unknown edge name fails" -body {
    lassign [trapezoid 100e-12 50e-12 10e-9 1e-12] t v
    ::cartune::transition $t $v 1.2 up
} -returnCodes error -match glob -result {edge must be rise or fall*}

test swing-half "a 0.3 to 0.9 V wave is 50 % of 1.2 V" -body {
    lassign [wave 10e-9 5e-12 {expr {0.6 + 0.3 * sin(2 * acos(-1) * 500e6 * $t)}}] t v
    format %.1f [::cartune::swing $t $v 1.2 1e-9]
} -result 50.0

test full-swing-growing "a growing wave reaches full swing once it passes 90 % and 10 %" -body {
    # amplitude grows by 0.1 V each 2 ns cycle around 0.6 V
    lassign [wave 40e-9 2e-12 {
        set amplitude [expr {min(0.6, 0.05 + 0.05 * floor($t / 2e-9))}]
        expr {0.6 + $amplitude * sin(2 * acos(-1) * 500e6 * $t)}
    }] t v
    format %.2f [expr {[::cartune::full_swing_time $t $v 1.2 0.0] * 1e9}]
} -result 18.00

test full-swing-late-clock "one slow edge before the clock starts is not a cycle" -body {
    # high from 1 ns, then a 500 MHz clock from 20 ns
    lassign [wave 40e-9 10e-12 {
        if {$t < 1e-9} {expr {0.0}} elseif {$t < 20e-9} {expr {1.2}} else {
            expr {fmod($t - 20e-9, 2e-9) < 1e-9 ? 0.0 : 1.2}
        }
    }] t v
    list [format %.2f [expr {[::cartune::full_swing_time $t $v 1.2 0.0] * 1e9}]] \
        [format %.2f [expr {[::cartune::full_swing_time $t $v 1.2 0.0 3e-9] * 1e9}]]
} -result {1.00 21.00}

test full-swing-never "a wave stuck at half swing fails" -body {
    lassign [wave 20e-9 5e-12 {expr {0.6 + 0.3 * sin(2 * acos(-1) * 500e6 * $t)}}] t v
    ::cartune::full_swing_time $t $v 1.2 0.0
} -returnCodes error -match glob -result {full swing: the last cycle*}

test first-pulse-clock "a clock from 20 ns gives its first edge and a half period" -body {
    # low until 20 ns, then 500 MHz at 40 % duty
    lassign [wave 40e-9 10e-12 {
        if {$t < 20e-9} {expr {0.0}} else {
            expr {fmod($t - 20e-9, 2e-9) < 0.8e-9 ? 1.2 : 0.0}
        }
    }] t v
    lassign [::cartune::first_pulse $t $v 0.6 5e-9] rise width
    list [format %.1f [expr {$rise * 1e9}]] [format %.1f [expr {$width * 1e9}]]
} -result {20.0 0.8}

test first-pulse-long "a level held high at enable reads as one long pulse" -body {
    # high from 5.5 ns to 130 ns, then the clock, low after the rise is an edge too
    lassign [wave 160e-9 50e-12 {
        if {$t < 5.5e-9} {expr {0.0}} elseif {$t < 130e-9} {expr {1.2}} else {
            expr {fmod($t - 130e-9, 2e-9) < 1e-9 ? 0.0 : 1.2}
        }
    }] t v
    lassign [::cartune::first_pulse $t $v 0.6 5e-9] rise width
    list [format %.1f [expr {$rise * 1e9}]] [format %.1f [expr {$width * 1e9}]]
} -result {5.5 124.5}

test first-pulse-start "edges before the start time do not count" -body {
    lassign [wave 40e-9 10e-12 {expr {fmod($t, 10e-9) < 3e-9 && $t > 1e-9 ? 1.2 : 0.0}}] t v
    lassign [::cartune::first_pulse $t $v 0.6 12e-9] rise width
    list [format %.1f [expr {$rise * 1e9}]] [format %.1f [expr {$width * 1e9}]]
} -result {20.0 3.0}

test first-pulse-stuck-high "a wave that never falls again fails" -body {
    lassign [wave 20e-9 10e-12 {expr {$t < 5e-9 ? 0.0 : 1.2}}] t v
    ::cartune::first_pulse $t $v 0.6 0.0
} -returnCodes error -match glob -result {first pulse: the wave rises*never falls again}

test first-pulse-flat "a wave that never rises fails" -body {
    lassign [wave 20e-9 10e-12 {expr {0.1}}] t v
    ::cartune::first_pulse $t $v 0.6 0.0
} -returnCodes error -match glob -result {first pulse: no rising crossing*}

test settle-period "periods settle 2 % after the third edge" -body {
    set edges {0 3e-9 5.5e-9 7.52e-9 9.52e-9 11.52e-9 13.52e-9}
    format %.2f [expr {[::cartune::settle_time $edges 2e-9 0.02 0.0] * 1e9}]
} -result 5.50

test settle-samples "a copy that overshoots counts from its last entry into the band" -body {
    set times {0 1 2 3 4 5 6}
    set values {0 0.5 0.99 1.05 0.995 1.0 1.0}
    ::cartune::settle_after $times $values 1.0 0.02 1
} -result 3

test settle-samples-start "samples before the start are left out" -body {
    ::cartune::settle_after {0 1 2 3} {1.0 0.5 1.0 1.0} 1.0 0.02 2
} -result 0

test settle-samples-negative "a negative reference gives the same share" -body {
    ::cartune::settle_after {0 1 2 3} {-0.5 -0.97 -1.01 -1.0} -1.0 0.02 0
} -result 2

test settle-samples-order "the first time inside the band after the last time outside it" -body {
    list [::cartune::settle_after {0 1 2 3} {1.1 1.0 1.0 1.0} 1.0 0.02 0] \
        [::cartune::settle_after {0 1 2 3} {1.0 1.0 1.1 1.0} 1.0 0.02 0]
} -result {1 3}

test settle-samples-never "a copy outside the band at the end fails" -body {
    ::cartune::settle_after {0 1 2} {1.0 1.0 0.9} 1.0 0.02 0
} -returnCodes error -match glob -result {settle: the last sample*}

test settle-samples-ragged "times and values of unequal length fail" -body {
    ::cartune::settle_after {0 1 2} {1.0 1.0} 1.0 0.02 0
} -returnCodes error -match glob -result {settle: 3 times*}

test settle-never "a period that drifts at the end fails" -body {
    ::cartune::settle_time {0 2e-9 4e-9 6e-9 8.2e-9} 2e-9 0.02 0.0
} -returnCodes error -match glob -result {settle: the last period*}

test worst-orders "the worst is found in either order" -body {
    list [::cartune::worst_min {12.5 10.2 14.0}] [::cartune::worst_min {14.0 10.2 12.5}] \
        [::cartune::worst_max {3.1 7.4 5.0}] [::cartune::worst_max {7.4 3.1 5.0}]
} -result {10.2 10.2 7.4 7.4}

test worst-empty "an empty list has no worst" -body {
    ::cartune::worst_min {}
} -returnCodes error -result {worst: empty list}

test span-known "450 to 550 MHz is a 20 % span" -body {
    format %.2f [::cartune::span {550 450 500}]
} -result 20.00

test overlap-sign "codes that overlap give a positive figure and a gap a negative one" -body {
    list [format %.3f [::cartune::overlap {500 560} {470 510}]] \
        [format %.3f [::cartune::overlap {500 560} {440 490}]]
} -result {1.980 -2.020}

test overlap-order "swapping the codes changes the answer" -body {
    format %.3f [::cartune::overlap {470 510} {500 560}]
} -result 17.476

test knee-flat "the slope collapses above 0.45 V" -body {
    ::cartune::knee {0.1 0.2 0.3 0.4 0.45 0.5 0.6} {400 420 440 460 470 471 471}
} -result 0.45

test knee-never-rises "a falling curve has no knee" -body {
    ::cartune::knee {0.1 0.2 0.3} {500 490 480}
} -returnCodes error -match glob -result {knee: the frequency never rises*}

test phase-advance "edges 10 ps early on a 2 ns period advance the phase" -body {
    set reference {10e-9 12e-9 14e-9 16e-9}
    set shifted {9.99e-9 11.99e-9 13.99e-9 15.99e-9}
    format %.5f [::cartune::phase_shift $reference $shifted 2e-9 9e-9]
} -result [format %.5f [expr {2 * $pi * 10e-12 / 2e-9}]]

test phase-retard "late edges give a negative shift" -body {
    set reference {10e-9 12e-9 14e-9}
    set shifted {10.01e-9 12.01e-9 14.01e-9}
    expr {[::cartune::phase_shift $reference $shifted 2e-9 9e-9] < 0}
} -result 1

test isf-scale "the ISF scales with the charge ratio" -body {
    format %.3f [::cartune::isf 0.02 1e-15 1e-13]
} -result 2.000

test delay-integer "a quarter-period delay moves four of sixteen samples" -body {
    set samples {}
    for {set k 0} {$k < 16} {incr k} {lappend samples $k}
    lrange [::cartune::periodic_delay $samples 0.25] 0 5
} -result {12.0 13.0 14.0 15.0 0.0 1.0}

test delay-fraction "a delay between samples interpolates" -body {
    ::cartune::periodic_delay {0 10 20 30} 0.125
} -result {15.0 5.0 15.0 25.0}

# Closed forms for the phase-noise sum
#
# With Gamma = cos(x) and a white density S, mean(Gamma^2 S) = S / 2, so
# L = S / (4 q^2 w^2). With Gamma = 0.5 + cos(x) and a flicker density F,
# mean(Gamma sqrt F) = 0.5 sqrt F, so L = F / (8 q^2 w^2).
proc samples {count body} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {2 * acos(-1) * $k / $count}]
        lappend result [apply [list x $body] $x]
    }
    return $result
}

test pn-white "white noise through a cosine ISF" -body {
    set gamma [samples 32 {expr {cos($x)}}]
    set white [samples 32 {expr {1e-22}}]
    set flicker [samples 32 {expr {0.0}}]
    set expected [expr {1e-22 / (4 * 1e-26 * pow(2 * acos(-1) * 1e6, 2))}]
    format %.4f [expr {[::cartune::pn_source $gamma $white $flicker 1e-13 1e6] / $expected}]
} -result 1.0000

test pn-flicker "flicker noise sees only the ISF's mean" -body {
    set gamma [samples 32 {expr {0.5 + cos($x)}}]
    set white [samples 32 {expr {0.0}}]
    set flicker [samples 32 {expr {4e-22}}]
    set expected [expr {4e-22 / (8 * 1e-26 * pow(2 * acos(-1) * 1e6, 2))}]
    format %.4f [expr {[::cartune::pn_source $gamma $white $flicker 1e-13 1e6] / $expected}]
} -result 1.0000

test pn-equal-nodes "a source between two nodes of equal ISF adds nothing" -body {
    set node [samples 32 {expr {0.3 + sin($x)}}]
    set difference {}
    foreach a $node b $node {lappend difference [expr {$a - $b}]}
    set white [samples 32 {expr {1e-22}}]
    set flicker [samples 32 {expr {1e-22}}]
    ::cartune::pn_source $difference $white $flicker 1e-13 1e6
} -result 0.0

test pn-dbc "the white case in dBc/Hz" -body {
    set gamma [samples 32 {expr {cos($x)}}]
    set white [samples 32 {expr {1e-22}}]
    set flicker [samples 32 {expr {0.0}}]
    format %.2f [::cartune::dbc [::cartune::pn_source $gamma $white $flicker 1e-13 1e6]]
} -result [format %.2f [expr {10 * log10(1e-22 / (4 * 1e-26 * pow(2 * $pi * 1e6, 2)))}]]

test pn-mismatch "lists of different length fail" -body {
    ::cartune::pn_source {1 2} {1} {1 1} 1e-13 1e6
} -returnCodes error -match glob -result {pn source: ISF and noise lists differ*}

test pn-negative "a negative density fails" -body {
    ::cartune::pn_source {1} {-1e-22} {0} 1e-13 1e6
} -returnCodes error -match glob -result {pn source: negative*}

test pn-tuning "100 MHz/V and 1e-16 V^2/Hz at 1 MHz" -body {
    format %.3f [::cartune::dbc [::cartune::pn_tuning 100e6 1e-16 1e6]]
} -result [format %.3f [expr {10 * log10(1e16 * 1e-16 / 2e12)}]]

test fom-known "-100 dBc/Hz at 1 MHz from 500 MHz with 0.72 mW" -body {
    format %.2f [::cartune::fom -100 500e6 1e6 0.72]
} -result [format %.2f [expr {-100 - 20 * log10(500) + 10 * log10(0.72)}]]

test dbc-zero "zero phase noise has no decibel value" -body {
    ::cartune::dbc 0.0
} -returnCodes error -match glob -result {dbc: *}

test table-read "a table from the test cases reads by column" -body {
    set table [::cartune::read_table [file join [file dirname [file normalize [info script]]] cases wave_good.txt]]
    list [::cartune::column $table time] [::cartune::column $table v(tap)]
} -result {{0 1e-10 2e-10} {0.1 0.5 0.7}}

test table-garbled "a non-numeric sample fails" -body {
    ::cartune::read_table [file join [file dirname [file normalize [info script]]] cases wave_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test table-ragged "a short row fails" -body {
    ::cartune::read_table [file join [file dirname [file normalize [info script]]] cases wave_ragged.txt]
} -returnCodes error -match glob -result {*row 3 has 1 fields, expected 2}

test table-missing "a missing file fails" -body {
    ::cartune::read_table /nonexistent/cartune/wave.txt
} -returnCodes error -match glob -result {*missing or unreadable}

test column-missing "an absent column fails" -body {
    ::cartune::column {time {0 1}} v(out)
} -returnCodes error -match glob -result {no column 'v(out)'*}

test figures-parse "only whole 'name = number' lines count" -body {
    ::cartune::figures "freq_mhz = 5.0e2\nfreq_mhz2 = 5 targ= 3\nidd_ua = abc\n  swing_pct =  98.5 "
} -result {freq_mhz 5.0e2 swing_pct 98.5}

test sample-between "a sample halfway between points is their mean" -body {
    format %.6f [::cartune::sample_at {0 1e-9 2e-9} {0.0 0.4 1.2} 1.5e-9]
} -result 0.800000

test sample-outside "a time outside the wave fails" -body {
    ::cartune::sample_at {0 1e-9} {0.0 0.4} 2e-9
} -returnCodes error -match glob -result {sample: * is outside the wave}

test offset-sign "a run whose edges come 3 ps later gives +3 ps" -body {
    set a {10e-9 12e-9 14e-9 16e-9}
    set b {10.003e-9 12.003e-9 14.003e-9 16.003e-9}
    list [format %.1f [expr {[::cartune::edge_offset $a $b 11e-9 15e-9] * 1e12}]] \
        [format %.1f [expr {[::cartune::edge_offset $b $a 11e-9 15e-9] * 1e12}]]
} -result {3.0 -3.0}

test offset-empty "a window without edges fails" -body {
    ::cartune::edge_offset {1e-9 2e-9} {1e-9 2e-9} 5e-9 6e-9
} -returnCodes error -match glob -result {edge offset: no edge*}

test noise-raw "device totals and flicker parts are squared root densities" -body {
    set devices [::cartune::read_noise_raw [file join [file dirname [file normalize [info script]]] cases noise_two_devices.raw]]
    set result {}
    foreach device [lsort [dict keys $devices]] {
        lassign [dict get $devices $device] total flicker
        lappend result $device [format %.3g $total] [format %.3g $flicker]
    }
    set result
} -result {n.xdut.xbias.xr1.nr1 4e-24 1e-24 n.xdut.xring.x1.xp.nsg13_lv_pmos 2.5e-23 9e-24}

test noise-raw-short "a raw file with a value missing fails" -body {
    ::cartune::read_noise_raw [file join [file dirname [file normalize [info script]]] cases noise_short.raw]
} -returnCodes error -match glob -result {*8 variables over 1 points but 7 values}

test noise-raw-missing "a missing raw file fails" -body {
    ::cartune::read_noise_raw /nonexistent/cartune/noise.raw
} -returnCodes error -match glob -result {*missing or unreadable}

test noise-raw-table "a plain table is not a raw file" -body {
    ::cartune::read_noise_raw [file join [file dirname [file normalize [info script]]] cases wave_good.txt]
} -returnCodes error -match glob -result {*not a raw file*}

test resample-grid "samples off the grid are joined by straight lines, across the wrap too" -body {
    # phase 0 lies between 0.8 (0.4) and 1.05 (0.1), a fifth short of the latter
    lmap v [::cartune::resample {0.05 0.3 0.55 0.8} {0.1 0.6 0.9 0.4} 4] {format %.3f $v}
} -result {0.160 0.500 0.840 0.500}

test resample-order "the order of the samples does not matter" -body {
    lmap v [::cartune::resample {0.8 0.05 0.55 0.3} {0.4 0.1 0.9 0.6} 4] {format %.3f $v}
} -result {0.160 0.500 0.840 0.500}

test resample-outside "a phase of one period or more fails" -body {
    ::cartune::resample {0.2 1.0} {1 2} 4
} -returnCodes error -match glob -result {resample: phase 1.0 is outside*}

test phase-within "an instant a quarter into a 2 ns cycle" -body {
    format %.3f [::cartune::phase_of {1e-9 3e-9 5e-9} 3.5e-9]
} -result 0.250

test phase-no-edges "an instant before every edge fails" -body {
    ::cartune::phase_of {1e-9 3e-9} 0.5e-9
} -returnCodes error -match glob -result {phase: no edges*}

test phase-mean-plain "two phases away from the wrap give their plain mean" -body {
    format %.3f [::cartune::phase_mean {0.2 0.3}]
} -result 0.250

test phase-mean-wrap "phases 0.01 and 0.99 average to 0, not 0.5" -body {
    set mean [::cartune::phase_mean {0.01 0.99}]
    expr {min($mean, 1.0 - $mean) < 1e-9}
} -result 1

test phase-mean-wrap-unequal "phases 0.98 and 0.04 average to 0.01, in either order" -body {
    list [format %.4f [::cartune::phase_mean {0.98 0.04}]] [format %.4f [::cartune::phase_mean {0.04 0.98}]]
} -result {0.0100 0.0100}

test phase-mean-straddle "an injection 5 ps after an edge in one run and 5 ps before it in the other" -body {
    # plus run edges at 1, 3, 5 ns; the minus run is 10 ps later, so the
    # instant at 3.005 ns sits just after an edge in one run and just before
    # one in the other
    set instant 3.005e-9
    set plus [::cartune::phase_of {1e-9 3e-9 5e-9} $instant]
    set minus [::cartune::phase_of {1.01e-9 3.01e-9 5.01e-9} $instant]
    set mean [::cartune::phase_mean [list $plus $minus]]
    list [format %.4f $plus] [format %.4f $minus] [expr {min($mean, 1.0 - $mean) < 1e-6}]
} -result {0.0025 0.9975 1}

test phase-mean-opposite "phases half a period apart have no mean" -body {
    ::cartune::phase_mean {0.0 0.5}
} -returnCodes error -match glob -result {phase mean: the phases cancel*}

test phase-mean-empty "no phases fail" -body {
    ::cartune::phase_mean {}
} -returnCodes error -match glob -result {phase mean: empty*}

# Rising edges of a clock whose half periods take Gaussian jitter
#
# Each half period gets a share of the period variance sigma^2, half of it
# for a correct model and all of it for one that counts the variance twice.
proc edge_train {count period sigma duty share seed} {
    expr {srand($seed)}
    set pi [expr {acos(-1)}]
    set spread [expr {$sigma * sqrt($share)}]
    set high [expr {$duty * $period}]
    set low [expr {(1.0 - $duty) * $period}]
    set t 0.0
    set edges [list $t]
    for {set n 0} {$n < $count} {incr n} {
        set radius [expr {$spread * sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2.0 * $pi * rand()}]
        set t [expr {$t + $high + $radius * cos($angle)}]
        set t [expr {$t + $low + $radius * sin($angle)}]
        lappend edges $t
    }
    return $edges
}

# L at 1 MHz of 0.67 ps period jitter on a 500 MHz clock
set jitterSigma 0.67e-12
set jitterExpected [expr {10.0 * log10($jitterSigma ** 2 * 500e6 ** 3 / 1e12)}]

test pn-edges-known "period jitter of 0.67 ps gives sigma^2 f0^3 / df^2 within 0.3 dB" -body {
    set edges [edge_train 600000 2e-9 $jitterSigma 0.5 0.5 11]
    set error [expr {[::cartune::pn_from_edges $edges 1e6] - $jitterExpected}]
    puts [format "pn-edges-known: %+.3f dB from %.2f dBc/Hz" $error $jitterExpected]
    expr {abs($error) < 0.3}
} -result 1

test pn-edges-unequal "40 % high and 60 % low give the same L" -body {
    set edges [edge_train 600000 2e-9 $jitterSigma 0.4 0.5 12]
    set error [expr {[::cartune::pn_from_edges $edges 1e6] - $jitterExpected}]
    puts [format "pn-edges-unequal: %+.3f dB from %.2f dBc/Hz" $error $jitterExpected]
    expr {abs($error) < 0.3}
} -result 1

test pn-edges-doubled "the period variance on each half period reads 3 dB high" -body {
    set edges [edge_train 600000 2e-9 $jitterSigma 0.4 1.0 13]
    set error [expr {[::cartune::pn_from_edges $edges 1e6] - $jitterExpected}]
    puts [format "pn-edges-doubled: %+.3f dB from %.2f dBc/Hz" $error $jitterExpected]
    expr {abs($error - 10.0 * log10(2.0)) < 0.3}
} -result 1

test pn-edges-perfect "a clock without jitter reads below -200 dBc/Hz" -body {
    set edges {}
    for {set n 0} {$n <= 20000} {incr n} {lappend edges [expr {$n * 2e-9}]}
    expr {[::cartune::pn_from_edges $edges 1e6] < -200}
} -result 1

test pn-edges-few "too few edges for four segments fail" -body {
    ::cartune::pn_from_edges [edge_train 4000 2e-9 $jitterSigma 0.5 0.5 14] 1e6
} -returnCodes error -match glob -result {pn from edges: 4001 edges give fewer than 4 segments*}

test pn-edges-order "edge times that do not increase fail" -body {
    set edges [edge_train 20000 2e-9 $jitterSigma 0.5 0.5 15]
    lset edges 100 [lindex $edges 99]
    ::cartune::pn_from_edges $edges 1e6
} -returnCodes error -match glob -result {pn from edges: edge 100 at * does not come after*}

test pn-edges-garbled "a word among the edge times fails" -body {
    set edges [edge_train 20000 2e-9 $jitterSigma 0.5 0.5 16]
    lset edges 500 2.0e-9x
    ::cartune::pn_from_edges $edges 1e6
} -returnCodes error -result {pn from edges: '2.0e-9x' is not an edge time}

# Rising edges of a clock at f0 + slope t + deviation sin(2 pi fr t + phase)
#
# Edge k lies where the phase integral reaches a whole cycle, found by
# Newton steps, so the edges do not come from the fitted form itself.
proc fm_edges {start stop f0 deviation rippleFrequency {slope 0.0} {phase 0.0}} {
    set omega [expr {2.0 * acos(-1) * $rippleFrequency}]
    set cycles [apply {{t f0 deviation omega slope phase} {
        expr {$f0 * $t + 0.5 * $slope * $t * $t + $deviation / $omega * (cos($phase) - cos($omega * $t + $phase))}
    }} $start $f0 $deviation $omega $slope $phase]
    set k [expr {ceil($cycles)}]
    set t $start
    set edges {}
    while {1} {
        for {set step 0} {$step < 20} {incr step} {
            set cycles [expr {$f0 * $t + 0.5 * $slope * $t * $t + $deviation / $omega * (cos($phase) - cos($omega * $t + $phase))}]
            set frequency [expr {$f0 + $slope * $t + $deviation * sin($omega * $t + $phase)}]
            set change [expr {($k - $cycles) / $frequency}]
            set t [expr {$t + $change}]
            if {abs($change) < 1e-20} break
        }
        if {$t > $stop} break
        lappend edges $t
        set k [expr {$k + 1.0}]
    }
    return $edges
}

# Distance between two angles in degrees, across the wrap
proc angle_apart {a b} {
    set difference [expr {fmod($a - $b, 360.0)}]
    expr {abs($difference > 180.0 ? $difference - 360.0 : ($difference < -180.0 ? $difference + 360.0 : $difference))}
}

test ripple-known "100 kHz at 5 MHz on 500 MHz reads 100 kHz in phase" -body {
    set fit [::cartune::ripple_fit [fm_edges 20e-9 620e-9 500e6 100e3 5e6] 5e6]
    puts [format "ripple-known: %.3f kHz at %.3f degrees" [expr {[dict get $fit deviation] / 1e3}] [dict get $fit phase]]
    list [expr {abs([dict get $fit deviation] / 100e3 - 1.0) < 0.01}] [expr {[angle_apart [dict get $fit phase] 0.0] < 1.0}] \
        [format %.3f [expr {[dict get $fit mean] / 1e6}]]
} -result {1 1 500.000}

test ripple-falling "a frequency that falls with the supply reads 180 degrees" -body {
    set fit [::cartune::ripple_fit [fm_edges 20e-9 620e-9 500e6 -100e3 5e6] 5e6]
    list [expr {abs([dict get $fit deviation] / 100e3 - 1.0) < 0.01}] [expr {[angle_apart [dict get $fit phase] 180.0] < 1.0}]
} -result {1 1}

test ripple-lagging "a deviation a quarter period late reads -90 degrees" -body {
    set fit [::cartune::ripple_fit [fm_edges 20e-9 620e-9 500e6 100e3 5e6 0.0 [expr {-0.5 * $pi}]] 5e6]
    expr {[angle_apart [dict get $fit phase] -90.0] < 1.0}
} -result 1

test ripple-drift "a 0.5 MHz drift over the window is not read as deviation" -body {
    set slope [expr {0.5e6 / 600e-9}]
    set fit [::cartune::ripple_fit [fm_edges 20e-9 620e-9 500e6 100e3 5e6 $slope] 5e6]
    puts [format "ripple-drift: %.3f kHz, drift %.1f kHz over 600 ns" \
        [expr {[dict get $fit deviation] / 1e3}] [expr {[dict get $fit drift] * 600e-9 / 1e3}]]
    list [expr {abs([dict get $fit deviation] / 100e3 - 1.0) < 0.01}] [expr {[angle_apart [dict get $fit phase] 0.0] < 1.0}] \
        [expr {abs([dict get $fit drift] / $slope - 1.0) < 0.01}]
} -result {1 1 1}

test ripple-drift-only "a drift without ripple reads under 1 kHz of deviation" -body {
    set fit [::cartune::ripple_fit [fm_edges 20e-9 620e-9 500e6 0.0 5e6 [expr {0.5e6 / 600e-9}]] 5e6]
    puts [format "ripple-drift-only: %.4f kHz" [expr {[dict get $fit deviation] / 1e3}]]
    expr {[dict get $fit deviation] < 1e3}
} -result 1

test ripple-few "edges over less than one ripple period fail" -body {
    ::cartune::ripple_fit [fm_edges 20e-9 150e-9 500e6 100e3 5e6] 5e6
} -returnCodes error -match glob -result {ripple fit: * edges span *less than one ripple period*}

test ripple-garbled "a word among the edge times fails" -body {
    set edges [fm_edges 20e-9 620e-9 500e6 100e3 5e6]
    lset edges 40 2.0e-8x
    ::cartune::ripple_fit $edges 5e6
} -returnCodes error -result {ripple fit: '2.0e-8x' is not an edge time}

test ripple-order "edge times that do not increase fail" -body {
    set edges [fm_edges 20e-9 620e-9 500e6 100e3 5e6]
    lset edges 40 [lindex $edges 39]
    ::cartune::ripple_fit $edges 5e6
} -returnCodes error -match glob -result {ripple fit: edge 40 at * does not come after*}

test ripple-missing "no edges or no ripple frequency fail" -body {
    list [catch {::cartune::ripple_fit {} 5e6} first] $first \
        [catch {::cartune::ripple_fit [fm_edges 20e-9 620e-9 500e6 100e3 5e6] {}} second] $second
} -result {1 {ripple fit: only 0 edges} 1 {ripple fit: '' is not a ripple frequency}}

# Clock wave through given rising edges, high for half of each period
proc edge_wave {edges path} {
    set lines [list "time v(clk_out)" "0 0"]
    foreach rise [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set fall [expr {0.5 * ($rise + $next)}]
        foreach {t v} [list [expr {$rise - 10e-12}] 0 [expr {$rise + 10e-12}] 1.2 \
                [expr {$fall - 10e-12}] 1.2 [expr {$fall + 10e-12}] 0] {
            lappend lines [format "%.12e %g" $t $v]
        }
    }
    makeFile [join $lines \n] [file tail $path] [file dirname $path]
}

# Run the ripple post-processing on a folder
proc post_ripple_in {folder} {
    set post [file join [file dirname [file normalize [info script]]] .. scripts post.tcl]
    exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh $post ripple 2>@1
}

test post-ripple-known "the post step gives 100 kHz as 4 %/V at 5 mV" -body {
    set folder [makeDirectory ripple_known]
    edge_wave [fm_edges 20e-9 630e-9 500e6 100e3 5e6 0.0 0.0] [file join $folder ripple_wave.txt]
    makeFile "vdd ripple_amp ripple_freq settle\n1.2 0.005 5e6 2e-08" ripple_setup.txt $folder
    set figures [::cartune::figures [post_ripple_in $folder]]
    list [format %.2f [dict get $figures f0_mhz]] [format %.1f [dict get $figures dev_khz]] \
        [format %.2f [dict get $figures ripple_pct_per_v]] [expr {[angle_apart [dict get $figures ripple_phase_deg] 0.0] < 1.0}]
} -cleanup {
    removeDirectory ripple_known
} -result {500.00 100.0 4.00 1}

test post-ripple-no-setup "a wave without the deck's ripple settings fails" -body {
    set folder [makeDirectory ripple_no_setup]
    edge_wave [fm_edges 20e-9 630e-9 500e6 100e3 5e6] [file join $folder ripple_wave.txt]
    post_ripple_in $folder
} -cleanup {
    removeDirectory ripple_no_setup
} -returnCodes error -match glob -result {*ripple_setup.txt: missing or unreadable*}

cleanupTests
