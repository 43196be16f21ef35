# Layout rule margin tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. layout rules.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cartune_rules_[pid]]
file mkdir $scratch

# Kit layer numbers as the layout writer uses them
set layerNumbers {
    Activ {1 0} nSD {7 0} pSD {14 0} NWell {31 0} Metal1 {8 0} Metal2 {10 0}
    Metal2.pin {10 2} Metal2.text {10 25} Metal3 {30 0} TopMetal2 {134 0}
}

# Encode one stream record
proc record {type kind {payload {}}} {
    if {[string length $payload] % 2} {
        append payload \0
    }
    binary format Sucucua* [expr {4 + [string length $payload]}] $type $kind $payload
}

# Encode an excess-64 base-16 real
proc real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 1 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * pow(2, 56)))}]
    binary format W [expr {($sign << 63) | ($exponent << 56) | $mantissa}]
}

# Scale um to database units
proc grid {unit values} {
    lmap value $values {expr {round($value / $unit)}}
}

# Start an element on a named layer
proc begin {start layer {typeRecord 0x0e}} {
    global layerNumbers
    lassign [dict get $layerNumbers $layer] number datatype
    return [record $start 0][record 0x0d 2 [binary format S $number]][record $typeRecord 2 [binary format S $datatype]]
}

# Encode a point list in um and close the element
proc finish {unit points} {
    return [record 0x10 3 [binary format I* [grid $unit $points]]][record 0x11 0]
}

# Write a stream file of cells {name {element ...} ...}, coordinates in um
#
# Elements are {box LAYER x0 y0 x1 y1}, {polygon LAYER {x y ...}},
# {path LAYER width {x y ...}}, {label LAYER text x y},
# {sref CELL x y ?angle? ?mirror?} and {aref CELL x y columns rows dx dy}.
proc write_gds {path cells {unit 0.001}} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [record 0x00 2 [binary format S 600]][record 0x01 2 $stamp][record 0x02 6 testlib]
    append data [record 0x03 5 [real8 1e-3][real8 [expr {$unit * 1e-6}]]]
    foreach {name elements} $cells {
        append data [record 0x05 2 $stamp] [record 0x06 6 $name]
        foreach element $elements {
            set rest [lassign $element kind]
            switch -- $kind {
                box {
                    lassign $rest layer x0 y0 x1 y1
                    append data [begin 0x08 $layer] [finish $unit [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]
                }
                polygon {
                    lassign $rest layer points
                    append data [begin 0x08 $layer] [finish $unit [concat $points [lrange $points 0 1]]]
                }
                path {
                    lassign $rest layer width points
                    append data [begin 0x09 $layer] [record 0x0f 3 [binary format I [grid $unit $width]]] \
                        [finish $unit $points]
                }
                label {
                    lassign $rest layer text x y
                    append data [begin 0x0c $layer 0x16] [record 0x19 6 $text] [finish $unit [list $x $y]]
                }
                sref {
                    lassign $rest child x y angle mirror
                    append data [record 0x0a 0] [record 0x12 6 $child]
                    if {$angle ne ""} {
                        append data [record 0x1a 1 [binary format S [expr {$mirror eq "mirror" ? 0x8000 : 0}]]] \
                            [record 0x1c 5 [real8 $angle]]
                    }
                    append data [finish $unit [list $x $y]]
                }
                aref {
                    lassign $rest child x y columns rows dx dy
                    append data [record 0x0b 0] [record 0x12 6 $child] [record 0x13 2 [binary format SS $columns $rows]] \
                        [finish $unit [list $x $y [expr {$x + $columns * $dx}] $y $x [expr {$y + $rows * $dy}]]]
                }
            }
        }
        append data [record 0x07 0]
    }
    append data [record 0x04 0]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
    return $path
}

# Measure a layout written from cells and return the report
proc measure {name cells {top {}} {unit 0.001}} {
    global scratch script
    set path [write_gds [file join $scratch $name.gds] $cells $unit]
    exec tclsh $script $path {*}$top
}

# Report line of one rule after the layer and rule names
proc margin {report rule} {
    set pattern "^margin \\S+ [string map {. \\.} $rule] (.*)$"
    foreach line [split $report \n] {
        if {[regexp $pattern $line -> rest]} {
            return $rest
        }
    }
    error "no margin line for $rule"
}

