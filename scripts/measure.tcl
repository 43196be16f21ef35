# cartune measurements

namespace eval ::cartune {
    namespace export *
}

# Whole text of a file, bytes as they are with binary translation
proc ::cartune::read_file {path {translation auto}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: missing or unreadable"
    }
    set handle [open $path r]
    fconfigure $handle -translation $translation
    set text [read $handle]
    close $handle
    return $text
}

# Read a whitespace table with one header line of names
proc ::cartune::read_table {path} {
    return [parse_table [read_file $path] $path]
}

# Read a comma-separated table the same way
proc ::cartune::read_csv {path} {
    return [parse_table [string map {, " "} [read_file $path]] $path]
}

# Read a tuning table: controls in V, band codes, and a row of MHz for each band
proc ::cartune::read_tune {path} {
    set table [read_csv $path]
    set names [dict keys $table]
    if {[lindex $names 0] ne "band"} {
        error "table $path: the header does not begin with band"
    }
    set controls {}
    foreach name [lrange $names 1 end] {
        if {![regexp {^vct_(.+)$} $name -> vct] || ![string is double -strict $vct]} {
            error "table $path: column '$name' is not a vct point"
        }
        lappend controls $vct
    }
    set bands {}
    set rows {}
    set index 0
    foreach band [dict get $table band] {
        if {![string is integer -strict $band] || $band < 0 || $band > 7 || $band in $bands} {
            error "table $path: row [expr {$index + 2}]: '$band' is not a new band code from 0 to 7"
        }
        set row {}
        foreach name [lrange $names 1 end] {
            set value [lindex [dict get $table $name] $index]
            if {$value <= 0} {
                error "table $path: row [expr {$index + 2}]: '$value' is not a frequency"
            }
            lappend row $value
        }
        lappend bands $band
        lappend rows $row
        incr index
    }
    return [dict create controls $controls bands $bands rows $rows]
}

# Values whose control lies within a window, ends included
proc ::cartune::in_window {controls values low high} {
    set kept {}
    foreach control $controls value $values {
        if {$control >= $low - 1e-9 && $control <= $high + 1e-9} {
            lappend kept $value
        }
    }
    return $kept
}

# Parse a table's text into columns by header name
proc ::cartune::parse_table {text path} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "table $path: no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "table $path: first line is not a header"
        }
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "table $path: row $row has [llength $fields] fields, expected $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "table $path: row $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# Fetch one column, failing on a missing name
proc ::cartune::column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name' (have: [dict keys $table])"
    }
    return [dict get $table $name]
}

# Interpolate the times where a waveform crosses a level
proc ::cartune::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not '$edge'"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings: need two equal lists of at least two samples"
    }
    set result {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set rising [expr {$previousValue < $level && $v >= $level}]
        set falling [expr {$previousValue > $level && $v <= $level}]
        if {($edge eq "rise" && $rising) || ($edge eq "fall" && $falling)} {
            set fraction [expr {($level - $previousValue) / double($v - $previousValue)}]
            lappend result [expr {$previousTime + $fraction * ($t - $previousTime)}]
        }
        set previousTime $t
        set previousValue $v
    }
    return $result
}

# Drop crossings before a time
proc ::cartune::after_time {crossingTimes start} {
    set kept {}
    foreach t $crossingTimes {
        if {$t >= $start} {
            lappend kept $t
        }
    }
    return $kept
}

# First rising crossing after a time, and how long the wave stays above the level
proc ::cartune::first_pulse {times values level start} {
    set rises [after_time [crossings $times $values $level rise] $start]
    if {[llength $rises] == 0} {
        error "first pulse: no rising crossing of $level after $start s"
    }
    set rise [lindex $rises 0]
    set falls [after_time [crossings $times $values $level fall] $rise]
    if {[llength $falls] == 0} {
        error "first pulse: the wave rises at $rise s and never falls again"
    }
    return [list $rise [expr {[lindex $falls 0] - $rise}]]
}

# Mean frequency from rising crossings after the settling time
proc ::cartune::frequency {times values level {settle 0.0}} {
    set edges [after_time [crossings $times $values $level rise] $settle]
    if {[llength $edges] < 3} {
        error "frequency: only [llength $edges] rising edges after $settle s"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    return [expr {([llength $edges] - 1) / $span}]
}

# Periods between successive rising crossings
proc ::cartune::periods {times values level {settle 0.0}} {
    set edges [after_time [crossings $times $values $level rise] $settle]
    set result {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend result [expr {$b - $a}]
    }
    return $result
}

# Mean 10 to 90 % transition time of one edge kind, in seconds
proc ::cartune::transition {times values supply edge {settle 0.0}} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not '$edge'"
    }
    set low [expr {0.1 * $supply}]
    set high [expr {0.9 * $supply}]
    if {$edge eq "rise"} {
        set starts [after_time [crossings $times $values $low rise] $settle]
        set ends [after_time [crossings $times $values $high rise] $settle]
    } else {
        set starts [after_time [crossings $times $values $high fall] $settle]
        set ends [after_time [crossings $times $values $low fall] $settle]
    }

    # pair each start with the first end before the next start
    set durations {}
    foreach start $starts next [concat [lrange $starts 1 end] Inf] {
        foreach end $ends {
            if {$end > $start && $end < $next} {
                lappend durations [expr {$end - $start}]
                break
            }
        }
    }
    if {[llength $durations] < 2} {
        error "transition: only [llength $durations] full ${edge}s after $settle s"
    }
    return [mean $durations]
}

