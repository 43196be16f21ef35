# cartune model fit

package require math::linearalgebra
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

# Read the tuning table into {band vct hertz} points
proc read_tune {path} {
    set table [::cartune::read_csv $path]
    set header [dict keys $table]
    if {[lindex $header 0] ne "band"} {
        error "$path: the header does not begin with band"
    }
    set controls {}
    foreach name [lrange $header 1 end] {
        if {![regexp {^vct_(\S+)$} $name -> vct] || ![string is double -strict $vct]} {
            error "$path: column '$name' is not vct_ and a voltage"
        }
        lappend controls $name $vct
    }
    if {[llength $controls] < 10} {
        error "$path: [expr {[llength $controls] / 2}] vct columns, 5 needed"
    }

    # every row a new band code, every cell a frequency in MHz
    set points {}
    set bands {}
    set row 1
    foreach band [dict get $table band] {
        incr row
        if {![string is integer -strict $band] || $band < 0 || $band > 7 || $band in $bands} {
            error "$path: row $row: '$band' is not a new band code from 0 to 7"
        }
        lappend bands $band
        foreach {name vct} $controls {
            set value [lindex [dict get $table $name] [expr {$row - 2}]]
            if {$value <= 0} {
                error "$path: row $row: '$value' is not a frequency"
            }
            lappend points [list $band $vct [expr {$value * 1e6}]]
        }
    }
    if {[llength $bands] < 2} {
        error "$path: [llength $bands] bands, 2 needed"
    }
    return [list [llength $bands] [expr {[llength $controls] / 2}] $points]
}

