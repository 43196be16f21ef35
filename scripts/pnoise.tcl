# cartune phase-noise estimate

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

set offset 1e6
set phaseCount 32

# Injections are six cycles apart, and each phase shift is read over the
# three cycles before the next one, so the rail (time constant near 1.5 ns at
# tt) has recovered for about three time constants. Eight and four cycles
# gave the same ISF within 0.03 and the same estimate within 0.01 dB at tt.
set spacing 6
set window 3
set chargeShare 0.01
set holders {tap xring.n2 xring.n3 xring.n4 xring.n5 xring.vrail}
set injectionStep 10p

# The injection runs and the frozen-point noise are split into decks of a
# share of the phases each, so that they run side by side. Keep the injection
# runs short: one run of all 32 injections read a different rail ISF from
# phase 15 on, likely because the period still drifts after the ring's kick.
set injectionParts 2
set frozenParts 4

proc say {text} {
    puts "pnoise: $text"
    flush stdout
}

# Write a deck around the macro and return its path
proc deck {name title body} {
    global header netlist folder
    set path [file join $folder $name.sp]
    ::cartune::write_file $path [::cartune::compose $title $header $netlist "[::cartune::surroundings]\n$body"]
    return $path
}

# Frequencies of several band and vct points, one run each
proc frequencies {points} {
    global folder vdd
    set decks {}
    foreach {name band vct} $points {
        lappend decks [deck $name "cartune frequency point" [join [list \
            ".param vct_set=$vct band=$band" \
            ".ic v(xdut.tap)=0" \
            ".control" "save v(clk_out)" "set wr_singlescale" "set wr_vecnames" \
            "tran 50p 40n 15n" "wrdata $name.txt v(clk_out)" ".endc"] \n]]
    }
    ::cartune::run_all $folder $decks [::cartune::jobs]
    set result {}
    foreach {name band vct} $points {
        set wave [::cartune::read_table [file join $folder $name.txt]]
        dict set result $name [::cartune::frequency [::cartune::column $wave time] \
            [::cartune::column $wave v(clk_out)] [expr {0.5 * $vdd}] 20e-9]
    }
    return $result
}

# Band and vct for 500 MHz, found by the op500 deck's own search
proc search {} {
    global header netlist folder
    set path [file join $folder search.sp]
    ::cartune::write_file $path [::cartune::compose "cartune search for 500 MHz" \
        $header $netlist [::cartune::deck_body op500]]
    set figures [::cartune::figures [::cartune::ngspice $folder $path]]
    foreach name {band_500 vct_500_v f_500_mhz} {
        if {![dict exists $figures $name]} {
            error "search: the op500 deck printed no $name"
        }
    }
    set band [expr {round([dict get $figures band_500])}]
    set vct [dict get $figures vct_500_v]
    say [format "op500 search: band %d, vct %.4f V, %.3f MHz" $band $vct [dict get $figures f_500_mhz]]
    return [list $band $vct]
}

# One period of every held node from an undisturbed run
proc reference {band vct} {
    global folder holders phaseCount
    set probes [lmap node $holders {format v(xdut.%s) $node}]
    set path [deck reference "cartune phase-noise reference" [join [list \
        ".param vct_set=$vct band=$band" \
        ".ic v(xdut.tap)=0" \
        ".control" "save [join $probes] i(vmacro)" "set wr_singlescale" "set wr_vecnames" \
        "tran 5p 60n 30n" "wrdata reference.txt [join $probes] i(vmacro)" ".endc"] \n]]
    ::cartune::ngspice $folder $path
    set wave [::cartune::read_table [file join $folder reference.txt]]
    set times [::cartune::column $wave time]
    set tap [::cartune::column $wave v(xdut.tap)]
    set middle [expr {0.5 * ([::cartune::worst_max $tap] + [::cartune::worst_min $tap])}]
    set edges [::cartune::after_time [::cartune::crossings $times $tap $middle rise] 40e-9]
    set period [::cartune::mean [::cartune::periods $times $tap $middle 32e-9]]
    set start [lindex $edges 0]

    # delay of each node behind node 1, as a share of the period
    set delays {}
    foreach node $holders {
        set values [::cartune::column $wave v(xdut.$node)]
        set level [expr {0.5 * ([::cartune::worst_max $values] + [::cartune::worst_min $values])}]
        set first [lindex [::cartune::after_time [::cartune::crossings $times $values $level rise] $start] 0]
        lappend delays [expr {fmod(($first - $start) / $period, 1.0)}]
    }

    # held values at each phase
    set samples {}
    for {set k 0} {$k < $phaseCount} {incr k} {
        set instant [expr {$start + $k * $period / $phaseCount}]
        set row {}
        foreach node $holders {
            lappend row [::cartune::sample_at $times [::cartune::column $wave v(xdut.$node)] $instant]
        }
        lappend samples $row
    }
    set current [expr {-[::cartune::mean [::cartune::column $wave i(vmacro)]]}]
    return [dict create period $period start $start middle $middle delays $delays \
        samples $samples current $current]
}