# High time as a share of the period, in percent
proc ::cartune::duty {times values level {settle 0.0}} {
    set rises [after_time [crossings $times $values $level rise] $settle]
    set falls [after_time [crossings $times $values $level fall] $settle]
    if {[llength $rises] < 3} {
        error "duty: only [llength $rises] rising edges after $settle s"
    }
    set total 0.0
    set count 0
    foreach start [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        foreach fall $falls {
            if {$fall > $start && $fall < $next} {
                set total [expr {$total + ($fall - $start) / ($next - $start)}]
                incr count
                break
            }
        }
    }
    if {$count == 0} {
        error "duty: no falling edge inside a cycle"
    }
    return [expr {100.0 * $total / $count}]
}

# Peak-to-peak swing after settling, in percent of the supply
proc ::cartune::swing {times values supply {settle 0.0}} {
    set low Inf
    set high -Inf
    foreach t $times v $values {
        if {$t < $settle} continue
        if {$v < $low} {set low $v}
        if {$v > $high} {set high $v}
    }
    if {$low == Inf} {
        error "swing: no sample after $settle s"
    }
    return [expr {100.0 * ($high - $low) / $supply}]
}

# Time from start after which every cycle reaches 90 % and 10 % of the supply
#
# A cycle runs between mid-level rises and must also be no longer than
# longest, so a single slow edge before the clock starts does not count.
proc ::cartune::full_swing_time {times values supply start {longest Inf}} {
    set middle [expr {0.5 * $supply}]
    set edges [after_time [crossings $times $values $middle rise] $start]
    if {[llength $edges] < 4} {
        error "full swing: only [llength $edges] cycles after $start s"
    }

    # find the extremes of each cycle between mid-level rises
    set cycleHigh {}
    set cycleLow {}
    set index 0
    set count [llength $edges]
    foreach edge $edges {lappend cycleHigh -Inf; lappend cycleLow Inf}
    foreach t $times v $values {
        if {$t < [lindex $edges 0]} continue
        while {$index < $count - 1 && $t >= [lindex $edges [expr {$index + 1}]]} {
            incr index
        }
        if {$index >= $count - 1} break
        if {$v > [lindex $cycleHigh $index]} {lset cycleHigh $index $v}
        if {$v < [lindex $cycleLow $index]} {lset cycleLow $index $v}
    }

    # walk back from the last whole cycle to the first failing one
    set first -1
    for {set k [expr {$count - 2}]} {$k >= 0} {incr k -1} {
        set length [expr {[lindex $edges [expr {$k + 1}]] - [lindex $edges $k]}]
        set good [expr {[lindex $cycleHigh $k] >= 0.9 * $supply && [lindex $cycleLow $k] <= 0.1 * $supply
            && $length <= $longest}]
        if {!$good} break
        set first $k
    }
    if {$first < 0} {
        error "full swing: the last cycle does not reach 90 % and 10 % of the supply"
    }
    return [expr {[lindex $edges $first] - $start}]
}

# Time after start from which every sample stays within a share of a reference
# A sample outside the band starts the search again, so an overshoot that
# leaves and re-enters the band counts from its last entry.
proc ::cartune::settle_after {times values reference tolerance start} {
    if {[llength $times] != [llength $values]} {
        error "settle: [llength $times] times against [llength $values] values"
    }
    if {$reference == 0} {
        error "settle: a reference of zero has no share"
    }
    set settled ""
    foreach t $times value $values {
        if {$t < $start} continue
        if {abs(($value - $reference) / $reference) > $tolerance} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $t
        }
    }
    if {$settled eq ""} {
        error "settle: the last sample is not within [expr {100 * $tolerance}] % of the reference"
    }
    return [expr {$settled - $start}]
}

