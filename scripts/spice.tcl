# ngspice runs for the cartune benches

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::cartune {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable processes {tt ss ff sf fs}
    variable passives {typ bcs wcs}
}

# Check the operating conditions a user may type
proc ::cartune::check_conditions {process temp vdd passive} {
    variable processes
    variable passives
    if {$process ni $processes} {
        error "unknown CORNER '$process' (use one of: $processes)"
    }
    if {![string is double -strict $temp] || $temp < -40 || $temp > 105} {
        error "TEMP '$temp' is outside -40 to 105 C"
    }
    if {![string is double -strict $vdd] || $vdd < 1.08 || $vdd > 1.32} {
        error "VDD '$vdd' is outside 1.08 to 1.32 V"
    }
    if {$passive ni $passives} {
        error "unknown PASSIVES '$passive' (use one of: $passives)"
    }
}

proc ::cartune::check_point {vct band} {
    if {![string is double -strict $vct] || $vct < 0 || $vct > 0.8} {
        error "VCT '$vct' is outside 0 to 0.8 V"
    }
    if {![string is integer -strict $band] || $band < 0 || $band > 7} {
        error "BAND '$band' is not a code from 0 to 7"
    }
}

# Passives follow the process unless given
proc ::cartune::default_passive {process} {
    return [dict get {tt typ ss wcs ff bcs sf typ fs typ} $process]
}

# Model header for one set of conditions
proc ::cartune::header {process temp vdd passive} {
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set resistor [dict get {typ res_typ bcs res_bcs wcs res_wcs} $passive]
    set capacitor [dict get {typ cap_typ bcs cap_bcs wcs cap_wcs} $passive]
    set bipolar [dict get {typ hbt_typ bcs hbt_bcs wcs hbt_wcs} $passive]

    # the kit's diode corners cover only tt, ss and ff; the macro has no diode
    set diode [dict get {tt dio_tt ss dio_ss ff dio_ff sf dio_tt fs dio_tt} $process]
    return [join [list \
        "* $process, $vdd V, $temp C, $passive passives" \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".lib $models/cornerRES.lib $resistor" \
        ".lib $models/cornerCAP.lib $capacitor" \
        ".lib $models/cornerHBT.lib $bipolar" \
        ".lib $models/cornerDIO.lib $diode" \
        ".option seed=1" \
        ".temp $temp" \
        ".param vdd=$vdd"] \n]\n
}

# Write a file in one go
proc ::cartune::write_file {path text {translation auto}} {
    set handle [open $path w]
    fconfigure $handle -translation $translation
    puts -nonewline $handle $text
    close $handle
}

# Simulator start-up file: device models and the include search path
proc ::cartune::spiceinit {folder} {
    variable root
    set osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
    set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice
    set lines [list "set num_threads=1" "set ng_nomodcheck" "set numdgt=10"]
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        lappend lines "osdi $osdi/$model.osdi"
    }
    lappend lines "setcs sourcepath = ( \$sourcepath '$root' '$cells' )"
    write_file [file join $folder .spiceinit] [join $lines \n]\n
}

# Folder of the simulator start-up file: the caller's, or the run folder
proc ::cartune::init_folder {folder} {
    if {[info exists ::env(SPICE_USERINIT_DIR)] && [file exists [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        return $::env(SPICE_USERINIT_DIR)
    }
    return $folder
}

# Run one deck in batch mode and return its output
proc ::cartune::ngspice {folder deck} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    set status [catch {
        exec env SPICE_USERINIT_DIR=[init_folder $folder] ngspice -b $deck >& $log
    } message]
    cd $here
    set output [read_file $log]
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*Error: measure} $line]} continue
        if {[regexp {^\s*Error|Simulation interrupted|no simulations run} $line]} {
            error "ngspice error in $deck: [string trim $line]"
        }
    }
    return $output
}

# Absolute path of a file that a deck includes
proc ::cartune::resolve_include {file} {
    variable root
    if {[file pathtype $file] eq "absolute"} {
        return $file
    }
    set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice
    foreach folder [list $root $cells] {
        if {[file exists [file join $folder $file]]} {
            return [file join $folder $file]
        }
    }
    error "include $file: not found in the project or the standard cells"
}

# Body of a project deck, without its title and end, with absolute includes
proc ::cartune::deck_body {bench} {
    variable root
    set lines [split [read_file [file join $root benches $bench.sp]] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.end\s*$} $line]} continue
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> file]} {
            set line ".include [resolve_include $file]"
        }
        lappend body $line
    }
    return [join $body \n]
}

