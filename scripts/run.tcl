# Run one cartune bench by hand at given conditions

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

set usage "usage: tclsh scripts/run.tcl BENCH CORNER TEMP VDD PASSIVES VCT BAND"
set decks {sim op500 ripple startup startup_short bias_start ring_osc buf_drive}
set commands {tune {scripts/tune.tcl} table {scripts/tune.tcl table} pnoise {scripts/pnoise.tcl}
    ripple_sweep {scripts/ripple.tcl}}
set posts {sim ripple startup startup_short}
set tables {table tune ripple_sweep ripple}

proc fail {message} {
    puts stderr "cartune: $message"
    exit 2
}

set checkOnly 0
if {[lindex $argv 0] eq "check"} {
    set checkOnly 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 7} {
    fail $usage
}
lassign $argv bench process temp vdd passive vct band
if {$passive eq ""} {
    set passive [::cartune::default_passive [expr {$process in $::cartune::processes ? $process : "tt"}]]
}
if {$bench ni $decks && ![dict exists $commands $bench]} {
    fail "unknown bench '$bench'"
}
if {[catch {
    ::cartune::check_conditions $process $temp $vdd $passive
    ::cartune::check_point $vct $band
} message]} {
    fail $message
}
if {$checkOnly} {
    exit 0
}

# Lay out the run folder as signoff would
set root $::cartune::root
set folder [file join $root build run "${bench}_${process}_${passive}_${temp}C_${vdd}V"]
file delete -force $folder
file mkdir $folder
::cartune::spiceinit $folder
set header [file join $folder header.spice]
::cartune::write_file $header [::cartune::header $process $temp $vdd $passive]
# Take each extracted leaf once make pex has written it
set sources {
    cartune_ring {layout/ring.tcl layout/draw.tcl xschem/ring_sizes.tcl xschem/cartune_ring.sch xschem/cartune_stage.sch}
    cartune_bias {layout/bias.tcl layout/draw.tcl xschem/bias_sizes.tcl xschem/cartune_bias.sch}
    cartune_buf {layout/buf.tcl layout/draw.tcl xschem/cartune_buf.sch}
}
set cells {}
dict for {cell inputs} $sources {
    set schematic [file join $root build netlist $cell.spice]
    set extracted [file join $root build extracted $cell.spice]
    if {[file exists $extracted]} {
        foreach source $inputs {
            set path [file join $root $source]
            if {[file exists $path] && [file mtime $extracted] < [file mtime $path]} {
                puts "cartune: note that $extracted is older than $source, run make pex"
                break
            }
        }
        puts "cartune: $cell from the extracted layout, $extracted"
        append cells [::cartune::read_file $extracted]
    } else {
        puts "cartune: $cell from the schematic, $schematic"
        append cells [::cartune::read_file $schematic]
    }
}
set netlist [file join $folder cells.spice]
::cartune::write_file $netlist $cells

set ::env(SIGNOFF_DIR) $folder
set ::env(SIGNOFF_HEADER) $header
set ::env(SIGNOFF_NETLIST) $netlist
set ::env(SIGNOFF_VDD) $vdd
set ::env(SIGNOFF_TEMP) $temp
set ::env(SIGNOFF_CORNER) $process
set ::env(SIGNOFF_PROCESS) $process
set ::env(SPICE_USERINIT_DIR) $folder
puts "cartune: $bench at $process, $temp C, $vdd V, $passive passives, vct $vct V, band $band"
puts "cartune: run folder $folder"

# Command benches do their own simulating
if {[dict exists $commands $bench]} {
    set script [dict get $commands $bench]
    set status [catch {exec tclsh {*}[lreplace $script 0 0 [file join $root [lindex $script 0]]] >@ stdout 2>@ stderr} message]
    if {$status} {
        puts stderr "cartune: $bench failed: $message"
        exit 1
    }

    # keep the table where the user looks for it
    if {[dict exists $tables $bench]} {
        set name [dict get $tables $bench]
        set target [file join $root build $name "${name}_${process}_${passive}_${temp}C_${vdd}V.csv"]
        file mkdir [file dirname $target]
        file copy -force [file join $folder $name.csv] $target
        puts "cartune: table written to $target"
    }
    exit 0
}

# Decks run with the corner header and the schematic cells
set title [lindex [split [::cartune::read_file [file join $root benches $bench.sp]] \n] 0]
set body [::cartune::deck_body $bench]
set overrides [dict create]
if {[regexp {\.param[^\n]*vct_set} $body]} {
    dict set overrides vct_set $vct
    dict set overrides band $band
}
set deck [file join $folder $bench.sp]
::cartune::write_file $deck [::cartune::compose $title $header $netlist $body $overrides]
if {[catch {
    set output [::cartune::ngspice $folder $deck]
} message]} {
    puts stderr "cartune: $message (log in $folder)"
    exit 1
}
dict for {name value} [::cartune::figures $output] {
    puts "$name = $value"
}
if {$bench in $posts} {
    set status [catch {exec tclsh [file join $root scripts post.tcl] $bench >@ stdout 2>@ stderr} message]
    if {$status} {
        puts stderr "cartune: post-processing failed: $message"
        exit 1
    }
}