# Time after start when the periods enter and stay within a share of a reference
proc ::cartune::settle_time {edgeTimes reference tolerance start} {
    set edges [after_time $edgeTimes $start]
    if {[llength $edges] < 3} {
        error "settle: only [llength $edges] edges after $start s"
    }
    set periods {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend periods [expr {$b - $a}]
    }
    if {[catch {settle_after [lrange $edges 0 end-1] $periods $reference $tolerance $start} settled]} {
        error "settle: the last period is not within [expr {100 * $tolerance}] % of the reference"
    }
    return $settled
}

# Smallest and largest of a list of figures
proc ::cartune::worst_min {values} {
    if {[llength $values] == 0} {
        error "worst: empty list"
    }
    return [lindex [lsort -real $values] 0]
}

proc ::cartune::worst_max {values} {
    if {[llength $values] == 0} {
        error "worst: empty list"
    }
    return [lindex [lsort -real $values] end]
}

# Fine tuning span of one band, in percent
proc ::cartune::span {frequencies} {
    set low [worst_min $frequencies]
    set high [worst_max $frequencies]
    if {$low <= 0} {
        error "span: frequencies must be positive"
    }
    return [expr {200.0 * ($high - $low) / ($high + $low)}]
}

# Overlap of code k with the slower code k+1, in percent
proc ::cartune::overlap {frequenciesCode frequenciesNext} {
    set lowCode [worst_min $frequenciesCode]
    set highNext [worst_max $frequenciesNext]
    return [expr {200.0 * ($highNext - $lowCode) / ($highNext + $lowCode)}]
}

# Vct above which the tuning slope falls below a share of its largest value
proc ::cartune::knee {controls frequencies {share 0.25}} {
    if {[llength $controls] != [llength $frequencies] || [llength $controls] < 3} {
        error "knee: need equal lists of at least three points"
    }
    set slopes {}
    foreach v0 [lrange $controls 0 end-1] v1 [lrange $controls 1 end] \
            f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {$v1 <= $v0} {
            error "knee: control values must rise"
        }
        lappend slopes [expr {($f1 - $f0) / ($v1 - $v0)}]
    }
    set steepest [worst_max $slopes]
    if {$steepest <= 0} {
        error "knee: the frequency never rises with the control"
    }
    set peak [lsearch -exact $slopes $steepest]
    for {set k $peak} {$k < [llength $slopes]} {incr k} {
        if {[lindex $slopes $k] < $share * $steepest} {
            return [lindex $controls $k]
        }
    }
    return [lindex $controls end]
}

# Phase shift in radians from matched edges, positive when the edges come earlier
proc ::cartune::phase_shift {referenceEdges shiftedEdges period start} {
    set reference [after_time $referenceEdges $start]
    set shifted [after_time $shiftedEdges [expr {$start - 0.5 * $period}]]
    if {[llength $reference] < 2 || [llength $shifted] < 2} {
        error "phase shift: too few edges after $start s"
    }
    set total 0.0
    set count 0
    foreach t $reference {
        set nearest ""
        foreach s $shifted {
            if {$nearest eq "" || abs($s - $t) < abs($nearest - $t)} {
                set nearest $s
            }
        }
        if {abs($nearest - $t) > 0.25 * $period} {
            error "phase shift: edge at $t s has no partner within a quarter period"
        }
        set total [expr {$total + $t - $nearest}]
        incr count
    }
    return [expr {2.0 * acos(-1) * $total / $count / $period}]
}

# Impulse sensitivity from a phase shift and the injected charge
proc ::cartune::isf {phaseShift charge chargeMax} {
    if {$charge == 0} {
        error "isf: injected charge is zero"
    }
    return [expr {$phaseShift * $chargeMax / $charge}]
}

# Periodic copy of equally spaced samples, delayed by a share of the period
proc ::cartune::periodic_delay {samples share} {
    set count [llength $samples]
    if {$count < 2} {
        error "periodic delay: need at least two samples"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set position [expr {$k - $share * $count}]
        set position [expr {$position - $count * floor($position / $count)}]
        set below [expr {int(floor($position)) % $count}]
        set above [expr {($below + 1) % $count}]
        set fraction [expr {$position - floor($position)}]
        lappend result [expr {(1.0 - $fraction) * [lindex $samples $below] + $fraction * [lindex $samples $above]}]
    }
    return $result
}

# Mean of a list
proc ::cartune::mean {values} {
    if {[llength $values] == 0} {
        error "mean: empty list"
    }
    set total 0.0
    foreach v $values {set total [expr {$total + $v}]}
    return [expr {$total / [llength $values]}]
}