# One figure of a report
proc figure {report name} {
    if {![regexp -line "^$name = (\\S+)$" $report -> value]} {
        error "no figure $name"
    }
    return $value
}

# Exit status, whether any figure was printed, and the last line of a failed run
proc failure {path args} {
    global script
    set status 0
    if {[catch {exec tclsh $script $path {*}$args} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set figures [regexp -line {^\S+_um = } $output]
    list status $status figures $figures message [lindex [split $output \n] end]
}

configure -verbose {body pass error}

# LU.b, N+ active to a substrate tie

set tie19 {{box Activ 0 0 10 2} {box nSD 0 0 10 2} {box Activ -9.5 0 -9 2} {box pSD -9.6 -0.1 -8.9 2.1}}
set tie21 {{box Activ 0 0 10 2} {box nSD 0 0 10 2} {box Activ -11.5 0 -11 2} {box pSD -11.6 -0.1 -10.9 2.1}}

test lu-b-inside "a tie 19 um from the far edge of the N+ area leaves 1 um" -body {
    set report [measure tie19 [list top $tie19]]
    list [figure $report lu_b_worst_um] [figure $report lu_b_margin_um] [margin $report LU.b]
} -match glob -result {19.000 1.000 {distance 19.000 limit 20.000 margin 1.000 at 10.000 *}}

test lu-b-outside "a tie 21 um from the far edge is 1 um too far" -body {
    set report [measure tie21 [list top $tie21]]
    list [figure $report lu_b_worst_um] [figure $report lu_b_margin_um]
} -result {21.000 -1.000}

test lu-b-octagon "19 um across and 7 um up is 19 um in the deck's octagonal measure" -body {
    set report [measure octagon {top {{box Activ 0 0 1 1} {box Activ -19 -7 -18 -6} {box pSD -19 -7 -18 -6}}}]
    margin $report LU.b
} -match glob -result {distance 19.000 limit 20.000 margin 1.000 at 1.000 *}

test lu-b-diagonal "15 um across and 15 um up is 21.213 um" -body {
    set report [measure diagonal {top {{box Activ 0 0 1 1} {box Activ -16 -16 -14 -14} {box pSD -16 -16 -14 -14}}}]
    margin $report LU.b
} -result {distance 21.213 limit 20.000 margin -1.213 at 1.000 1.000}

test lu-b-nwell "N+ active inside an n-well needs no tie" -body {
    set report [measure nwell {top {{box Activ 0 0 10 2} {box NWell -1 -1 11 3}}}]
    list [margin $report LU.b] [regexp {lu_b_worst_um} $report]
} -result {{none (no N+ active outside an n-well)} 0}

test lu-b-well-tie "p+ active inside an n-well is no substrate tie" -body {
    set report [measure welltie {top {
        {box Activ 0 0 2 2} {box Activ 4 0 5 2} {box pSD 4 0 5 2} {box NWell 3.5 -0.5 5.5 2.5}
        {box Activ -17 0 -16 2} {box pSD -17 0 -16 2}
    }}]
    margin $report LU.b
} -match glob -result {distance 18.000 limit 20.000 margin 2.000 at 2.000 *}

test lu-b-partial "only the part of an N+ area outside the n-well counts" -body {
    set report [measure partial {top {
        {box Activ 0 0 30 2} {box NWell 10 -1 31 3} {box Activ -2 0 -1 2} {box pSD -2 0 -1 2}
    }}]
    margin $report LU.b
} -match glob -result {distance 11.000 limit 20.000 margin 9.000 at 10.000 *}

test lu-b-no-tie "N+ active without any tie is infinitely far" -body {
    set report [measure notie {top {{box Activ 0 0 2 2}}}]
    list [figure $report lu_b_worst_um] [figure $report lu_b_margin_um]
} -result {inf -inf}

test lu-b-orders "the worst of two N+ areas is found in either order" -body {
    set tie {{box Activ 0 0 1 1} {box pSD 0 0 1 1}}
    set near {{box Activ 22 0 23 1}}
    set far {{box Activ 0 25 1 26}}
    list [margin [measure order1 [list top [concat $tie $near $far]]] LU.b] \
        [margin [measure order2 [list top [concat $far $near $tie]]] LU.b]
} -match glob -result {{distance 25.000 limit 20.000 margin -5.000 at * 26.000} {distance 25.000 limit 20.000 margin -5.000 at * 26.000}}

test lu-b-ridge "a point halfway between two ties is the worst" -body {
    # ties at both ends of a 50 um strip, the middle is 24 um from either
    set report [measure ridge {top {
        {box Activ -1 0 0 1} {box pSD -1 0 0 1} {box Activ 48 0 49 1} {box pSD 48 0 49 1}
        {box Activ 0 0 48 1}
    }}]
    margin $report LU.b
} -match glob -result {distance 24.000 limit 20.000 margin -4.000 at 24.000 *}

# Space beside a wide line

set pair23 {{box Metal2 0 0 0.5 5} {box Metal2 0.73 0 0.93 5}}

test m2-inside "a 0.23 um space beside a wide Metal2 line is 0.01 um short" -body {
    set report [measure m2in [list top $pair23]]
    list [margin $report M2.e] [figure $report metal2_margin_um]
} -result {{space 0.230 rule 0.240 margin -0.010 run 5.000 at 0.615 2.500} -0.010}

test m2-outside "a 0.25 um space leaves 0.01 um" -body {
    margin [measure m2out {top {{box Metal2 0 0 0.5 5} {box Metal2 0.75 0 0.95 5}}}] M2.e
} -result {space 0.250 rule 0.240 margin 0.010 run 5.000 at 0.625 2.500}

test m2-short-run "a run of 1 um or less is not a wide-line space" -body {
    lmap top {0.9 1.0 1.1} {
        margin [measure run$top [list top [list {box Metal2 0 0 0.5 5} [list box Metal2 0.73 0 0.93 $top]]]] M2.e
    }
} -result {{none (no space below 2.4 um over a run above 1 um)} {none (no space below 2.4 um over a run above 1 um)} {space 0.230 rule 0.240 margin -0.010 run 1.100 at 0.615 0.550}}

test m2-width "a line exactly 0.39 um wide is not wide" -body {
    lmap width {0.39 0.4} {
        set right [expr {$width + 0.23}]
        margin [measure width$width [list top [list [list box Metal2 0 0 $width 5] \
            [list box Metal2 $right 0 [expr {$right + 0.2}] 5]]]] M2.e
    }
} -result {{none (no line wider than 0.39 um)} {space 0.230 rule 0.240 margin -0.010 run 5.000 at 0.515 2.500}}

test m2-ten "a 12 um line over a 15 um run needs 0.6 um" -body {
    set report [measure ten {top {{box Metal2 0 0 12 15} {box Metal2 12.5 0 12.7 15}}}]
    list [margin $report M2.f] [margin $report M2.e] [figure $report metal2_margin_um]
} -result {{space 0.500 rule 0.600 margin -0.100 run 15.000 at 12.250 7.500} {space 0.500 rule 0.240 margin 0.260 run 15.000 at 12.250 7.500} -0.100}

test m2-ten-short "a run of 9 um beside a 12 um line needs only 0.24 um" -body {
    set report [measure tenshort {top {{box Metal2 0 0 12 15} {box Metal2 12.5 0 12.7 9}}}]
    list [margin $report M2.f] [margin $report M2.e]
} -result {{none (no space below 6 um over a run above 10 um)} {space 0.500 rule 0.240 margin 0.260 run 9.000 at 12.250 4.500}}

test m1-inside "Metal1 beside a 0.35 um line needs 0.22 um and leaves Metal2 alone" -body {
    set report [measure m1 {top {{box Metal1 0 0 0.35 5} {box Metal1 0.56 0 0.76 5}}}]
    list [margin $report M1.e] [margin $report M2.e]
} -result {{space 0.210 rule 0.220 margin -0.010 run 5.000 at 0.455 2.500} {none (no Metal2)}}

test m3-inside "Metal3 takes the Metal2 to Metal5 rule" -body {
    set report [measure m3 {top {{box Metal3 0 0 0.5 5} {box Metal3 0.73 0 0.93 5}}}]
    list [margin $report M3.e] [margin $report M2.e]
} -result {{space 0.230 rule 0.240 margin -0.010 run 5.000 at 0.615 2.500} {none (no Metal2)}}

test tm2-inside "TopMetal2 beside a 6 um line over 60 um needs 5 um" -body {
    set report [measure tm2 {top {{box TopMetal2 0 0 6 60} {box TopMetal2 10.9 0 12.9 60}}}]
    list [margin $report TM2.bR] [figure $report topmetal2_margin_um]
} -result {{space 4.900 rule 5.000 margin -0.100 run 60.000 at 8.450 30.000} -0.100}

test tm2-short-run "a 40 um run on TopMetal2 is not checked" -body {
    margin [measure tm2short {top {{box TopMetal2 0 0 6 60} {box TopMetal2 10.9 0 12.9 40}}}] TM2.bR
} -result {none (no space below 50 um over a run above 50 um)}

test m2-orders "the smaller of two spaces is found in either order" -body {
    set narrow {{box Metal2 0 0 0.5 5} {box Metal2 0.7 0 0.9 5}}
    set wider {{box Metal2 0 20 0.5 25} {box Metal2 0.73 20 0.93 25}}
    list [margin [measure m2order1 [list top [concat $narrow $wider]]] M2.e] \
        [margin [measure m2order2 [list top [concat $wider $narrow]]] M2.e]
} -result {{space 0.200 rule 0.240 margin -0.040 run 5.000 at 0.600 2.500} {space 0.200 rule 0.240 margin -0.040 run 5.000 at 0.600 2.500}}

test m2-horizontal "a space above a horizontal line is measured too" -body {
    margin [measure m2flat {top {{box Metal2 0 0 5 0.5} {box Metal2 0 0.73 5 0.93}}}] M2.e
} -result {space 0.230 rule 0.240 margin -0.010 run 5.000 at 2.500 0.615}

test m2-path "a 0.5 um Metal2 path is a wide line" -body {
    margin [measure m2path {top {{path Metal2 0.5 {0.25 0 0.25 5}} {box Metal2 0.73 0 0.93 5}}}] M2.e
} -result {space 0.230 rule 0.240 margin -0.010 run 5.000 at 0.615 2.500}

test m2-path-bend "a bent path fills its outer corner" -body {
    margin [measure m2bend {top {{path Metal2 0.5 {0.25 0 0.25 5 5 5}} {box Metal2 -0.43 0 -0.23 6}}}] M2.e
} -result {space 0.230 rule 0.240 margin -0.010 run 5.250 at -0.115 2.625}

test m2-notch "the arms of one U-shaped polygon face each other" -body {
    margin [measure m2notch {top {{polygon Metal2 {0 0 2.23 0 2.23 5 1.23 5 1.23 1 1 1 1 5 0 5}}}}] M2.e
} -result {space 0.230 rule 0.240 margin -0.010 run 4.000 at 1.115 3.000}

test m2-through "a short line between two lines does not shield them" -body {
    margin [measure m2through {top {
        {box Metal2 0 0 0.5 5} {box Metal2 0.75 2 0.95 2.8} {box Metal2 1.2 0 1.4 5}
    }}] M2.e
} -result {space 0.700 rule 0.240 margin 0.460 run 5.000 at 0.850 2.500}

test m2-both-wide "two wide lines 0.23 um apart are a wide-line space" -body {
    margin [measure m2both {top {{box Metal2 0 0 0.5 5} {box Metal2 0.73 0 1.23 5}}}] M2.e
} -result {space 0.230 rule 0.240 margin -0.010 run 5.000 at 0.615 2.500}

test m2-pin "pin shapes are not drawing, labels are read" -body {
    set report [measure m2pin {top {
        {box Metal2 0 0 0.5 5} {box Metal2.pin 0.73 0 0.93 5} {label Metal2.text vdd 0.2 1}
    }}]
    list [margin $report M2.e] [regexp -line {^rules: labels vdd$} $report]
} -result {{none (no space below 2.4 um over a run above 1 um)} 1}

# Cell placements

test sref-rotated "a cell placed at 90 degrees is flattened" -body {
    margin [measure rotated [list pair $pair23 top {{sref pair 100 50 90}}]] M2.e
} -result {space 0.230 rule 0.240 margin -0.010 run 5.000 at 97.500 50.615}

test sref-mirrored "a mirrored cell at 90 degrees is flattened" -body {
    margin [measure mirrored [list pair $pair23 top {{sref pair 100 50 90 mirror}}]] M2.e
} -result {space 0.230 rule 0.240 margin -0.010 run 5.000 at 102.500 50.615}

test aref-nested "an array inside a placed cell is flattened, spaces between copies count" -body {
    set report [measure nested {
        line {{box Metal2 0 0 0.5 5}}
        row {{aref line 0 0 2 1 0.73 5}}
        top {{sref row 10 20}}
    }]
    margin $report M2.e
} -result {space 0.230 rule 0.240 margin -0.010 run 5.000 at 10.615 22.500}

test lu-b-rotated "an N+ area in a rotated cell keeps its far end" -body {
    set report [measure lurotated {
        nplus {{box Activ 0 0 10 2}}
        top {{sref nplus 0 0 90} {box Activ -2 -10 0 -9} {box pSD -2 -10 0 -9}}
    }]
    margin $report LU.b
} -match glob -result {distance 19.000 limit 20.000 margin 1.000 at * 10.000}

test cell-named "a named cell is measured on its own" -body {
    write_gds [file join $scratch named.gds] [list pair $pair23 other {{box Metal2 0 0 0.5 5}}]
    margin [exec tclsh $script [file join $scratch named.gds] pair] M2.e
} -result {space 0.230 rule 0.240 margin -0.010 run 5.000 at 0.615 2.500}

test unit-5nm "a 5 nm database unit gives the same figures" -body {
    margin [measure unit5 [list top $pair23] {} 0.005] M2.e
} -result {space 0.230 rule 0.240 margin -0.010 run 5.000 at 0.615 2.500}

# Files that cannot be measured

test file-missing "a missing file fails" -body {
    failure [file join $scratch missing.gds]
} -match glob -result {status 1 figures 0 message {*missing or unreadable}}

test file-empty "an empty file fails" -body {
    close [open [file join $scratch empty.gds] w]
    failure [file join $scratch empty.gds]
} -match glob -result {status 1 figures 0 message {*the file is empty}}

test file-text "a text file fails" -body {
    set handle [open [file join $scratch text.gds] w]
    puts $handle "this is not a layout"
    close $handle
    failure [file join $scratch text.gds]
} -match glob -result {status 1 figures 0 message {*not a GDSII stream (no HEADER record)}}

# Write the first bytes of a good stream
proc cut_gds {path keep} {
    global pair23
    write_gds $path [list top $pair23]
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] - 1 - $keep}]]
    close $handle
    return $path
}

