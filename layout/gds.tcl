# GDSII stream reading

namespace eval ::cartune::gds {
    # Record names and the data type each one must carry
    variable records {
        0x00 {HEADER 2} 0x01 {BGNLIB 2} 0x02 {LIBNAME 6} 0x03 {UNITS 5}
        0x04 {ENDLIB 0} 0x05 {BGNSTR 2} 0x06 {STRNAME 6} 0x07 {ENDSTR 0}
        0x08 {BOUNDARY 0} 0x09 {PATH 0} 0x0a {SREF 0} 0x0b {AREF 0}
        0x0c {TEXT 0} 0x0d {LAYER 2} 0x0e {DATATYPE 2} 0x0f {WIDTH 3}
        0x10 {XY 3} 0x11 {ENDEL 0} 0x12 {SNAME 6} 0x13 {COLROW 2}
        0x15 {NODE 0} 0x16 {TEXTTYPE 2} 0x17 {PRESENTATION 1} 0x19 {STRING 6}
        0x1a {STRANS 1} 0x1b {MAG 5} 0x1c {ANGLE 5} 0x21 {PATHTYPE 2}
        0x26 {ELFLAGS 1} 0x2a {NODETYPE 2} 0x2b {PROPATTR 2} 0x2c {PROPVALUE 6}
        0x2d {BOX 0} 0x2e {BOXTYPE 2} 0x2f {PLEX 3} 0x30 {BGNEXTN 3} 0x31 {ENDEXTN 3}
    }
}

# Decode an excess-64 base-16 real
proc ::cartune::gds::real8 {bytes} {
    binary scan $bytes Wu word
    set mantissa [expr {$word & 0xffffffffffffff}]
    set value [expr {$mantissa * pow(16, (($word >> 56) & 0x7f) - 64) / pow(2, 56)}]
    expr {$word >> 63 ? -$value : $value}
}

# Decode the values of one record payload by its data type
proc ::cartune::gds::values {kind payload} {
    switch -- $kind {
        0 { return {} }
        1 { binary scan $payload Su value; return $value }
        2 { binary scan $payload S* values; return $values }
        3 { binary scan $payload I* values; return $values }
        5 {
            set values {}
            for {set at 0} {$at < [string length $payload]} {incr at 8} {
                lappend values [real8 [string range $payload $at [expr {$at + 7}]]]
            }
            return $values
        }
        6 { return [list [string trimright $payload \0]] }
        default { error "data type $kind is not supported" }
    }
}

