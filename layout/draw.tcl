# Shared drawing procs for the cartune layout scripts

# Find the tree and the output folder from this file
set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]
set out_dir [file join $root build layout]
file mkdir $out_dir

# A script sets layout_cell to the cell it draws before it places devices,
# because each kit device is generated in a cell of its own and the script
# must load its own cell again afterwards.
set layout_cell ""

# Read a size list such as {w=5u l=1u ng=2} into a dict
# A device without ng is one finger.
proc size_dict {text} {
    set result [dict create]
    foreach item $text {
        lassign [split $item =] key value
        dict set result $key [string trimright $value u]
    }
    if {![dict exists $result ng]} {dict set result ng 1}
    return $result
}

# Draw rectangles and bars in microns
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc hbar {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vbar {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias between two metal levels
proc vias {x y from to} {
    set metals {- metal1 metal2 metal3 metal4 metal5 metal6}
    for {set level $from} {$level < $to} {incr level} {
        set lower [lindex $metals $level]
        set upper [lindex $metals [expr {$level + 1}]]
        if {$level == 5} {
            pad $lower $x $y 0.31
            pad $upper $x $y 0.82
            pad via5 $x $y 0.31
        } elseif {$level == 1} {
            # A column-wide landing keeps metal1 clear of the next column
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
            pad metal2 $x $y 0.2
            pad via1 $x $y 0.1
        } else {
            # Keep each landing pad above the minimum metal area
            pad $lower $x $y 0.2
            pad $upper $x $y 0.2
            pad via$level $x $y 0.1
        }
    }
}

# Draw a substrate or well tie strip with a metal1 rail on top
proc tie {kind x1 x2 y1 y2} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $diff $x1 $y1 $x2 $y2
    set ymid [expr {($y1 + $y2) / 2.0}]
    rect $cont [expr {$x1 + 0.07}] [expr {$ymid - 0.08}] [expr {$x2 - 0.07}] [expr {$ymid + 0.08}]
    rect metal1 [expr {$x1 + 0.02}] $y1 [expr {$x2 - 0.02}] $y2
}

# Close a p+ guard ring with a metal1 rail on every side
# A wider bottom side can serve as the vss strap.
proc guard_ring {x0 y0 x1 y1 width {bottom_width ""}} {
    if {$bottom_width eq ""} {set bottom_width $width}
    tie p $x0 $x1 $y0 [expr {$y0 + $bottom_width}]
    tie p $x0 $x1 [expr {$y1 - $width}] $y1
    rect psd $x0 $y0 [expr {$x0 + $width}] $y1
    rect psd [expr {$x1 - $width}] $y0 $x1 $y1
    rect psc [expr {$x0 + 0.22}] [expr {$y0 + 0.07}] [expr {$x0 + 0.38}] [expr {$y1 - 0.07}]
    rect psc [expr {$x1 - 0.38}] [expr {$y0 + 0.07}] [expr {$x1 - 0.22}] [expr {$y1 - 0.07}]
    rect metal1 [expr {$x0 + 0.02}] [expr {$y0 + 0.05}] [expr {$x0 + $width - 0.02}] [expr {$y1 - 0.05}]
    rect metal1 [expr {$x1 - $width + 0.02}] [expr {$y0 + 0.05}] [expr {$x1 - 0.02}] [expr {$y1 - 0.05}]
}

# Label a port at a point
proc label_port {name layer x y} {
    global port_index
    incr port_index
    box values [snap [expr {$x - 0.05}]] [snap [expr {$y - 0.05}]] [snap [expr {$x + 0.05}]] [snap [expr {$y + 0.05}]]
    label $name c $layer
    port make $port_index
}

# Place a kit MOS by its diffusion corner
# The generated cell is made once per size. Its contact columns, gates, gate
# contact row and centre come back in a dict so that the wiring can follow any
# size change.
# A cover below 100 shortens the source and drain contacts to that share of the
# finger, centred, which cuts the sidewall between neighbouring Metal1 columns.
proc mos {kind x0 y0 finger_w l nf {gate top} {cover 100}} {
    global mos_cache
    set finger_w [snap $finger_w]
    set key "$kind $finger_w $l $nf $gate $cover"
    if {![info exists mos_cache($key)]} {
        set topc [expr {$gate eq "top"}]
        set botc [expr {$gate eq "bottom"}]
        set params [dict create w $finger_w l $l nf $nf m 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0 doports 1 topc $topc botc $botc \
            full_metal 1 gate_ring 0 conn_gates 0 diffcov $cover]
        set params [dict merge [sg13g2::sg13_lv_${kind}_defaults] $params]
        catch {set params [sg13g2::sg13_lv_${kind}_check $params]}
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind {*}$params]
        load $cell
        set suffix [expr {$nf > 1 ? "0" : ""}]
        findlabel D$suffix
        set diff_y [lindex [box values] 1]
        if {$gate eq "none"} {
            set gate_y [expr {$diff_y + $finger_w / 2.0 + 0.22}]
        } else {
            findlabel G$suffix
            set gate_y [lindex [box values] 1]
        }
        load $::layout_cell
        set mos_cache($key) [list $cell $diff_y $gate_y]
    }
    lassign $mos_cache($key) cell diff_y gate_y
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 0.30}]
    set origin_x [expr {$x0 + $width / 2.0}]
    set origin_y [expr {$y0 + $finger_w / 2.0 - $diff_y}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $origin_x] [snap $origin_y]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$origin_x + ($i - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$origin_x + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    set contact_half [expr {max(($finger_w - 0.14) * $cover / 100.0, 0.16) / 2.0}]
    set ymid [expr {$y0 + $finger_w / 2.0}]
    return [dict create columns $columns gates $gates x0 $x0 x1 [expr {$x0 + $width}] \
        y0 $y0 y1 [expr {$y0 + $finger_w}] gy [expr {$origin_y + $gate_y}] width $width \
        c0 [expr {$ymid - $contact_half}] c1 [expr {$ymid + $contact_half}] \
        x $origin_x ymid $ymid]
}