# Phase noise of one noise source in linear units (1/Hz)
#
# gammas holds the source's effective ISF (drain node less source node) at
# equally spaced phases, white and flicker its one-sided current densities
# (A^2/Hz) at the same phases, flicker taken at the offset itself.
proc ::cartune::pn_source {gammas white flicker chargeMax offset} {
    set count [llength $gammas]
    if {$count == 0 || [llength $white] != $count || [llength $flicker] != $count} {
        error "pn source: ISF and noise lists differ in length"
    }
    set whiteSum 0.0
    set flickerSum 0.0
    foreach g $gammas w $white f $flicker {
        if {$w < 0 || $f < 0} {
            error "pn source: negative noise density"
        }
        set whiteSum [expr {$whiteSum + $g * $g * $w}]
        set flickerSum [expr {$flickerSum + $g * sqrt($f)}]
    }
    set omega [expr {2.0 * acos(-1) * $offset}]
    set whiteTerm [expr {$whiteSum / $count}]
    set flickerTerm [expr {pow($flickerSum / $count, 2)}]
    return [expr {($whiteTerm + $flickerTerm) / (2.0 * $chargeMax * $chargeMax * $omega * $omega)}]
}

# Phase noise of a control-voltage noise through the tuning gain (1/Hz)
proc ::cartune::pn_tuning {gain voltageDensity offset} {
    return [expr {$gain * $gain * $voltageDensity / (2.0 * $offset * $offset)}]
}

# Decibels of a linear phase-noise density
proc ::cartune::dbc {linear} {
    if {$linear <= 0} {
        error "dbc: phase noise must be positive"
    }
    return [expr {10.0 * log10($linear)}]
}

# Oscillator figure of merit in dBc/Hz
proc ::cartune::fom {noiseDbc carrier offset powerMilliwatt} {
    if {$powerMilliwatt <= 0 || $carrier <= 0 || $offset <= 0} {
        error "fom: carrier, offset and power must be positive"
    }
    return [expr {$noiseDbc - 20.0 * log10($carrier / $offset) + 10.0 * log10($powerMilliwatt)}]
}

# Collect 'name = number' lines from simulator output
proc ::cartune::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set result $name $value
            }
        }
    }
    return $result
}

# Per-device noise of one ngspice noise point, from its raw file
#
# Returns a dict from device name to {total flicker}, both in A^2/Hz when
# the output is a 1 ohm current sense. ngspice gives each generator as a
# root density, and lists a device's total under its bare name.
proc ::cartune::read_noise_raw {path} {
    set raw [read_raw_file $path]
    if {[dict get $raw points] != 1} {
        error "noise file $path: [dict get $raw points] points, one expected"
    }
    set names [dict get $raw names]
    set numbers [dict get $raw values]

    # split device totals from their generators
    set generators {}
    foreach name $names value $numbers {
        if {[regexp {^onoise_(.+)$} $name -> generator] && $generator ne "spectrum"} {
            lappend generators $generator $value
        }
    }
    set known [dict create]
    foreach {generator value} $generators {
        dict set known $generator 1
    }
    set devices {}
    set flicker {}
    foreach {generator value} $generators {
        set owner ""
        set start 0
        while {[set cut [string first _ $generator $start]] >= 0} {
            set prefix [string range $generator 0 [expr {$cut - 1}]]
            if {[dict exists $known $prefix]} {
                set owner $prefix
                break
            }
            set start [expr {$cut + 1}]
        }
        if {$owner eq ""} {
            dict set devices $generator [expr {$value * $value}]
        } elseif {[regexp {^_flicker$|1/f} [string range $generator [string length $owner] end]]} {
            set previous [expr {[dict exists $flicker $owner] ? [dict get $flicker $owner] : 0.0}]
            dict set flicker $owner [expr {$previous + $value * $value}]
        }
    }
    set result {}
    dict for {device total} $devices {
        set part 0.0
        if {[dict exists $flicker $device]} {
            set part [dict get $flicker $device]
        }
        dict set result $device [list $total [expr {min($part, $total)}]]
    }
    if {[dict size $result] == 0} {
        error "noise file $path: no per-device noise (was the summary count given?)"
    }
    return $result
}

# Value of a sampled waveform at a time, by linear interpolation
proc ::cartune::sample_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "sample: $time s is outside the wave"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Mean shift between matched edges of two runs inside a window, in seconds
proc ::cartune::edge_offset {edgesA edgesB from to} {
    set total 0.0
    set count 0
    foreach a $edgesA {
        if {$a < $from || $a > $to} continue
        set nearest ""
        foreach b $edgesB {
            if {$nearest eq "" || abs($b - $a) < abs($nearest - $a)} {
                set nearest $b
            }
        }
        set total [expr {$total + $nearest - $a}]
        incr count
    }
    if {$count == 0} {
        error "edge offset: no edge between $from and $to s"
    }
    return [expr {$total / $count}]
}

