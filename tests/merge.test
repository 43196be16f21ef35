# Parallel MOS merge tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts merge_parallel.tcl]
set cases [file join $here cases]
source $script
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cartune_merge_[pid]]
file mkdir $scratch

# Merge netlist lines and return the lines written and the device counts
proc merge {args} {
    lassign [::cartune::merge::merge_text [join $args \n] test.spice] text devicesIn devicesOut
    return [list [split $text \n] $devicesIn $devicesOut]
}

# Number of lines written for two devices
proc written {first second} {
    llength [lindex [merge $first $second] 0]
}

# Run the script, giving its status and its first line of output
proc run {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} message]
    return [list $status [lindex [split $message \n] 0]]
}

set nmos {X1 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0}

test merge-identical "two identical lines become one with m=2" -body {
    merge $nmos $nmos
} -result [list [list "$nmos m=2"] 2 1]

test merge-keeps-first-name "the group keeps the name of its first device" -body {
    set second [string map {X1 X7} $nmos]
    lindex [merge $nmos $second] 0 0 0
} -result X1

test merge-swapped "drain and source written the other way round merge, with ad and as swapped" -body {
    merge \
        {X1 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.95p ps=5.38u w=4u l=0.2u} \
        {X2 vss in out vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.76p ps=4.38u w=4u l=0.2u}
} -result {{{X1 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.95p ps=5.38u w=4u l=0.2u m=2}} 2 1}

test merge-swapped-areas-kept "swapped nets without swapped areas stay apart" -body {
    written \
        {X1 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.95p ps=5.38u w=4u l=0.2u} \
        {X2 vss in out vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.95p ps=5.38u w=4u l=0.2u}
} -result 2

test merge-swapped-zero-area "a zero as never swaps, because the kit then computes both areas" -body {
    written \
        {X1 out in vss vss sg13_lv_nmos ad=0.285p pd=1.88u as=0 ps=0 w=1.5u l=2u} \
        {X2 vss in out vss sg13_lv_nmos ad=0 pd=0 as=0.285p ps=1.88u w=1.5u l=2u}
} -result 2

test merge-zero-area-same "a zero as merges with the same line" -body {
    set line {X1 out in vss vss sg13_lv_nmos ad=0.285p pd=1.88u as=0 ps=0 w=1.5u l=2u}
    written $line $line
} -result 1

# One difference each, against the line above
foreach {name changed} {
    w     {X2 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=5u l=0.2u pre_layout=0}
    l     {X2 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0}
    ad    {X2 out in vss vss sg13_lv_nmos ad=1.36p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0}
    gate  {X2 out en vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0}
    bulk  {X2 out in vss sub sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0}
    model {X2 out in vss vss sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0}
    extra {X2 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0 ng=2}
} {
    test merge-differs-$name "lines that differ in $name stay apart" -body {
        merge $nmos $changed
    } -result [list [list $nmos $changed] 2 2]
}

test merge-adds-m "an existing m=3 adds to the group's count" -body {
    set three [string map {X1 X4 pre_layout=0 {m=3 pre_layout=0}} $nmos]
    merge $nmos $three $nmos
} -result [list [list "$nmos m=5"] 3 1]

test merge-bad-m "an m that is no whole number fails" -body {
    merge "$nmos m=1.5"
} -returnCodes error -result "test.spice:1: m=1.5 is no positive whole number: $nmos m=1.5"

test merge-other-lines "every other line is kept byte for byte and in order" -body {
    set others [list \
        "* cell, extracted by Magic" \
        ".subckt cell vdd vss in out" \
        "Cw0 in out 1.8664e-16" \
        "X5 vss far_in vss rhigh l=40u w=0.5u" \
        "Rfloat0 net_20_68_37_17 0 1e15\r" \
        "  " \
        ".ends cell" \
        ""]
    set text [join [linsert [linsert $others 5 $nmos] 3 $nmos] \n]
    lassign [::cartune::merge::merge_text $text test.spice] merged
    set kept {}
    foreach line [split $merged \n] {
        if {![string match X1* $line]} {
            lappend kept $line
        }
    }
    list [expr {$kept eq $others}] [lsearch -all [split $merged \n] X1*]
} -result {1 3}

test merge-continued-device "a device continued on '+' lines merges with its one-line twin" -body {
    merge \
        {X1 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u} \
        {+ as=0.76p ps=4.38u} \
        {+ w=4u l=0.2u pre_layout=0} \
        $nmos
} -result [list [list "$nmos m=2"] 2 1]

test merge-continued-single "a continued device with no twin keeps its lines" -body {
    merge \
        {X1 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u} \
        {+ as=0.76p ps=4.38u w=4u l=0.2u} \
        {Cw0 in out 1.8664e-16} \
        {+ m=1}
} -result {{{X1 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u} {+ as=0.76p ps=4.38u w=4u l=0.2u} {Cw0 in out 1.8664e-16} {+ m=1}} 1 1}

test merge-continued-after-comment "a continuation after a comment fails" -body {
    merge $nmos {* note} {+ w=4u}
} -returnCodes error -result {test.spice:3: continuation line after a comment or blank line}

test merge-subcircuits "devices of two subcircuits stay apart" -body {
    written [join [list {.subckt one a} $nmos {.ends one} {.subckt two a}] \n] $nmos
} -result 5

test merge-garbled "a device line of three nets fails, naming the line" -body {
    merge $nmos {X2 out in vss sg13_lv_nmos w=4u l=0.2u}
} -returnCodes error -result {test.spice:2: not a device of four nets and a MOS model: X2 out in vss sg13_lv_nmos w=4u l=0.2u}

test merge-bad-parameter "a parameter without a value fails" -body {
    merge {X2 out in vss vss sg13_lv_nmos w=4u l}
} -returnCodes error -match glob -result {test.spice:1: 'l' is no name=value parameter*}

test merge-twice "a parameter given twice fails" -body {
    merge {X2 out in vss vss sg13_lv_nmos w=4u w=5u}
} -returnCodes error -match glob -result {test.spice:1: parameter w given twice*}

test merge-fixture "a hand-written extraction gives its expected netlist" -body {
    set output [file join $scratch merge_magic.spice]
    set result [run [file join $cases merge_magic.spice] $output]
    set expected [::cartune::read_file [file join $cases merge_magic.expected.spice] binary]
    list [lindex $result 0] [regexp {: 10 MOS devices in, 5 out,} [lindex $result 1]] \
        [expr {[::cartune::read_file $output binary] eq $expected}]
} -result {0 1 1}

test merge-fixture-garbled "a garbled extraction fails and writes nothing" -body {
    set output [file join $scratch merge_garbled.spice]
    set result [run [file join $cases merge_garbled.spice] $output]
    list {*}$result [file exists $output] [file exists $output.new]
} -match glob -result {1 {merge_parallel: *merge_garbled.spice:4: not a device*} 0 0}

test merge-missing-input "a missing input fails" -body {
    run [file join $cases no_such.spice] [file join $scratch no_such.spice]
} -match glob -result {1 {merge_parallel: *no_such.spice: missing or unreadable}}

test merge-usage "one argument fails with the usage" -body {
    run [file join $cases merge_magic.spice]
} -result {1 {merge_parallel: usage: tclsh scripts/merge_parallel.tcl IN OUT}}

file delete -force $scratch
cleanupTests
