# Terminal voltage tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]

set build [file join $root build terminals_tests]
file delete -force $build
file mkdir $build

# Run the pair deck once, for every test of real ngspice output
puts "terminals: running ngspice on terminals_pair.sp"
set pairRaw [file join $build terminals.raw]
set status [catch {exec sh -c "cd '$build' && ngspice -n -b '[file join $cases terminals_pair.sp]'" 2>@1} output]
if {$status || ![file exists $pairRaw]} {
    puts "terminals: ngspice did not write the waves: $output"
}

# Device dict as spice_devices gives it
proc device {name nodes} {
    dict create name $name model test nodes $nodes
}

# Compact view of a device list
proc summary {devices} {
    lmap device $devices {list [dict get $device name] [dict get $device model] [dict get $device nodes]}
}

test devices-flatten "two levels flatten to ngspice's node names, wiring capacitors left out" -body {
    set text [::cartune::read_file [file join $cases terminals_cells.spice]]
    join [summary [::cartune::spice_devices $text "XDUT in out vdd 0 pair"]] \n
} -result [join {
    {xdut.x1.xmp sg13_lv_pmos {xdut.mid in vdd vdd}}
    {xdut.x1.xmn sg13_lv_nmos {xdut.mid in 0 0}}
    {xdut.x2.xmp sg13_lv_pmos {out xdut.mid vdd vdd}}
    {xdut.x2.xmn sg13_lv_nmos {out xdut.mid 0 0}}
    {xdut.xr1 rhigh {xdut.mid xdut.far 0}}
    {xdut.xc1 cap_cmim {xdut.far 0}}
} \n]

test devices-leaf "a leaf cell alone gives its own devices" -body {
    set text [::cartune::read_file [file join $cases terminals_cells.spice]]
    summary [::cartune::spice_devices $text "xs n1 n2 spare"]
} -result {{xs.xr rsil {n1 n2 0}}}

test devices-missing-cell "an instance of a cell that is not there fails" -body {
    set text [::cartune::read_file [file join $cases terminals_cells.spice]]
    ::cartune::spice_devices $text "xdut a b c d nocell"
} -returnCodes error -result {netlist: no subcircuit nocell for xdut}

test devices-port-count "an instance with a node too few fails" -body {
    set text [::cartune::read_file [file join $cases terminals_cells.spice]]
    ::cartune::spice_devices $text "xdut a b c pair"
} -returnCodes error -result {netlist: xdut gives 3 nodes to pair, which has 4 ports}

test devices-open-cell "a subcircuit without .ends fails" -body {
    ::cartune::spice_devices [::cartune::read_file [file join $cases terminals_open.spice]] "xdut a b c d pair"
} -returnCodes error -result {netlist: .subckt pair has no .ends}

test devices-missing-file "a netlist that is not there fails" -body {
    ::cartune::read_file [file join $cases terminals_none.spice]
} -returnCodes error -match glob -result {*terminals_none.spice: missing or unreadable}

test raw-ngspice "ngspice's binary waves read back: sources at their peaks" -body {
    set waves [::cartune::read_raw $pairRaw]
    set a [dict get $waves v(a)]
    set b [dict get $waves v(b)]
    list [llength [dict get $waves time]] \
        [format %.3f [tcl::mathfunc::max {*}$a]] [format %.3f [tcl::mathfunc::min {*}$b]] \
        [format %.3f [tcl::mathfunc::max {*}[dict get $waves v(c)]]]
} -result {517 1.000 -0.500 3.000}

test raw-ascii "an ASCII raw file reads as the binary one does" -body {
    set waves [::cartune::read_raw [file join $cases terminals_ascii.raw]]
    list [dict get $waves time] [dict get $waves v(a)]
} -result {{0.000000000000000e+00 1.000000000000000e-10} {0.000000000000000e+00 5.000000000000000e-01}}

test raw-table "a plain table is not a raw file" -body {
    ::cartune::read_raw [file join $cases wave_good.txt]
} -returnCodes error -match glob -result {raw file *wave_good.txt: not a raw file*}