test file-cut-record "a stream cut inside a record fails" -body {
    failure [cut_gds [file join $scratch cut.gds] 20]
} -match glob -result {status 1 figures 0 message {*byte * runs past the end of the file}}

test file-cut-end "a stream without its ENDLIB fails" -body {
    failure [cut_gds [file join $scratch noend.gds] 4]
} -match glob -result {status 1 figures 0 message {*the stream ends at byte * before ENDLIB}}

test file-bad-record "an XY record of the wrong data type fails" -body {
    set handle [open [file join $scratch badxy.gds] wb]
    puts -nonewline $handle [record 0x00 2 [binary format S 600]][record 0x03 5 [real8 1e-3][real8 1e-9]]
    puts -nonewline $handle [record 0x05 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]][record 0x06 6 top]
    puts -nonewline $handle [record 0x08 0][record 0x0d 2 [binary format S 10]][record 0x10 2 [binary format S4 {0 0 5 5}]]
    close $handle
    failure [file join $scratch badxy.gds]
} -match glob -result {status 1 figures 0 message {*XY has data type 2, expected 3}}

test file-slanted "a slanted polygon on a measured layer fails" -body {
    write_gds [file join $scratch slanted.gds] {top {{polygon Metal2 {0 0 5 0 6 1 0 1}}}}
    failure [file join $scratch slanted.gds]
} -match glob -result {status 1 figures 0 message {*Metal2 (10 0)*is not Manhattan}}

test cell-undefined "a placement of an undefined cell fails" -body {
    write_gds [file join $scratch ghost.gds] {top {{sref ghost 0 0}}}
    failure [file join $scratch ghost.gds]
} -match glob -result {status 1 figures 0 message {*cell ghost is not defined}}

test cell-unknown "an unknown cell fails" -body {
    write_gds [file join $scratch cells.gds] [list top $pair23]
    failure [file join $scratch cells.gds] cartune_none
} -match glob -result {status 1 figures 0 message {*no cell cartune_none (cells: top)}}

test cell-two-tops "two top cells without a name fail" -body {
    write_gds [file join $scratch tops.gds] [list one $pair23 two $pair23]
    failure [file join $scratch tops.gds]
} -match glob -result {status 1 figures 0 message {*2 top cells (one, two), name one}}

file delete -force $scratch
cleanupTests