# Resample values taken at scattered phases (shares of a period) onto an even grid
proc ::cartune::resample {phases values count} {
    if {[llength $phases] != [llength $values] || [llength $phases] < 2} {
        error "resample: need equal lists of at least two samples"
    }
    set pairs {}
    foreach phase $phases value $values {
        if {$phase < 0 || $phase >= 1} {
            error "resample: phase $phase is outside one period"
        }
        lappend pairs [list $phase $value]
    }
    set pairs [lsort -real -index 0 $pairs]
    set last [expr {[llength $pairs] - 1}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {double($k) / $count}]
        set after 0
        while {$after <= $last && [lindex $pairs $after 0] < $x} {incr after}
        set below [expr {$after == 0 ? $last : $after - 1}]
        set above [expr {$after > $last ? 0 : $after}]
        lassign [lindex $pairs $below] x0 v0
        lassign [lindex $pairs $above] x1 v1
        if {$x0 > $x} {set x0 [expr {$x0 - 1.0}]}
        if {$x1 < $x} {set x1 [expr {$x1 + 1.0}]}
        if {$x1 == $x0} {
            lappend result $v0
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return $result
}

# Phase of an instant within its cycle, from the rising edges around it
proc ::cartune::phase_of {edges instant} {
    set previous ""
    foreach edge $edges {
        if {$edge > $instant} {
            if {$previous eq ""} break
            return [expr {($instant - $previous) / ($edge - $previous)}]
        }
        set previous $edge
    }
    error "phase: no edges around $instant s"
}

# Mean of phases (shares of a period) taken on the circle, in [0, 1)
proc ::cartune::phase_mean {phases} {
    if {[llength $phases] == 0} {
        error "phase mean: empty list"
    }
    set pi2 [expr {2.0 * acos(-1)}]
    set x 0.0
    set y 0.0
    foreach phase $phases {
        set x [expr {$x + cos($pi2 * $phase)}]
        set y [expr {$y + sin($pi2 * $phase)}]
    }
    if {hypot($x, $y) < 1e-9 * [llength $phases]} {
        error "phase mean: the phases cancel, so they have no mean"
    }
    set mean [expr {atan2($y, $x) / $pi2}]
    set mean [expr {$mean - floor($mean)}]

    # a tiny negative angle wraps to exactly 1.0 in floating point
    return [expr {$mean >= 1.0 ? 0.0 : $mean}]
}

# Periods between rising edges, which must be numbers in rising order
proc ::cartune::edge_periods {edges minimum who} {
    foreach t $edges {
        if {![string is double -strict $t]} {
            error "$who: '$t' is not an edge time"
        }
    }
    if {[llength $edges] < $minimum} {
        error "$who: only [llength $edges] edges"
    }
    set periods {}
    set index 0
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        incr index
        if {$b <= $a} {
            error "$who: edge $index at $b s does not come after $a s"
        }
        lappend periods [expr {$b - $a}]
    }
    return $periods
}

# Phase noise at an offset from rising-edge times, in dBc/Hz
#
# The density of the period deviations is averaged over Hann-windowed
# segments that overlap by half, and over the bins from offset/span to
# offset*span. That average holds only where the deviations are white, as
# they are where L falls as 1/f^2, so keep the band inside that region.
proc ::cartune::pn_from_edges {edges offset {span 2.0}} {
    if {![string is double -strict $offset] || $offset <= 0} {
        error "pn from edges: offset '$offset' is not a positive frequency"
    }
    if {![string is double -strict $span] || $span <= 1} {
        error "pn from edges: span '$span' must be above 1"
    }

    # take the periods and their mean
    set periods [edge_periods $edges 3 "pn from edges"]
    set carrier [expr {1.0 / [mean $periods]}]
    if {$offset * $span >= 0.5 * $carrier} {
        error "pn from edges: the band reaches past half the carrier"
    }

    # size the segments so that the bins lie a quarter of the offset apart
    set length [expr {int(round(4.0 * $carrier / $offset))}]
    set step [expr {$length / 2}]
    set segments [expr {([llength $periods] - $length) / $step + 1}]
    if {[llength $periods] < $length || $segments < 4} {
        error "pn from edges: [llength $edges] edges give fewer than 4 segments of $length periods"
    }
    set first [expr {int(ceil($length * $offset / $span / $carrier))}]
    set last [expr {int(floor($length * $offset * $span / $carrier))}]
    set pi [expr {acos(-1)}]
    set window {}
    set windowPower 0.0
    for {set n 0} {$n < $length} {incr n} {
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $length)}]
        lappend window $w
        set windowPower [expr {$windowPower + $w * $w}]
    }

    # sum the bin powers of every segment (Goertzel)
    set total 0.0
    for {set s 0} {$s < $segments} {incr s} {
        set segment [lrange $periods [expr {$s * $step}] [expr {$s * $step + $length - 1}]]
        set average [mean $segment]
        set weighted [lmap p $segment w $window {expr {($p - $average) * $w}}]
        for {set k $first} {$k <= $last} {incr k} {
            set coefficient [expr {2.0 * cos(2.0 * $pi * $k / $length)}]
            set s1 0.0
            set s2 0.0
            foreach x $weighted {
                set s0 [expr {$x + $coefficient * $s1 - $s2}]
                set s2 $s1
                set s1 $s0
            }
            set total [expr {$total + $s1 * $s1 + $s2 * $s2 - $coefficient * $s1 * $s2}]
        }
    }

    # one-sided density of the deviations in s^2/Hz, sampled once a period
    set density [expr {2.0 * $total / ($segments * ($last - $first + 1) * $carrier * $windowPower)}]
    if {$density <= 0} {
        error "pn from edges: the edges carry no jitter"
    }

    # L = S_phi/2, S_phi = (2 pi f0)^2 S_x, S_x = S_d/(2 sin(pi f/f0))^2 because d[n] = x[n+1] - x[n]
    set convert [expr {0.5 * pow(2.0 * $pi * $carrier, 2) / pow(2.0 * sin($pi * $offset / $carrier), 2)}]
    return [dbc [expr {$convert * $density}]]
}