# Decks that inject +charge and -charge into one node, each deck a share of the phases
proc injection_decks {band vct node reference charge} {
    global phaseCount spacing injectionStep injectionParts
    set period [dict get $reference period]
    set start [dict get $reference start]
    set slots [expr {$phaseCount / $injectionParts}]
    set stop [expr {$start + (2 + $slots * $spacing) * $period}]
    set decks {}
    for {set part 0} {$part < $injectionParts} {incr part} {
        foreach sign {plus minus} polarity {1 -1} {
            set points {0 0}
            set peak [expr {$polarity * 2.0 * $charge / 20e-12}]
            for {set slot 0} {$slot < $slots} {incr slot} {
                set k [expr {$part * $slots + $slot}]
                set base [expr {$start + (1 + $slot * $spacing) * $period + $k * $period / $phaseCount}]
                lappend points [format %.6e $base] 0 [format %.6e [expr {$base + 10e-12}]] $peak \
                    [format %.6e [expr {$base + 20e-12}]] 0
            }
            set name isf_${node}_${sign}_$part
            lappend decks [deck $name "cartune ISF injection" [join [list \
                ".param vct_set=$vct band=$band" \
                ".ic v(xdut.tap)=0" \
                "iinject 0 xdut.$node pwl([join $points])" \
                ".control" "save v(xdut.tap)" "set wr_singlescale" "set wr_vecnames" \
                "tran $injectionStep [format %.6e $stop] 30n" "wrdata $name.txt v(xdut.tap)" ".endc"] \n]]
        }
    }
    return $decks
}

# ISF of one node from the phase that each injection leaves behind
proc isf {node reference charge chargeMax} {
    global folder phaseCount spacing window injectionParts
    set period [dict get $reference period]
    set start [dict get $reference start]
    set middle [dict get $reference middle]
    set slots [expr {$phaseCount / $injectionParts}]
    set gammas {}
    set phases {}
    for {set part 0} {$part < $injectionParts} {incr part} {
        set edges {}
        foreach sign {plus minus} {
            set wave [::cartune::read_table [file join $folder isf_${node}_${sign}_$part.txt]]
            dict set edges $sign [::cartune::crossings [::cartune::column $wave time] \
                [::cartune::column $wave v(xdut.tap)] $middle rise]
        }

        # offset of the two runs before each injection and after the last
        set offsets {}
        for {set slot 0} {$slot <= $slots} {incr slot} {
            set base [expr {$start + (1 + $slot * $spacing) * $period}]
            lappend offsets [::cartune::edge_offset [dict get $edges plus] [dict get $edges minus] \
                [expr {$base - ($window + 0.5) * $period}] [expr {$base - 0.5 * $period}]]
        }

        # each injection's own phase, from the edges of the two runs around it
        set slot 0
        foreach before [lrange $offsets 0 end-1] after [lrange $offsets 1 end] {
            set k [expr {$part * $slots + $slot}]
            set shift [expr {2.0 * acos(-1) * ($after - $before) / $period}]
            lappend gammas [::cartune::isf $shift [expr {2.0 * $charge}] $chargeMax]
            set instant [expr {$start + (1 + $slot * $spacing) * $period + $k * $period / $phaseCount + 10e-12}]
            # average on the circle, because the two runs can straddle an edge
            lappend phases [::cartune::phase_mean [list \
                [::cartune::phase_of [dict get $edges plus] $instant] \
                [::cartune::phase_of [dict get $edges minus] $instant]]]
            incr slot
        }
    }
    return [::cartune::resample $phases $gammas $phaseCount]
}

