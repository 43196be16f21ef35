# Figures from the waves a deck wrote

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

# Read the supply back from the corner's parameters
proc supply {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    return $::env(SIGNOFF_VDD)
}

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Whole macro: frequency, swing and duty between 30 and 80 ns
proc post_sim {} {
    set table [::cartune::read_table [file join [folder] sim_wave.txt]]
    set times [::cartune::column $table time]
    set clock [::cartune::column $table v(clk_out)]
    set vdd [supply]
    set window {}
    set values {}
    foreach t $times v $clock {
        if {$t <= 80e-9} {
            lappend window $t
            lappend values $v
        }
    }
    set started 0
    if {![catch {::cartune::frequency $window $values [expr {0.5 * $vdd}] 30e-9} frequency]} {
        set swing [::cartune::swing $window $values $vdd 30e-9]
        set started [expr {$swing >= 90.0}]
        report freq_mhz [expr {$frequency / 1e6}]
        report swing_pct $swing
        report duty_pct [::cartune::duty $window $values [expr {0.5 * $vdd}] 30e-9]
        report rise_ps [expr {[::cartune::transition $window $values $vdd rise 30e-9] / 1e-12}]
        report fall_ps [expr {[::cartune::transition $window $values $vdd fall 30e-9] / 1e-12}]
    } else {
        puts "no oscillation: $frequency"
    }
    report started $started
}

# Start-up: full swing and period settling after enable at 50 ns
proc post_startup {} {
    set vdd [supply]
    set middle [expr {0.5 * $vdd}]
    set reference [::cartune::read_table [file join [folder] startup_reference.txt]]
    set referencePeriods [::cartune::periods [::cartune::column $reference time] \
        [::cartune::column $reference v(clk_out)] $middle 20e-9]
    set period [::cartune::mean $referencePeriods]

    set table [::cartune::read_table [file join [folder] startup_wave.txt]]
    set times [::cartune::column $table time]
    set clock [::cartune::column $table v(clk_out)]
    set enable 50e-9
    set longest [expr {1.5 * $period}]
    set stop [lindex $times end]
    report period_ref_ns [expr {$period / 1e-9}]

    # a clock not at full swing or not settled by the end of the run gets
    # the failing figure 999 us, so a short run can never pass by ending early
    if {[catch {::cartune::full_swing_time $times $clock $vdd $enable $longest} swing]} {
        puts [format "post startup: %s by %.2f us, so t_full_swing_us is 999" $swing [expr {$stop / 1e-6}]]
        report t_full_swing_us 999
    } else {
        report t_full_swing_us [expr {$swing / 1e-6}]
    }
    # the first high pulse after enable must be a clock cycle, not a level
    # held until the ring runs, which a counter would take for an extra edge
    if {[catch {::cartune::first_pulse $times $clock $middle $enable} pulse]} {
        puts "post startup: $pulse, so t_first_rise_us and first_high_ns are 999"
        report t_first_rise_us 999
        report first_high_ns 999
    } else {
        lassign $pulse rise width
        report t_first_rise_us [expr {($rise - $enable) / 1e-6}]
        report first_high_ns [expr {$width / 1e-9}]
    }
    set edges [::cartune::crossings $times $clock $middle rise]
    if {[catch {::cartune::settle_time $edges $period 0.02 $enable} settle]} {
        puts [format "post startup: %s by %.2f us, so t_settle_us is 999" $settle [expr {$stop / 1e-6}]]
        report t_settle_us 999
    } else {
        report t_settle_us [expr {$settle / 1e-6}]
    }
}