proc mos_width {l nf} {
    return [expr {$nf * ($l + 0.38) + 0.30}]
}

# Reach rails and gate bars from device terminals
proc column_to {device index y} {
    set x [lindex [dict get $device columns] $index]
    if {$y < [dict get $device y0]} {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [dict get $device c1]
    } else {
        rect metal1 [expr {$x - 0.13}] [dict get $device c0] [expr {$x + 0.13}] $y
    }
}

proc gate_bar {device x_from x_to} {
    set gates [dict get $device gates]
    set gy [dict get $device gy]
    set left [expr {min([lindex $gates 0] - 0.13, $x_from)}]
    set right [expr {max([lindex $gates end] + 0.13, $x_to)}]
    hbar metal1 $left $right $gy 0.16
}

proc columns_of {device parity} {
    set result {}
    set i 0
    foreach x [dict get $device columns] {
        if {$i % 2 == $parity} {lappend result $i}
        incr i
    }
    return $result
}

# Generate a segmented resistor once per size
# The cell comes back with its outline and the top and bottom contact of every
# segment, in its own coordinates.
proc resistor_cell {type w l segments} {
    global resistor_cache
    set key "$type $w $l $segments"
    if {![info exists resistor_cache($key)]} {
        set params [dict merge [sg13g2::${type}_defaults] [dict create \
            w $w l $l nx $segments guard 0 bar 0 vias 0 doports 1]]
        catch {set params [sg13g2::${type}_check $params]}
        set cell [magic::gencell_makecell sg13g2::$type {*}$params]
        load $cell
        select top cell
        lassign [box values] x0 y0 x1 y1
        set tops {}
        set bottoms {}
        for {set i 0} {$i < $segments} {incr i} {
            findlabel R1_$i
            lappend tops [lrange [box values] 0 1]
            findlabel R2_$i
            lappend bottoms [lrange [box values] 0 1]
        }
        load $::layout_cell
        set resistor_cache($key) [list $cell $x0 $y0 $x1 $y1 $tops $bottoms]
    }
    return $resistor_cache($key)
}

# Place a resistor cell at an origin and chain its segments
proc chain_resistor {resistor origin_x origin_y} {
    lassign $resistor cell x0 y0 x1 y1 tops bottoms
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $origin_x] [snap $origin_y]

    # Link the segment ends, bottoms then tops in turn
    for {set k 0} {$k < [llength $tops] - 1} {incr k} {
        if {$k % 2 == 0} {
            set a [lindex $bottoms $k]
            set b [lindex $bottoms [expr {$k + 1}]]
        } else {
            set a [lindex $tops $k]
            set b [lindex $tops [expr {$k + 1}]]
        }
        set y [expr {$origin_y + [lindex $a 1]}]
        rect metal1 [expr {$origin_x + [lindex $a 0] - 0.23}] [expr {$y - 0.08}] \
            [expr {$origin_x + [lindex $b 0] + 0.23}] [expr {$y + 0.08}]
    }
}

# Write the cell's Magic files and its GDS
# Magic leaves the rhigh layers out of its GDS, so rhigh_marks.py adds them to
# the written file.
proc write_layout {block mag_dir} {
    global layout_cell layout_dir out_dir
    cd $mag_dir
    writeall force
    set gds_path [file join $out_dir $layout_cell.gds]
    gds write $gds_path
    puts "$block: marking rhigh resistors"
    puts [exec $::env(PYTHON_EXE) [file join $layout_dir rhigh_marks.py] $gds_path]
    puts "$block: wrote $gds_path"
}