test raw-cut-short "waves cut short by one value fail" -body {
    set data [::cartune::read_file $pairRaw binary]
    set cut [file join $build cut.raw]
    ::cartune::write_file $cut [string range $data 0 end-8] binary
    ::cartune::read_raw $cut
} -returnCodes error -match glob -result {raw file *cut.raw: 28944 bytes of values, expected 28952}

test raw-complex "complex waves are refused" -body {
    set data [::cartune::read_file $pairRaw binary]
    set complex [file join $build complex.raw]
    ::cartune::write_file $complex [string map {"Flags: real" "Flags: complex"} $data] binary
    ::cartune::read_raw $complex
} -returnCodes error -match glob -result {raw file *complex.raw: flags 'complex', only real values are read}

test peak-ngspice "a and b in antiphase lie 1.5 V apart, the pulse on c is over by 5 ns" -body {
    set waves [::cartune::read_raw $pairRaw]
    set devices [list [device r1 {a b}] [device r2 {b c}] [device r3 {a 0}]]
    set peak [::cartune::terminal_peak $devices $waves 5e-9]
    list [format %.2f [dict get $peak volts]] [dict get $peak device] [dict get $peak nodes]
} -result {1.50 r1 {a b}}

test peak-ngspice-start "from 0 s the pulse on c wins" -body {
    set waves [::cartune::read_raw $pairRaw]
    set devices [list [device r1 {a b}] [device r2 {b c}] [device r3 {a 0}]]
    set peak [::cartune::terminal_peak $devices $waves 0]
    list [expr {[dict get $peak volts] > 2.9}] [dict get $peak device] [dict get $peak nodes]
} -result {1 r2 {b c}}

# Hand-made waves: a and b in antiphase, c steady
set waves [dict create time {0 1 2 3 4} v(a) {0.0 1.0 0.0 -1.0 0.0} v(b) {0.0 -0.5 0.0 0.5 0.0} \
    v(c) {0.2 0.2 0.2 0.2 0.2}]

test peak-sign "a difference is taken, not a sum" -body {
    set peak [::cartune::terminal_peak [list [device m1 {a b 0}]] $waves 0]
    list [dict get $peak volts] [dict get $peak nodes] [dict get $peak time]
} -result {1.5 {a b} 1}

test peak-order-first "the larger device wins when it comes first" -body {
    set devices [list [device big {a b}] [device small {c 0}]]
    dict get [::cartune::terminal_peak $devices $waves 0] device
} -result big

test peak-order-last "the larger device wins when it comes last" -body {
    set devices [list [device small {c 0}] [device big {a b}]]
    dict get [::cartune::terminal_peak $devices $waves 0] device
} -result big

test peak-window "points before the start are left out" -body {
    set peak [::cartune::terminal_peak [list [device m1 {a c}]] $waves 2]
    list [dict get $peak volts] [dict get $peak time]
} -result {1.2 3}

test peak-ground "a node on ground reads 0 V" -body {
    dict get [::cartune::terminal_peak [list [device c1 {c 0}]] $waves 0] volts
} -result 0.2

test peak-missing-node "a node without a wave fails" -body {
    ::cartune::terminal_peak [list [device m1 {a d}]] $waves 0
} -returnCodes error -result {terminal peak: no wave for node d of m1}

test peak-too-late "a start after the last point fails" -body {
    ::cartune::terminal_peak [list [device m1 {a b}]] $waves 4
} -returnCodes error -result {terminal peak: fewer than two points from 4 s on}

test peak-shorted "a device with every terminal on one node fails" -body {
    ::cartune::terminal_peak [list [device m1 {a a a}]] $waves 0
} -returnCodes error -result {terminal peak: no device has two distinct nodes}

test peak-no-time "waves without time fail" -body {
    ::cartune::terminal_peak [list [device m1 {a b}]] [dict remove $waves time] 0
} -returnCodes error -result {terminal peak: the waves have no time}

cleanupTests