# Solve a square linear system by elimination with partial pivoting
proc ::cartune::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {set scale [expr {max($scale, abs($value))}]}
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            error "solve: the system is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Frequency deviation at a supply ripple from rising-edge times
#
# Each period's frequency sits at its midpoint and is fitted to
# a + b t + c sin(w t) + d cos(w t), so a slow drift is not read as
# deviation. Give the times on the ripple source's own clock, whose sine
# starts at t = 0, because the phase is taken against that sine (0 degrees
# when the frequency rises with the supply, 180 when it falls). The dict
# returned holds mean, deviation (peak) and residual (rms) in Hz, drift in
# Hz/s and phase in degrees.
proc ::cartune::ripple_fit {edges rippleFrequency} {
    if {![string is double -strict $rippleFrequency] || $rippleFrequency <= 0} {
        error "ripple fit: '$rippleFrequency' is not a ripple frequency"
    }

    # take each period's frequency at its midpoint
    set midpoints {}
    set frequencies {}
    foreach a [lrange $edges 0 end-1] period [edge_periods $edges 6 "ripple fit"] {
        lappend midpoints [expr {$a + 0.5 * $period}]
        lappend frequencies [expr {1.0 / $period}]
    }
    set first [lindex $edges 0]
    set window [expr {[lindex $edges end] - $first}]
    if {$window * $rippleFrequency < 1.0} {
        error [format "ripple fit: %d edges span %.4g s, less than one ripple period of %.4g s" \
            [llength $edges] $window [expr {1.0 / $rippleFrequency}]]
    }
    set mean [expr {([llength $edges] - 1) / $window}]
    if {$rippleFrequency > 0.25 * $mean} {
        error "ripple fit: a ripple at $rippleFrequency Hz is too fast for a clock at $mean Hz"
    }

    # build the normal equations on a time scaled to the window
    set center [expr {$first + 0.5 * $window}]
    set half [expr {0.5 * $window}]
    set omega [expr {2.0 * acos(-1) * $rippleFrequency}]
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set vector [lrepeat 4 0.0]
    foreach t $midpoints f $frequencies {
        set basis [list 1.0 [expr {($t - $center) / $half}] [expr {sin($omega * $t)}] [expr {cos($omega * $t)}]]
        for {set i 0} {$i < 4} {incr i} {
            set x [lindex $basis $i]
            lset vector $i [expr {[lindex $vector $i] + $x * ($f - $mean)}]
            for {set j 0} {$j < 4} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $x * [lindex $basis $j]}]
            }
        }
    }
    lassign [solve $matrix $vector] offset slope sine cosine

    # sum the residual of the fit
    set squares 0.0
    foreach t $midpoints f $frequencies {
        set model [expr {$mean + $offset + $slope * ($t - $center) / $half
            + $sine * sin($omega * $t) + $cosine * cos($omega * $t)}]
        set squares [expr {$squares + ($f - $model) ** 2}]
    }

    # undo the averaging of the sine over one clock period
    set angle [expr {acos(-1) * $rippleFrequency / $mean}]
    set deviation [expr {hypot($sine, $cosine) * $angle / sin($angle)}]

    # a phase of exactly -180 degrees reads as 180
    set phase [expr {atan2($cosine, $sine) * 180.0 / acos(-1)}]
    if {$phase <= -180.0} {
        set phase [expr {$phase + 360.0}]
    }
    return [dict create mean $mean deviation $deviation phase $phase \
        drift [expr {$slope / $half}] residual [expr {sqrt($squares / [llength $frequencies])}]]
}