# Deck text: title, header, cells, body, then parameter overrides
proc ::cartune::compose {title header netlist body {overrides {}}} {
    set text "$title\n.include $header\n.include $netlist\n$body\n"
    if {[llength $overrides]} {
        set pairs {}
        dict for {name value} $overrides {
            lappend pairs "$name=$value"
        }
        append text ".param [join $pairs]\n"
    }
    return "$text.end\n"
}

# Header and cell files of the sign-off run, or of a hand run
proc ::cartune::run_files {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run through signoff or scripts/run.tcl"
        }
    }
    return [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)]
}

# Bench surroundings shared by every generated deck
proc ::cartune::surroundings {} {
    variable root
    set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    return [join [list \
        ".include $root/spice/cartune.spice" \
        ".include $root/benches/fixture.spice" \
        ".include $cells" \
        ".param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}" \
        "vmacro vdd_macro 0 {vdd}" \
        "vcells vdd_cells 0 {vdd}" \
        "ven en_src 0 {vdd}" \
        "vband0 band0_src 0 {vdd*bit0}" \
        "vband1 band1_src 0 {vdd*bit1}" \
        "vband2 band2_src 0 {vdd*bit2}" \
        "vvct vct_src 0 {vct_set}" \
        ".option method=gear reltol=1e-3 rshunt=1e12"] \n]
}

# Deck for one band and vct point, run from a kick at node 1
proc ::cartune::point_deck {header netlist band vct wave} {
    set body [surroundings]
    append body "\n.param vct_set=$vct band=$band\n"
    append body ".ic v(xdut.tap)=0\n"
    append body ".control\nsave v(clk_out)\nset wr_singlescale\nset wr_vecnames\n"
    append body "tran 50p 30n 15n\nwrdata $wave v(clk_out)\n.endc"
    return [compose "cartune tuning point, band $band, vct $vct V" $header $netlist $body]
}

# Frequency of a point deck's wave over its last 15 ns
proc ::cartune::point_frequency {wave vdd} {
    return [frequency [column $wave time] [column $wave v(clk_out)] [expr {0.5 * $vdd}] 15e-9]
}

# Run decks as separate ngspice processes, a few at a time, each in the folder that holds it
proc ::cartune::run_all {folder decks {jobs 2} {progress {}}} {
    set pending $decks
    set running {}
    set outputs {}
    while {[llength $pending] || [llength $running]} {
        while {[dict size $running] < $jobs && [llength $pending]} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set stem [file rootname $deck]
            file delete -force $stem.rc
            set process [exec sh -c "cd '[file dirname $deck]' && SPICE_USERINIT_DIR='[init_folder $folder]' ngspice -b '$deck' > '$stem.log' 2>&1; echo \$? > '$stem.rc'" &]
            lappend running $deck $process
        }
        after 200
        set still {}
        foreach {deck process} $running {
            set stem [file rootname $deck]
            if {![file exists $stem.rc] || [file size $stem.rc] == 0} {
                lappend still $deck $process
                continue
            }
            set code [string trim [read_file $stem.rc]]
            set output [read_file $stem.log]
            set problem ""
            if {$code ne "0"} {
                set problem "ngspice exited with $code on $deck"
            }
            foreach line [split $output \n] {
                if {$problem eq "" && [regexp {^\s*Error|Simulation interrupted|no simulations run} $line]} {
                    set problem "ngspice error in $deck: [string trim $line]"
                }
            }
            if {$problem ne ""} {
                stop_all $still
                stop_all [lrange $running [expr {[lsearch -exact $running $deck] + 2}] end]
                error $problem
            }
            dict set outputs $deck $output
            if {[llength $progress]} {
                {*}$progress $deck [dict size $outputs] [llength $decks]
            }
        }
        set running $still
    }
    return $outputs
}

# Stop the shells and simulators still running after a failure
proc ::cartune::stop_all {running} {
    foreach {deck process} $running {
        catch {exec pkill -P $process}
        catch {exec kill $process}
    }
}

# Parallel jobs for one bench: CARTUNE_JOBS, or else one for each core
proc ::cartune::jobs {} {
    if {[info exists ::env(CARTUNE_JOBS)]} {
        set jobs $::env(CARTUNE_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "CARTUNE_JOBS '$jobs' is not a positive whole number"
        }
        return $jobs
    }
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
        error "cannot count the cores (nproc failed): set CARTUNE_JOBS"
    }
    return $cores
}