# Read a stream file into its database unit (um) and cells
#
# Each cell is a dict with the lists boundaries {layer datatype points},
# paths {layer datatype width pathtype begin end points},
# refs {name strans mag angle columns rows points} and labels
# {layer texttype text x y}, all in database units.
proc ::cartune::gds::read {path} {
    variable records
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: missing or unreadable"
    }
    set handle [open $path rb]
    set data [::read $handle]
    close $handle
    set size [string length $data]
    if {$size == 0} {
        error "$path: the file is empty"
    }

    set unit {}
    set cells [dict create]
    set cell {}
    set cellName {}
    set element {}
    set at 0
    while 1 {
        # Split off one record
        if {$at + 4 > $size} {
            error "$path: the stream ends at byte $at before ENDLIB"
        }
        binary scan $data @${at}Sucucu length type kind
        if {$at == 0 && ($type != 0 || $kind != 2)} {
            error "$path: not a GDSII stream (no HEADER record)"
        }
        if {$length < 4 || $length % 2} {
            error "$path: the record at byte $at has a bad length ($length)"
        }
        if {$at + $length > $size} {
            error "$path: the record at byte $at runs past the end of the file"
        }
        set payload [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]]
        set where "$path: byte $at"
        incr at $length
        set code [format 0x%02x $type]
        if {![dict exists $records $code]} {
            # Skip the library-level records that carry no geometry
            if {$type <= 0x3b} continue
            error "$where: unknown record type $code"
        }
        lassign [dict get $records $code] name expected
        if {$kind != $expected} {
            error "$where: $name has data type $kind, expected $expected"
        }
        set values [values $kind $payload]

        switch -- $name {
            UNITS {
                set unit [expr {[lindex $values 1] * 1e6}]
            }
            BGNSTR {
                set cell {}
                set cellName {}
            }
            STRNAME {
                set cellName [lindex $values 0]
                if {[dict exists $cells $cellName]} {
                    error "$where: cell $cellName is defined twice"
                }
                set cell [dict create boundaries {} paths {} refs {} labels {}]
            }
            ENDSTR {
                if {$cellName eq "" || $element ne ""} {
                    error "$where: ENDSTR without a cell or inside an element"
                }
                dict set cells $cellName $cell
                set cellName {}
            }
            BOUNDARY - BOX - PATH - SREF - AREF - TEXT - NODE {
                if {$cellName eq "" || $element ne ""} {
                    error "$where: $name outside a cell or inside another element"
                }
                set element [dict create kind $name layer 0 datatype 0 width 0 \
                    pathtype 0 begin 0 end 0 strans 0 mag 1 angle 0 colrow {1 1} text {}]
            }
            LAYER - DATATYPE - WIDTH - PATHTYPE - STRANS - MAG - ANGLE - COLROW - STRING {
                if {$element eq ""} {
                    error "$where: $name outside an element"
                }
                set key [dict get {LAYER layer DATATYPE datatype WIDTH width PATHTYPE pathtype
                    STRANS strans MAG mag ANGLE angle COLROW colrow STRING text} $name]
                dict set element $key [expr {$key eq "colrow" ? $values : [lindex $values 0]}]
            }
            TEXTTYPE - BOXTYPE {
                dict set element datatype [lindex $values 0]
            }
            BGNEXTN {
                dict set element begin [lindex $values 0]
            }
            ENDEXTN {
                dict set element end [lindex $values 0]
            }
            SNAME {
                dict set element text [lindex $values 0]
            }
            XY {
                if {$element eq "" || [llength $values] % 2} {
                    error "$where: XY outside an element or with an odd count"
                }
                dict set element points $values
            }
            ENDEL {
                if {$element eq ""} {
                    error "$where: ENDEL without an element"
                }
                if {![dict exists $element points]} {
                    error "$where: [dict get $element kind] without XY"
                }
                store cell $element
                set element {}
            }
            ENDLIB {
                break
            }
        }
    }

    if {$unit eq ""} {
        error "$path: no UNITS record"
    }
    return [list $unit $cells]
}

# Add a finished element to its cell
proc ::cartune::gds::store {cellVar element} {
    upvar 1 $cellVar cell
    dict with element {
        switch -- $kind {
            BOUNDARY - BOX {
                dict lappend cell boundaries [list $layer $datatype $points]
            }
            PATH {
                dict lappend cell paths [list $layer $datatype $width $pathtype $begin $end $points]
            }
            SREF - AREF {
                lassign $colrow columns rows
                dict lappend cell refs [list $text $strans $mag $angle $columns $rows $points]
            }
            TEXT {
                dict lappend cell labels [list $layer $datatype $text {*}[lrange $points 0 1]]
            }
        }
    }
}

# List the cells that no other cell places
proc ::cartune::gds::top_cells {cells} {
    set placed {}
    dict for {name cell} $cells {
        foreach ref [dict get $cell refs] {
            dict set placed [lindex $ref 0] 1
        }
    }
    lsort [lmap name [dict keys $cells] {
        if {[dict exists $placed $name]} continue
        set name
    }]
}

# Build the matrix {a b c d e f} of one placement, x' = a x + b y + e, y' = c x + d y + f
proc ::cartune::gds::placement {strans mag angle x y} {
    if {$strans & 0x0006} {
        error "absolute magnification or angle is not supported"
    }
    set quarter [expr {$angle / 90.0}]
    if {abs($quarter - round($quarter)) > 1e-9} {
        error "a placement at $angle degrees is not Manhattan"
    }
    set cos [lindex {1 0 -1 0} [expr {round($quarter) % 4}]]
    set sin [lindex {0 1 0 -1} [expr {round($quarter) % 4}]]
    if {$mag == 1.0} {
        set mag 1
    }
    set flip [expr {$strans & 0x8000 ? -1 : 1}]
    list [expr {$mag * $cos}] [expr {-$mag * $sin * $flip}] \
        [expr {$mag * $sin}] [expr {$mag * $cos * $flip}] $x $y
}

# Apply the parent matrix after the child matrix
proc ::cartune::gds::compose {parent child} {
    lassign $parent a b c d e f
    lassign $child p q r s t u
    list [expr {$a * $p + $b * $r}] [expr {$a * $q + $b * $s}] \
        [expr {$c * $p + $d * $r}] [expr {$c * $q + $d * $s}] \
        [expr {$a * $t + $b * $u + $e}] [expr {$c * $t + $d * $u + $f}]
}