# Frozen-point noise with every ring node and the rail held, a share of the phases a deck
proc frozen_noise {band vct reference} {
    global folder holders offset phaseCount frozenParts
    set slots [expr {$phaseCount / $frozenParts}]
    set decks {}
    for {set part 0} {$part < $frozenParts} {incr part} {
        set first [expr {$part * $slots}]
        set lines [list ".param vct_set=$vct band=$band" "vvct_ac vct_ac 0 dc 0 ac 1"]
        set index 0
        foreach node $holders value [lindex [dict get $reference samples] $first] {
            incr index
            lappend lines "vhold$index xdut.$node 0 dc $value" "hsense$index sense$index 0 vhold$index 1"
        }

        # With the ring held off balance, plain Newton and gmin stepping fail at
        # nearly every phase, so each operating point starts with source stepping.
        lappend lines ".control" "optran 0 0 1 100n 10u 0" "set filetype=ascii"
        for {set k $first} {$k < $first + $slots} {incr k} {
            set index 0
            foreach value [lindex [dict get $reference samples] $k] {
                incr index
                lappend lines "alter vhold$index dc = $value"
            }
            for {set h 1} {$h <= [llength $holders]} {incr h} {
                lappend lines "noise v(sense$h) vvct lin 1 $offset $offset 1" \
                    "write noise_${k}_$h.raw" "destroy all"
            }
            lappend lines "noise v(vct) vvct lin 1 $offset $offset 1" "write noise_${k}_vct.raw" "destroy all"
        }
        lappend lines ".endc"
        set path [deck frozen_$part "cartune frozen-point noise" [join $lines \n]]

        # the AC input must sit on vvct itself
        set text [::cartune::read_file $path]
        regsub {vvct vct_src 0 \{vct_set\}} $text {vvct vct_src 0 dc {vct_set} ac 1} text
        ::cartune::write_file $path $text
        lappend decks $path
    }
    say "frozen-point .noise at $phaseCount phases, [llength $holders] held nodes, $frozenParts decks"
    ::cartune::run_all $folder $decks [::cartune::jobs]
}

# Which noise path a device belongs to
proc path_of {device holdersTouched} {
    if {[string match *.xdut.xbias.* $device]} {return bias}
    if {[string match *.xdut.xbuf.* $device]} {return buffer}
    if {[string match *.xdut.xring.* $device]} {
        if {$holdersTouched eq {6}} {return source}
        return ring
    }
    return bench
}