# Read one 'name = number' figure of a log
proc read_figure {path name} {
    set figures [::cartune::figures [::cartune::read_file $path]]
    if {![dict exists $figures $name]} {
        error "$path: no figure $name"
    }
    set value [dict get $figures $name]

    # Tcl reads nan and inf as doubles, so test them apart
    if {[catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$path: $name = $value is not a finite number"
    }
    return $value
}

# Terms of K/f: C0, the band code, then powers of the depth below the knee
proc terms {band vct knee} {
    set below [expr {$vct < $knee ? $knee - $vct : 0.0}]
    return [list 1.0 $band $below [expr {$below ** 2}] [expr {$below ** 3}]]
}

proc model_at {fit band vct} {
    set capacitance 0.0
    foreach term [terms $band $vct [dict get $fit KNEE]] name {C0 C_UNIT C_VAR1 C_VAR2 C_VAR3} {
        set capacitance [expr {$capacitance + $term * [dict get $fit $name]}]
    }
    return [expr {[dict get $fit K] / $capacitance}]
}

# Fit 1/f, which is linear in the capacitances, for one knee
#
# Each row is scaled by its frequency, so that the least squares weigh the
# relative error. C0 is then set to 1, which makes K the frequency of band 0
# above the knee and every capacitance a share of C0.
proc fit_knee {points knee} {
    set matrix {}
    set ones {}
    foreach point $points {
        lassign $point band vct frequency
        lappend matrix [lmap term [terms $band $vct $knee] {expr {$term * $frequency}}]
        lappend ones 1.0
    }
    set solution [::math::linearalgebra::leastSquaresSVD $matrix $ones]
    set scale [lindex $solution 0]
    if {$scale <= 0} {
        return {}
    }
    set fit [dict create K [expr {1.0 / $scale}] KNEE $knee]
    foreach name {C0 C_UNIT C_VAR1 C_VAR2 C_VAR3} value $solution {
        dict set fit $name [expr {$value / $scale}]
    }
    return $fit
}

# Frequency must fall with the band and never fall with vct over 0 to 0.8 V
proc monotonic {fit} {
    if {[dict get $fit C_UNIT] <= 0} {
        return 0
    }
    for {set band 0} {$band < 8} {incr band} {
        set previous 0.0
        for {set step 0} {$step <= 80} {incr step} {
            set frequency [model_at $fit $band [expr {0.01 * $step}]]
            if {$frequency <= 0 || $frequency < $previous} {
                return 0
            }
            set previous $frequency
        }
    }
    return 1
}

proc worst_residual {fit points} {
    set worst {0.0 0 0}
    foreach point $points {
        lassign $point band vct frequency
        set residual [expr {100.0 * ([model_at $fit $band $vct] / $frequency - 1.0)}]
        if {abs($residual) > abs([lindex $worst 0])} {
            set worst [list $residual $band $vct]
        }
    }
    return $worst
}

# Search the knee from 0.30 to 0.80 V for the smallest largest residual
proc best_fit {points} {
    set best {}
    for {set step 30} {$step <= 80} {incr step} {
        set knee [expr {0.01 * $step}]
        set fit [fit_knee $points $knee]
        if {$fit eq {} || ![monotonic $fit]} {
            continue
        }
        set worst [worst_residual $fit $points]
        if {$best eq {} || abs([lindex $worst 0]) < abs([lindex $best 1 0])} {
            set best [list $fit $worst]
        }
    }
    if {$best eq {}} {
        error "no knee from 0.30 to 0.80 V gives a fit that is monotonic in band and vct"
    }
    return $best
}

# Real literal that keeps a decimal point
proc literal {value} {
    set text [format %.9g $value]
    if {![regexp {[.eE]} $text]} {
        append text .0
    }
    return $text
}

proc params_text {run fit worst figures points} {
    set origin "from $run on [clock format [clock seconds] -format %Y-%m-%d]"
    if {![catch {exec git -C $::cartune::root rev-parse --short HEAD 2>/dev/null} commit]} {
        append origin ", project commit $commit"
    }
    set lines [list "// Generated by scripts/fit_model.tcl $origin" ""]

    lappend lines "// Tuning, f = K / (C0 + C_UNIT * band + C_var(vct)) with capacitances as shares of C0"
    lappend lines "// C_var = C_VAR1 * d + C_VAR2 * d^2 + C_VAR3 * d^3, d = KNEE - vct below the knee and 0 above"
    foreach name {K C0 C_UNIT C_VAR1 C_VAR2 C_VAR3} {
        lappend lines "localparam real $name = [literal [dict get $fit $name]];"
    }
    lappend lines [format "localparam real KNEE = %.2f;" [dict get $fit KNEE]]
    lappend lines ""

    lappend lines "// Phase-noise estimate and start-up time at tt (dBc/Hz, Hz, Hz, s)"
    lappend lines "localparam real L_DBC = [literal [dict get $figures pn]];"
    lappend lines "localparam real L_OFFSET = 1.0e6;"
    lappend lines "localparam real F0 = [literal [dict get $figures f0]];"
    lappend lines "localparam real T_START = [literal [dict get $figures start]];"
    lappend lines ""

    lassign $worst residual band vct
    lappend lines [format "// Table against fit in MHz, largest residual %+.3f %% at band %d, vct %.2f V" $residual $band $vct]
    lappend lines "//   band  vct     table     fit"
    foreach point $points {
        lassign $point band vct frequency
        lappend lines [format "//   %d     %.2f    %.3f   %.3f" $band $vct \
            [expr {$frequency / 1e6}] [expr {[model_at $fit $band $vct] / 1e6}]]
    }
    return [join $lines \n]\n
}

proc main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/fit_model.tcl RUN_FOLDER OUTPUT"
    }
    lassign $arguments run output

    # read the tables and figures of the run
    set table [file join $run tune tt tune.csv]
    lassign [read_tune $table] bandCount controlCount points
    puts "fit_model: $bandCount bands x $controlCount vct points from $table"
    set noiseLog [file join $run pnoise tt command.log]
    dict set figures pn [read_figure $noiseLog pn_1mhz_dbc]
    dict set figures f0 [expr {1e6 * [read_figure $noiseLog f0_mhz]}]
    set startLog [file join $run startup tt post.log]
    dict set figures start [expr {1e-6 * [read_figure $startLog t_full_swing_us]}]
    if {[dict get $figures pn] >= 0 || [dict get $figures f0] <= 0 || [dict get $figures start] <= 0} {
        error "$noiseLog or $startLog: phase noise must be negative, f0 and start-up time positive"
    }

    # fit and report the largest residual
    lassign [best_fit $points] fit worst
    lassign $worst residual band vct
    puts [format "fit_model: K %.2f MHz, C_UNIT %.4f, knee %.2f V" \
        [expr {[dict get $fit K] / 1e6}] [dict get $fit C_UNIT] [dict get $fit KNEE]]
    puts [format "fit_model: largest residual %+.3f %% at band %d, vct %.2f V" $residual $band $vct]
    if {abs($residual) > 1.0} {
        puts "fit_model: note that the residual exceeds 1 %, so the model test of the table points will fail"
    }
    set pn [dict get $figures pn]
    set f0 [dict get $figures f0]
    set sigma [expr {sqrt(pow(10.0, $pn / 10.0) * 1e12 / pow($f0, 3))}]
    puts [format "fit_model: L %.3f dBc/Hz at 1 MHz of %.4f MHz, sigma_T %.4f ps, start-up %.4f us" \
        $pn [expr {$f0 / 1e6}] [expr {$sigma * 1e12}] [expr {[dict get $figures start] * 1e6}]]

    # write through a scratch file so that a failure leaves no output
    set scratch $output.new
    ::cartune::write_file $scratch [params_text $run $fit $worst $figures $points]
    file rename -force $scratch $output
    puts "fit_model: wrote $output"
}

if {[catch {main $argv} message]} {
    puts stderr "fit_model: [lindex [split $message \n] 0]"
    exit 1
}