# Map a point list, rounding to the database grid
proc ::cartune::gds::map_points {matrix points} {
    lassign $matrix a b c d e f
    set result {}
    foreach {x y} $points {
        lappend result [expr {round($a * $x + $b * $y + $e)}] [expr {round($c * $x + $d * $y + $f)}]
    }
    return $result
}

# Cut a Manhattan path into rectangles, in cell coordinates
#
# Inner segments are extended by half the width so that bends are filled.
# A round end (type 1) is taken as a square end.
proc ::cartune::gds::path_polygons {width pathtype begin end points} {
    set half [expr {abs($width) / 2.0}]
    switch -- $pathtype {
        0 { set begin 0; set end 0 }
        1 - 2 { set begin $half; set end $half }
    }
    set last [expr {[llength $points] / 2 - 2}]
    set result {}
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lrange $points [expr {2 * $k}] [expr {2 * $k + 3}]] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "a path segment from ($x0, $y0) to ($x1, $y1) is not Manhattan"
        }
        if {$x0 == $x1 && $y0 == $y1} continue
        set head [expr {$k == 0 ? $begin : $half}]
        set tail [expr {$k == $last ? $end : $half}]
        # Unit vector along the segment, then the four corners
        set dx [expr {$x1 > $x0 ? 1 : ($x1 < $x0 ? -1 : 0)}]
        set dy [expr {$y1 > $y0 ? 1 : ($y1 < $y0 ? -1 : 0)}]
        set ax [expr {$x0 - $dx * $head}]
        set ay [expr {$y0 - $dy * $head}]
        set bx [expr {$x1 + $dx * $tail}]
        set by [expr {$y1 + $dy * $tail}]
        set nx [expr {-$dy * $half}]
        set ny [expr {$dx * $half}]
        lappend result [list [expr {$ax + $nx}] [expr {$ay + $ny}] [expr {$bx + $nx}] [expr {$by + $ny}] \
            [expr {$bx - $nx}] [expr {$by - $ny}] [expr {$ax - $nx}] [expr {$ay - $ny}]]
    }
    return $result
}

# Flatten a cell into polygons per "layer datatype" key, keeping only the keys asked for
proc ::cartune::gds::flatten {cells top keys {matrix {1 0 0 1 0 0}} {stack {}}} {
    if {![dict exists $cells $top]} {
        error "cell $top is not defined"
    }
    if {$top in $stack} {
        error "cell $top places itself"
    }
    lappend stack $top
    set cell [dict get $cells $top]
    set shapes [dict create]
    set labels {}

    # Own polygons and paths
    foreach boundary [dict get $cell boundaries] {
        lassign $boundary layer datatype points
        if {"$layer $datatype" in $keys} {
            dict lappend shapes "$layer $datatype" [map_points $matrix $points]
        }
    }
    foreach path [dict get $cell paths] {
        lassign $path layer datatype width pathtype begin end points
        if {"$layer $datatype" ni $keys} continue
        foreach polygon [path_polygons $width $pathtype $begin $end $points] {
            dict lappend shapes "$layer $datatype" [map_points $matrix $polygon]
        }
    }
    foreach label [dict get $cell labels] {
        lassign $label layer texttype text x y
        lappend labels [list $layer $texttype $text {*}[map_points $matrix [list $x $y]]]
    }

    # Placed cells, one array element at a time
    foreach ref [dict get $cell refs] {
        lassign $ref name strans mag angle columns rows points
        lassign $points x y cx cy rx ry
        if {$columns < 1 || $rows < 1} {
            error "an array of $name has $columns columns and $rows rows"
        }
        for {set column 0} {$column < $columns} {incr column} {
            for {set row 0} {$row < $rows} {incr row} {
                set px $x
                set py $y
                if {[llength $points] == 6} {
                    set px [expr {$x + ($cx - $x) * $column / double($columns) + ($rx - $x) * $row / double($rows)}]
                    set py [expr {$y + ($cy - $y) * $column / double($columns) + ($ry - $y) * $row / double($rows)}]
                }
                set child [compose $matrix [placement $strans $mag $angle $px $py]]
                lassign [flatten $cells $name $keys $child $stack] childShapes childLabels
                dict for {key polygons} $childShapes {
                    dict lappend shapes $key {*}$polygons
                }
                lappend labels {*}$childLabels
            }
        }
    }
    return [list $shapes $labels]
}