proc main {} {
    global header netlist folder vdd offset phaseCount holders chargeShare
    lassign [::cartune::run_files] header netlist folder vdd
    say "estimate from the impulse sensitivity function and frozen-point .noise, not a periodic noise analysis"

    lassign [search] band vct
    set reference [reference $band $vct]
    set period [dict get $reference period]
    set frequency [expr {1.0 / $period}]
    set power [expr {1e3 * $vdd * [dict get $reference current]}]

    # charge scale, which cancels in the result
    set chargeMax [expr {[dict get $reference current] / (5.0 * $frequency)}]
    set charge [expr {$chargeShare * $chargeMax}]
    say [format "f0 %.3f MHz, q_max %.3g C, injected %.3g C" [expr {$frequency / 1e6}] $chargeMax $charge]

    say "injecting into node 1 and into vrail at $phaseCount phases"
    set decks [concat [injection_decks $band $vct tap $reference $charge] \
        [injection_decks $band $vct xring.vrail $reference $charge]]
    ::cartune::run_all $folder $decks [::cartune::jobs]
    set gammaNode [isf tap $reference $charge $chargeMax]
    set gammaRail [isf xring.vrail $reference $charge $chargeMax]
    set isfLines [list "phase,gamma_node1,gamma_rail"]
    set k 0
    foreach g $gammaNode r $gammaRail {
        lappend isfLines [format "%d,%.5f,%.5f" $k $g $r]
        incr k
    }
    ::cartune::write_file [file join $folder isf.csv] [join $isfLines \n]\n

    # every node's ISF is node 1's, delayed by its place in the ring
    set gammas {}
    foreach delay [lrange [dict get $reference delays] 0 4] {
        lappend gammas [::cartune::periodic_delay $gammaNode $delay]
    }
    lappend gammas $gammaRail

    frozen_noise $band $vct $reference

    # collect each device's noise into every holder at every phase
    set contributions {}
    for {set k 0} {$k < $phaseCount} {incr k} {
        for {set h 1} {$h <= [llength $holders]} {incr h} {
            dict for {device pair} [::cartune::read_noise_raw [file join $folder noise_${k}_$h.raw]] {
                dict set contributions $device $h $k $pair
            }
        }
    }

    # weight each device by the ISF difference of the held nodes it reaches
    set paths {ring 0.0 source 0.0 bias 0.0 buffer 0.0 bench 0.0}
    dict for {device byHolder} $contributions {
        set largest 0.0
        dict for {h byPhase} $byHolder {
            dict for {k pair} $byPhase {
                set largest [expr {max($largest, [lindex $pair 0])}]
            }
        }
        if {$largest <= 0} continue
        set touched {}
        dict for {h byPhase} $byHolder {
            set most 0.0
            dict for {k pair} $byPhase {set most [expr {max($most, [lindex $pair 0])}]}
            if {$most >= 1e-3 * $largest} {lappend touched $h}
        }
        set touched [lsort -integer $touched]
        set effective {}
        set white {}
        set flicker {}
        for {set k 0} {$k < $phaseCount} {incr k} {
            set first [lindex $touched 0]
            set gamma [lindex $gammas [expr {$first - 1}] $k]
            set total [lindex [dict get $byHolder $first $k] 0]
            set part [lindex [dict get $byHolder $first $k] 1]
            if {[llength $touched] >= 2} {
                set second [lindex $touched 1]
                set gamma [expr {$gamma - [lindex $gammas [expr {$second - 1}] $k]}]
            }
            lappend effective $gamma
            lappend white [expr {max(0.0, $total - $part)}]
            lappend flicker $part
        }
        set path [path_of $device $touched]
        set linear [::cartune::pn_source $effective $white $flicker $chargeMax $offset]
        dict set paths $path [expr {[dict get $paths $path] + $linear}]
    }

    # control-voltage path through the tuning gain
    set step 0.02
    set gain [frequencies [list kvco_low $band [expr {$vct - $step}] kvco_high $band [expr {$vct + $step}]]]
    set kvco [expr {([dict get $gain kvco_high] - [dict get $gain kvco_low]) / (2 * $step)}]
    set densities {}
    for {set k 0} {$k < $phaseCount} {incr k} {
        set total 0.0
        dict for {device pair} [::cartune::read_noise_raw [file join $folder noise_${k}_vct.raw]] {
            if {![string match *.xdut.* $device]} continue
            set total [expr {$total + [lindex $pair 0]}]
        }
        lappend densities $total
    }
    dict set paths vct [::cartune::pn_tuning $kvco [::cartune::mean $densities] $offset]

    set total 0.0
    foreach path {ring source bias buffer vct} {
        set total [expr {$total + [dict get $paths $path]}]
    }
    set noise [::cartune::dbc $total]
    foreach path {ring source bias buffer vct bench} {
        set value [dict get $paths $path]
        if {$value > 0} {
            puts [format "pn_%s_dbc = %.3f" $path [::cartune::dbc $value]]
        } else {
            say "$path path adds nothing"
        }
    }
    say [format "band %d, vct %.4f V, Kvco %.1f MHz/V" $band $vct [expr {$kvco / 1e6}]]
    say "the bench-side drivers and loads (pn_bench_dbc) are not counted in the total"
    puts [format "f0_mhz = %.4f" [expr {$frequency / 1e6}]]
    puts [format "power_mw = %.5f" $power]
    puts [format "kvco_mhz_per_v = %.3f" [expr {$kvco / 1e6}]]
    puts [format "pn_1mhz_dbc = %.3f" $noise]
    puts [format "fom_dbc = %.3f" [::cartune::fom $noise $frequency $offset $power]]
}

if {[catch {main} message]} {
    puts stderr "pnoise: $message"
    exit 1
}