# Settling of the bias's copy of the ring source, from enable
# The copy's final value is its value at the end of the run, and a copy that
# has not stayed within 2 % of it since enable fails with 999.
proc post_bias_copy {} {
    set table [::cartune::read_table [file join [folder] bias_copy_wave.txt]]
    set times [::cartune::column $table time]
    set copy [::cartune::column $table i(vring)]
    set enable 0.2e-6
    set final [lindex $copy end]
    if {$final <= 0} {
        puts "post bias_copy: the copy ends at $final A, so t_settle_us is 999"
        report t_settle_us 999
    } elseif {[catch {::cartune::settle_after $times $copy $final 0.02 $enable} settle]} {
        puts "post bias_copy: $settle, so t_settle_us is 999"
        report t_settle_us 999
    } else {
        report t_settle_us [expr {$settle / 1e-6}]
    }
    report i_peak_ua [expr {1e6 * [::tcl::mathfunc::max {*}$copy]}]
}

# Frequency deviation from the supply ripple, after the settling time
proc post_ripple {} {
    set setup [::cartune::read_table [file join [folder] ripple_setup.txt]]
    foreach name {ripple_amp ripple_freq settle} {
        set values [::cartune::column $setup $name]
        if {[llength $values] != 1} {
            error "ripple_setup.txt holds [llength $values] values of $name, not one"
        }
        set $name [lindex $values 0]
    }
    if {$ripple_amp <= 0 || $ripple_freq <= 0} {
        error "the deck applied no ripple (amplitude $ripple_amp V at $ripple_freq Hz)"
    }

    # fit the rising edges at half the supply
    set table [::cartune::read_table [file join [folder] ripple_wave.txt]]
    set times [::cartune::column $table time]
    set clock [::cartune::column $table v(clk_out)]
    set edges [::cartune::after_time [::cartune::crossings $times $clock [expr {0.5 * [supply]}] rise] $settle]
    set fit [::cartune::ripple_fit $edges $ripple_freq]

    set mean [dict get $fit mean]
    set deviation [dict get $fit deviation]
    set window [expr {[lindex $edges end] - [lindex $edges 0]}]
    puts [format "post ripple: %d edges over %.4g us, drift %.4g kHz across them, residual %.4g kHz rms" \
        [llength $edges] [expr {$window / 1e-6}] [expr {[dict get $fit drift] * $window / 1e3}] \
        [expr {[dict get $fit residual] / 1e3}]]
    report f0_mhz [expr {$mean / 1e6}]
    report dev_khz [expr {$deviation / 1e3}]
    report ripple_pct_per_v [expr {100.0 * $deviation / $mean / $ripple_amp}]
    report ripple_phase_deg [dict get $fit phase]
}

# The short start-up deck writes the same waves
proc post_startup_short {} {
    post_startup
}

# Whole drawn macro: largest voltage across two terminals of any device
proc post_macro_op500 {} {
    if {![info exists ::env(SIGNOFF_NETLIST)]} {
        error "SIGNOFF_NETLIST is not set"
    }
    set instance ""
    foreach line [split [::cartune::read_file benches/fixture.spice] \n] {
        if {[regexp -nocase {^\s*xdut\s} $line]} {
            set instance $line
        }
    }
    if {$instance eq ""} {
        error "benches/fixture.spice has no xdut line"
    }
    set devices [::cartune::spice_devices [::cartune::read_file $::env(SIGNOFF_NETLIST)] $instance]
    set waves [::cartune::read_raw [file join [folder] terminals.raw]]
    set peak [::cartune::terminal_peak $devices $waves 20e-9]
    puts [format "post macro_op500: %d devices, largest %.4g V between %s and %s of %s (%s) at %.3f ns" \
        [llength $devices] [dict get $peak volts] {*}[dict get $peak nodes] [dict get $peak device] \
        [dict get $peak model] [expr {[dict get $peak time] / 1e-9}]]
    report terminal_max_v [dict get $peak volts]
}

set bench [lindex $argv 0]
if {[info procs post_$bench] eq ""} {
    puts stderr "post: unknown bench '$bench'"
    exit 2
}
if {[catch {post_$bench} message]} {
    puts stderr "post $bench: $message"
    exit 1
}