# Group netlist lines into records, each a first line and its '+' lines
proc ::cartune::spice_records {lines path} {
    set records {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "+"} {
            if {![llength $records]} {
                error "$path:$number: continuation line with nothing before it"
            }
            set last [lindex $records end]
            set previous [string trim [lindex [dict get $last lines] end]]
            if {$previous eq "" || [string index $previous 0] eq "*"} {
                error "$path:$number: continuation line after a comment or blank line"
            }
            dict lappend last lines $line
            lset records end $last
            continue
        }
        lappend records [dict create number $number lines [list $line]]
    }
    return $records
}

# Text of one record, its continuation lines joined
proc ::cartune::record_text {record} {
    set text ""
    foreach line [dict get $record lines] {
        if {[string index $line 0] eq "+"} {
            set line [string range $line 1 end]
        }
        append text " " [string trimright $line \r]
    }
    return [string trim $text]
}

# Devices under one instance, each a dict of name, model and terminal nodes
#
# The instance is a deck's line (xdut n1 n2 ... cell). An X line whose
# subcircuit the netlist defines is expanded, and any other X line is a
# device of the kit. Lines of other kinds are the extraction's wiring
# capacitors and are left out. Nodes are named as ngspice flattens them
# (xdut.x1.net), with the instance's own nodes as given and 0 as ground.
proc ::cartune::spice_devices {text instance} {
    set ports {}
    set lines {}
    set current ""
    foreach record [spice_records [split $text \n] netlist] {
        set line [string tolower [record_text $record]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub -all {\s*=\s*} $line = line
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            .subckt {
                if {$current ne ""} {
                    error "netlist: .subckt [lindex $fields 1] opens inside $current"
                }
                set current [lindex $fields 1]
                dict set ports $current {}
                dict set lines $current {}
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] >= 0 || $field eq "params:"} break
                    dict lappend ports $current $field
                }
            }
            .ends {
                if {$current eq ""} {
                    error "netlist: .ends without .subckt"
                }
                set current ""
            }
            default {
                if {$current ne "" && [string index [lindex $fields 0] 0] eq "x"} {
                    dict lappend lines $current $fields
                }
            }
        }
    }
    if {$current ne ""} {
        error "netlist: .subckt $current has no .ends"
    }
    set cells [dict create ports $ports lines $lines]

    set fields [regexp -all -inline {\S+} [string tolower $instance]]
    if {[llength $fields] < 3} {
        error "netlist: '$instance' is not an instance line"
    }
    set devices {}
    expand_cell $cells [lindex $fields 0] [lindex $fields end] [lrange $fields 1 end-1] devices
    if {[llength $devices] == 0} {
        error "netlist: [lindex $fields end] holds no device"
    }
    return $devices
}

# Expand one instance of a subcircuit into the devices list of the caller
proc ::cartune::expand_cell {cells path cell nodes devicesName} {
    upvar 1 $devicesName devices
    if {![dict exists $cells ports $cell]} {
        error "netlist: no subcircuit $cell for $path"
    }
    set ports [dict get $cells ports $cell]
    if {[llength $ports] != [llength $nodes]} {
        error "netlist: $path gives [llength $nodes] nodes to $cell, which has [llength $ports] ports"
    }
    set map [dict create 0 0]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    foreach fields [dict get $cells lines $cell] {
        set terminals {}
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} break
            lappend terminals $field
        }
        if {[llength $terminals] < 3} {
            error "netlist: '[join $fields]' in $cell has fewer than two nodes"
        }
        set model [lindex $terminals end]
        set named {}
        foreach node [lrange $terminals 0 end-1] {
            lappend named [expr {[dict exists $map $node] ? [dict get $map $node] : "$path.$node"}]
        }
        set name "$path.[lindex $fields 0]"
        if {[dict exists $cells ports $model]} {
            expand_cell $cells $name $model $named devices
        } else {
            lappend devices [dict create name $name model $model nodes $named]
        }
    }
}

# Names and values of an ngspice raw file of real values, ASCII or binary
#
# The dict returned holds the variable names in order, the point count and
# the values as one list, every variable of a point before the next point.
# Names may hold spaces and repeat, as noise generators do.
proc ::cartune::read_raw_file {path} {
    set data [read_file $path binary]
    set binaryAt [string first "\nBinary:\n" $data]
    set asciiAt [string first "\nValues:\n" $data]
    if {$binaryAt >= 0 && ($asciiAt < 0 || $binaryAt < $asciiAt)} {
        set start $binaryAt
        set body [string range $data [expr {$binaryAt + 9}] end]
    } elseif {$asciiAt >= 0} {
        set start $asciiAt
        set binaryAt -1
        set body [string range $data [expr {$asciiAt + 9}] end]
    } else {
        error "raw file $path: not a raw file (no Values: or Binary: line)"
    }

    # read the header
    set count ""
    set points ""
    set names {}
    set listing 0
    foreach line [split [string range $data 0 [expr {$start - 1}]] \n] {
        if {$listing} {
            set fields [split [string trim $line \t] \t]
            if {[llength $fields] < 2 || [lindex $fields 0] ne [llength $names]} {
                error "raw file $path: garbled variable line '$line'"
            }
            lappend names [lindex $fields 1]
            continue
        }
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            error "raw file $path: flags '[string trim $flags]', only real values are read"
        }
        regexp {^No\. Variables:\s*(\d+)} $line -> count
        regexp {^No\. Points:\s*(\d+)} $line -> points
        if {$line eq "Variables:"} {
            set listing 1
        }
    }
    if {$count eq "" || $points eq "" || $count != [llength $names] || $count == 0} {
        error "raw file $path: the header lists [llength $names] variables against '$count'"
    }

    # read the values, each ASCII point led by its index
    if {$binaryAt >= 0} {
        if {[string length $body] != 8 * $count * $points} {
            error "raw file $path: [string length $body] bytes of values, expected [expr {8 * $count * $points}]"
        }
        binary scan $body q* values
    } else {
        set words [regexp -all -inline {\S+} $body]
        if {[llength $words] != ($count + 1) * $points} {
            error "raw file $path: $count variables over $points points but [expr {[llength $words] - $points}] values"
        }
        set values {}
        set index 0
        foreach word $words {
            if {$index % ($count + 1) == 0} {
                if {$word ne $index / ($count + 1)} {
                    error "raw file $path: '$word' where point [expr {$index / ($count + 1)}] begins"
                }
            } elseif {![string is double -strict $word]} {
                error "raw file $path: '$word' is not a number"
            } else {
                lappend values $word
            }
            incr index
        }
    }
    return [dict create names $names points $points values $values]
}

# Vectors of an ngspice raw file, by name
proc ::cartune::read_raw {path} {
    set raw [read_raw_file $path]
    set names [dict get $raw names]
    set values [dict get $raw values]
    set count [llength $names]
    set result {}
    set index 0
    foreach name $names {
        if {[dict exists $result $name]} {
            error "raw file $path: variable $name comes twice"
        }
        set column {}
        for {set k $index} {$k < [llength $values]} {incr k $count} {
            lappend column [lindex $values $k]
        }
        dict set result $name $column
        incr index
    }
    return $result
}

# Largest voltage between two terminals of any device, from a time on
#
# The waves are a dict of vectors as read_raw gives them, with time and
# v(node) for every node but ground. The dict returned holds volts, the
# device, its model, the two nodes and the time of the peak.
proc ::cartune::terminal_peak {devices waves start} {
    if {![dict exists $waves time]} {
        error "terminal peak: the waves have no time"
    }
    set kept {}
    set index 0
    foreach t [dict get $waves time] {
        if {$t >= $start} {
            lappend kept $index
        }
        incr index
    }
    if {[llength $kept] < 2} {
        error "terminal peak: fewer than two points from $start s on"
    }
    set times [lmap k $kept {lindex [dict get $waves time] $k}]

    # take each node's samples once
    set samples [dict create 0 [lrepeat [llength $kept] 0.0]]
    foreach device $devices {
        foreach node [dict get $device nodes] {
            if {[dict exists $samples $node]} continue
            if {![dict exists $waves v($node)]} {
                error "terminal peak: no wave for node $node of [dict get $device name]"
            }
            set wave [dict get $waves v($node)]
            dict set samples $node [lmap k $kept {lindex $wave $k}]
        }
    }

    # take each pair of nodes once, keeping the first device at the peak
    set best [dict create volts -1.0]
    set pairs [dict create]
    foreach device $devices {
        set nodes [lsort -unique [dict get $device nodes]]
        foreach a $nodes {
            foreach b $nodes {
                if {[string compare $a $b] >= 0} continue
                if {![dict exists $pairs $a,$b]} {
                    set peak 0.0
                    set when [lindex $times 0]
                    foreach x [dict get $samples $a] y [dict get $samples $b] t $times {
                        if {abs($x - $y) > $peak} {
                            set peak [expr {abs($x - $y)}]
                            set when $t
                        }
                    }
                    dict set pairs $a,$b [list $peak $when]
                }
                lassign [dict get $pairs $a,$b] peak when
                if {$peak > [dict get $best volts]} {
                    set best [dict create volts $peak device [dict get $device name] \
                        model [dict get $device model] nodes [list $a $b] time $when]
                }
            }
        }
    }
    if {[dict get $best volts] < 0} {
        error "terminal peak: no device has two distinct nodes"
    }
    return $best
}
