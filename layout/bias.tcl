# cartune_bias layout

# Load the shared drawing procs
source [file join [file dirname [file normalize [info script]]] draw.tcl]
set layout_cell cartune_bias

# Read the device table
source [file join $root xschem bias_sizes.tcl]
foreach {title devices} $bias_groups {
    foreach device $devices {
        lassign $device name type nets size
        set table($name) [list $type $nets [size_dict $size]]
    }
}

# Place one via cut with its landings
# Landings are narrow and tall, so neighbouring columns 0.51 um apart stay
# clear of each other while every landing keeps the minimum metal area.
proc via_cut {level x y} {
    set metals {- metal1 metal2 metal3 metal4 metal5 metal6}
    set lower [lindex $metals $level]
    set upper [lindex $metals [expr {$level + 1}]]
    switch -- $level {
        1 {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.38}] [expr {$x + 0.1}] [expr {$y + 0.38}]
            pad via1 $x $y 0.1
        }
        2 - 3 {
            rect $lower [expr {$x - 0.1}] [expr {$y - 0.38}] [expr {$x + 0.1}] [expr {$y + 0.38}]
            rect $upper [expr {$x - 0.1}] [expr {$y - 0.38}] [expr {$x + 0.1}] [expr {$y + 0.38}]
            pad via$level $x $y 0.1
        }
        4 {
            pad metal4 $x $y 0.31
            pad metal5 $x $y 0.31
            pad via4 $x $y 0.1
        }
        5 {
            pad metal5 $x $y 0.31
            pad metal6 $x $y 0.82
            pad via5 $x $y 0.31
        }
    }
}

# Drop onto a channel track: the track and the drop are the landings
proc track_via {level x y} {
    pad via$level $x $y 0.1
}

# Stack slim vias for the channel columns
proc slim_vias {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via_cut $level $x $y
    }
}

# Build placement units from the table
# A unit is one generator call: kind, finger width, l, finger count, the net of
# every contact column and the gate net. A plain device is one unit with its
# columns alternating source and drain.
proc unit_of {name} {
    global table
    lassign $table($name) type nets size
    lassign $nets drain gate source
    set ng [dict get $size ng]
    set columns {}
    for {set i 0} {$i <= $ng} {incr i} {
        lappend columns [expr {$i % 2 ? $drain : $source}]
    }
    return [list $name $type [expr {[dict get $size w] / $ng}] [dict get $size l] $ng $columns $gate]
}

# Split a device into one-finger units, for common-centroid rows
proc finger_units {name} {
    lassign [unit_of $name] name type finger_w l ng columns gate
    set result {}
    for {set i 0} {$i < $ng} {incr i} {
        lappend result [list $name.$i $type $finger_w $l 1 [lrange $columns 0 1] $gate]
    }
    return $result
}

# Start the cell
puts "bias: loading the device table"
catch {cellname delete cartune_bias}
cellname create cartune_bias
load cartune_bias
set port_index 0

# Order the rows
# The filter, the timers' sense devices and the output branch sit at the right
# edge, which faces the ring's source. The diode's source runs on its own
# quiet vdd net (vddq) that meets the rest of vdd only at the vdd pin.
set n_units {}
foreach name {MINV0N MEN MEV MSE MTR2 J1N J2N MTR I1N I2N I3N I3M I4N I5N RLN RLM MGR GNN GCN MSD MSI MSJ} {
    lappend n_units [unit_of $name]
}
set mn1 [finger_units MN1]
set mn2 [finger_units MN2]
lassign $table(MN1) type nets size
set dummy [list dummy n [expr {[dict get $size w] / [dict get $size ng]}] [dict get $size l] 1 {vss vss} vss]
lappend n_units $dummy
foreach pick {2 2 1 2 2 2 2 1 2 2} {
    if {$pick == 1} {
        set mn1 [lassign $mn1 unit]
    } else {
        set mn2 [lassign $mn2 unit]
    }
    lappend n_units $unit
}
lappend n_units $dummy
foreach name {MC2} {
    lappend n_units [unit_of $name]
}
lappend n_units {resistor RS}
foreach name {MNB MNA MCC MCN MGC MGD MDK MDN DTN MOK MON} {
    lappend n_units [unit_of $name]
}
lappend n_units {resistor RF}
lappend n_units [unit_of BPN]
lappend n_units {resistor RC}
lappend n_units [unit_of BCN]

set p_units {}
foreach name {MINV0P MEP MEC MED MSU GNP GNU GCP GCU MTL2 J1P J2P MTL I1P I2P I3P I3Q I4P I5P RLP RLQ} {
    lappend p_units [unit_of $name]
}
# The mirror pair shares its vdd column, so MP1 and MP2 are one two-finger unit
lassign $table(MP1) type nets size
lappend p_units [list MP12 p [dict get $size w] [dict get $size l] 2 {p1m vdd p2m} np]
foreach name {MQ1 MQ2 MPB MQB MCA MCB MGP MGQ MDS MDC DTP MT2 MT} {
    lappend p_units [unit_of $name]
}
foreach name {BCP BPP} {
    lappend p_units [unit_of $name]
}
lappend p_units [unit_of MOC]
set mos_unit [unit_of MOS]
lset mos_unit 5 [list vddq [lindex $table(MOS) 1 0]]
lappend p_units $mos_unit

# Size the rows
set gap 0.6
set margin 0.8
set rail_h 0.6
set y_rail_n 0.0
set y_n [expr {$y_rail_n + $rail_h + 0.9}]
set tallest_n 0
foreach unit $n_units {
    if {[lindex $unit 0] eq "resistor"} continue
    set tallest_n [expr {max($tallest_n, [lindex $unit 2])}]
}
set tallest_p 0
foreach unit $p_units {
    set tallest_p [expr {max($tallest_p, [lindex $unit 2])}]
}
puts "bias: tallest fingers $tallest_n um (NMOS) and $tallest_p um (PMOS)"

# Collect the terminals that reach the routing channel
# Each entry is net, x, y, and the row it comes from (n rises, p falls)
set terminals {}
proc terminal {net x y row} {
    global terminals
    lappend terminals [list $net $x $y $row]
}

# Wire one MOS unit: rail columns to the rail, the rest to the channel
# NMOS sit below the channel with their gates on top, PMOS above it with their
# gates at the bottom. A net on several columns is joined by a metal2 bar; the
# bar of the net further from the gate is run out past the unit's right edge,
# so its drop clears the other bar.
proc wire_unit {unit x0 row y_base rail rail_y} {
    lassign $unit name type finger_w l nf columns gate
    set kind [expr {$type eq "n" ? "nmos" : "pmos"}]
    if {$row eq "n"} {
        set device [mos $kind $x0 $y_base $finger_w $l $nf top]
    } else {
        set device [mos $kind $x0 [expr {$y_base - $finger_w}] $finger_w $l $nf bottom]
    }
    set xs [dict get $device columns]
    set c0 [dict get $device c0]
    set c1 [dict get $device c1]
    set gy [dict get $device gy]
    set x1 [dict get $device x1]

    # Group the columns by net
    set order {}
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $columns $i]
        if {$net eq $rail} {
            if {$row eq "n"} {
                rect metal1 [expr {[lindex $xs $i] - 0.13}] $rail_y [expr {[lindex $xs $i] + 0.13}] $c1
            } else {
                rect metal1 [expr {[lindex $xs $i] - 0.13}] $c0 [expr {[lindex $xs $i] + 0.13}] $rail_y
            }
            continue
        }
        if {![info exists at($net)]} {lappend order $net}
        lappend at($net) [lindex $xs $i]
    }

    # Put the drain near the gate and the source away from it
    set near [expr {$row eq "n" ? $c1 - 0.25 : $c0 + 0.25}]
    set far [expr {$row eq "n" ? $c0 + 0.25 : $c1 - 0.25}]
    if {$finger_w < 1.2} {
        set near [expr {($c0 + $c1) / 2.0}]
        set far $near
    }
    set nets [lsort -command [list near_first $columns] $order]
    set role 0
    foreach net $nets {
        set y [expr {$role == 0 ? $near : $far}]
        foreach x $at($net) {
            via_cut 1 $x $y
        }
        if {[llength $at($net)] == 1} {
            terminal $net [lindex $at($net) 0] $y $row
        } elseif {$role == 0} {
            hbar metal2 [expr {[lindex $at($net) 0] - 0.1}] [expr {[lindex $at($net) end] + 0.1}] $y 0.3
            terminal $net [lindex $at($net) [expr {[llength $at($net)] / 2}]] $y $row
        } else {
            set x_out [expr {$x1 + 0.45}]
            hbar metal2 [expr {[lindex $at($net) 0] - 0.1}] [expr {$x_out + 0.1}] $y 0.3
            terminal $net $x_out $y $row
        }
        incr role
    }

    # Join the gates and take them out at the left
    set gates [dict get $device gates]
    set x_gate [expr {$x0 - 0.45}]
    hbar metal1 [expr {$x_gate - 0.13}] [expr {[lindex $gates end] + 0.13}] $gy 0.16
    if {$gate eq $rail} {
        return [list $device $x_gate $gy]
    }
    via_cut 1 $x_gate $gy
    terminal $gate $x_gate $gy $row
    return [list $device $x_gate $gy]
}

# Order a unit's nets: the drain (odd columns) first
proc near_first {columns a b} {
    set ia [lsearch $columns $a]
    set ib [lsearch $columns $b]
    return [expr {($ib % 2) - ($ia % 2)}]
}

# Place a resistor by its lower left corner and chain its segments
proc place_resistor {name x0 y0 rail rail_y} {
    global table
    lassign $table($name) type nets size
    set resistor [resistor_cell $type [dict get $size w] [dict get $size l] [dict get $size series]]
    lassign $resistor cell bx0 by0 bx1 by1 tops bottoms
    set ox [expr {$x0 - $bx0}]
    set oy [expr {$y0 - $by0}]
    chain_resistor $resistor $ox $oy

    # Bring out the first end, and the last one to its rail or a terminal
    set first [lindex $tops 0]
    set x_first [expr {$ox + [lindex $first 0]}]
    set y_first [expr {$oy + [lindex $first 1]}]
    via_cut 1 $x_first $y_first
    terminal [lindex $nets 0] $x_first $y_first n
    if {[llength $tops] % 2 == 0} {
        set last [lindex $tops end]
    } else {
        set last [lindex $bottoms end]
    }
    set x_last [expr {$ox + [lindex $last 0]}]
    set y_last [expr {$oy + [lindex $last 1]}]
    if {[lindex $nets 1] eq $rail} {
        rect metal1 [expr {$x_last - 0.13}] $rail_y [expr {$x_last + 0.13}] [expr {$y_last + 0.08}]
    } else {
        via_cut 1 $x_last $y_last
        terminal [lindex $nets 1] $x_last $y_last n
    }
    return [expr {$x0 + $bx1 - $bx0}]
}

# Place the NMOS row
puts "bias: placing the NMOS row"
set x 2.0
set n_gates {}
set n_tie_x {}
set previous none
set rail_top_n [expr {$y_rail_n + $rail_h}]
foreach unit $n_units {
    if {[lindex $unit 0] eq "resistor"} {
        set x [expr {[place_resistor [lindex $unit 1] [expr {$x + 0.7}] $y_n vss $rail_top_n] + 0.7 + $gap}]
        set previous resistor
        continue
    }
    set x0 [expr {$x + $margin}]
    if {$x > 2.0 && $previous eq "mos"} {
        lappend n_tie_x [expr {$x - $gap / 2.0}]
    }
    lassign [wire_unit $unit $x0 n $y_n vss $rail_top_n] device x_gate gy
    lappend n_gates $gy
    if {[lindex $unit 6] eq "vss"} {
        lappend n_dummy_gates [list $x_gate $gy]
    }
    set x [expr {[dict get $device x1] + $margin + $gap}]
    set previous mos
}
set n_right $x

# Tie the NMOS row on both sides
set gate_top_n 0
foreach gy $n_gates {
    set gate_top_n [expr {max($gate_top_n, $gy)}]
}
set y_strap_n [expr {$gate_top_n + 0.6}]
foreach pair $n_dummy_gates {
    lassign $pair xg gy
    vbar metal1 $xg $gy [expr {$y_strap_n + 0.1}] 0.26
}

# Tie the substrate between neighbouring NMOS units
# A unit shorter than the row's tallest sits far below the top strap, so a
# tie column in each gap keeps every N+ area within reach of a tie.
foreach xt $n_tie_x {
    rect psd [expr {$xt - 0.3}] $y_rail_n [expr {$xt + 0.3}] [expr {$y_strap_n + $rail_h}]
    rect psc [expr {$xt - 0.08}] [expr {$y_rail_n + 0.07}] [expr {$xt + 0.08}] [expr {$y_strap_n + $rail_h - 0.07}]
    rect metal1 [expr {$xt - 0.13}] $y_rail_n [expr {$xt + 0.13}] [expr {$y_strap_n + $rail_h}]
}

# Assign one channel track per net
# pgate and pcas take the top tracks, each with a vdd shield on both sides,
# and vddq, the diode's own supply, lies next to them.
set nets {}
foreach item $terminals {
    set net [lindex $item 0]
    if {[lsearch $nets $net] < 0} {lappend nets $net}
}
foreach unit $p_units {
    foreach net [concat [lindex $unit 5] [lindex $unit 6]] {
        if {$net ne "vdd" && [lsearch $nets $net] < 0} {lappend nets $net}
    }
}
foreach net {vt vt2 pgate pcas vddq} {
    if {[lsearch $nets $net] < 0} {lappend nets $net}
}
set top_tracks {shield_a pgate shield_b pcas shield_c vddq}
set tracks {}
foreach net [lsort $nets] {
    if {[lsearch $top_tracks $net] < 0} {lappend tracks $net}
}
set tracks [concat $tracks [lreverse $top_tracks]]
set track_pitch 0.6
set y_channel [expr {$y_strap_n + $rail_h + 0.9}]
set index 0
foreach net $tracks {
    set track_y($net) [expr {$y_channel + $index * $track_pitch}]
    incr index
}
set y_channel_top [expr {$y_channel + ($index - 1) * $track_pitch + 0.9}]
puts "bias: [llength $tracks] channel tracks"

# Place the PMOS row
puts "bias: placing the PMOS row"
set y_strap_p [expr {$y_channel_top}]
set y_p [expr {$y_strap_p + $rail_h + 1.5 + $tallest_p}]
set y_rail_p [expr {$y_p + 0.9}]

# Align the PMOS row to the right edge, so the diode ends the row there
set p_width 0
foreach unit $p_units {
    set p_width [expr {$p_width + [mos_width [lindex $unit 3] [lindex $unit 4]] + 2 * $margin + $gap}]
}
set x [expr {max(2.0, $n_right - $p_width)}]
set p_gates {}
foreach unit $p_units {
    set x0 [expr {$x + $margin}]
    lassign [wire_unit $unit $x0 p $y_p vdd $y_rail_p] device x_gate gy
    lappend p_gates $gy
    set x [expr {[dict get $device x1] + $margin + $gap}]
}
set p_right $x
set gate_bottom_p $y_p
foreach gy $p_gates {
    set gate_bottom_p [expr {min($gate_bottom_p, $gy)}]
}
if {$gate_bottom_p < $y_strap_p + $rail_h + 0.5} {
    error "bias: PMOS gates reach the well tie strip"
}

# Size the cell
set cell_right [expr {max($n_right, $p_right) + 1.0}]
set x_spine [expr {$cell_right - 0.6}]
set x_edge [expr {$cell_right + 0.9}]

# Draw the tie strips and the well
puts "bias: drawing ties and the n-well"
tie p 0.6 $n_right $y_rail_n [expr {$y_rail_n + $rail_h}]
tie p 0.6 $n_right $y_strap_n [expr {$y_strap_n + $rail_h}]
tie n 0.6 [expr {$x_spine + 0.3}] $y_strap_p [expr {$y_strap_p + $rail_h}]
tie n 0.6 [expr {$x_spine + 0.3}] $y_rail_p [expr {$y_rail_p + $rail_h}]
rect nwell 0.0 [expr {$y_strap_p - 0.5}] [expr {$x_spine + 0.9}] [expr {$y_rail_p + $rail_h + 0.5}]
# Join the two well ties at the left end
rect metal1 0.62 $y_strap_p 1.2 [expr {$y_rail_p + $rail_h}]

# Place the capacitor arrays above the PMOS row
# Each array is name, columns and rows. The generator joins the plates of each
# column, and the script joins the columns: metal5 across the bottom plates,
# a TopMetal1 strap below the array across the top plates.
puts "bias: placing the capacitor arrays"
proc cap_cell {name columns rows} {
    global table
    lassign $table($name) type nets size
    set params [dict merge [sg13g2::cap_cmim_defaults] [dict create \
        w [dict get $size w] l [dict get $size l] nx $columns ny $rows doports 1]]
    catch {set params [sg13g2::cap_cmim_check $params]}
    return [magic::gencell_makecell sg13g2::cap_cmim {*}$params]
}

# Find a riser position under a span, clear of every PMOS drop, rightmost first
proc free_x {from to {avoid {}}} {
    global terminals
    set busy $avoid
    foreach item $terminals {
        lassign $item net x y row
        if {$row eq "p"} {lappend busy $x}
    }
    for {set x [snap $to]} {$x >= $from} {set x [expr {$x - 0.05}]} {
        set clear 1
        foreach b $busy {
            if {abs($x - $b) < 0.9} {
                set clear 0
                break
            }
        }
        if {$clear} {return $x}
    }
    error "bias: no free riser position between $from and $to"
}

set arrays {CF 4 4 CC 2 1 CT 2 1 CT2 1 1}
set y_caps [expr {$y_rail_p + $rail_h + 4.0}]
set x_right [expr {$x_spine - 1.5}]
set cap_top 0
set risers {}
foreach {name columns rows} $arrays {
    lassign $table($name) type nets size
    lassign $nets top_net bottom_net
    set cell [cap_cell $name $columns $rows]
    load $cell
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    load cartune_bias
    set x0 [expr {$x_right - ($bx1 - $bx0)}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap [expr {$x0 - $bx0}]] [snap [expr {$y_caps - $by0}]]
    set y1 [expr {$y_caps + $by1 - $by0}]
    set cap_top [expr {max($cap_top, $y1)}]
    rect metal5 $x0 $y_caps $x_right [expr {$y_caps + 0.9}]
    # The top plates start about 1 um inside the array, so the strap reaches in
    set reach 1.2
    rect metal6 [expr {$x0 + 0.8}] [expr {$y_caps - 2.4}] [expr {$x_right - 0.8}] [expr {$y_caps + $reach}]

    # Take the top plate down to its track
    set x_top [free_x [expr {$x0 + 1.5}] [expr {$x_right - 1.5}]]
    set y_via [expr {$y_caps - 1.5}]
    via_cut 5 $x_top $y_via
    via_cut 4 $x_top $y_via
    lappend risers [list $top_net $x_top $y_via]

    # Take the bottom plate to its supply
    set y_tab [expr {$y_caps - 3.2}]
    switch -- $bottom_net {
        vdd {
            set x_bottom [expr {$x0 + 1.5}]
            if {$name eq "CF"} {
                # The diode's own vdd line starts here
                set x_bottom [free_x [expr {$x0 + 1.5}] [expr {$x_top - 2.0}]]
                rect metal5 [expr {$x_bottom - 0.31}] $y_tab [expr {$x_bottom + 0.31}] $y_caps
                via_cut 4 $x_bottom $y_tab
                lappend risers [list vddq $x_bottom $y_tab]
            } else {
                rect metal5 [expr {$x_bottom - 0.31}] $y_tab [expr {$x_bottom + 0.31}] $y_caps
                via_cut 4 $x_bottom $y_tab
                set y_tie [expr {$y_rail_p + $rail_h / 2.0}]
                vbar metal4 $x_bottom $y_tie $y_tab 0.3
                slim_vias $x_bottom $y_tie 1 4
            }
        }
        vss {
            lappend to_ring [list $x0 $x_right $y1]
        }
    }
    set x_right [expr {$x0 - 3.0}]
}
set caps_left [expr {$x_right + 3.0}]

# Draw the channel tracks and the drops into them
puts "bias: routing the channel"
foreach item $terminals {
    lassign $item net x y row
    lappend span($net) $x
}
foreach item $risers {
    lassign $item net x y
    lappend span($net) $x
}
foreach net {pgate pcas vddq shield_a shield_b shield_c} {
    lappend span($net) $x_spine $x_edge
}
lappend span(en) $x_spine $x_edge
lappend span(ready) $x_spine $x_edge
foreach net $tracks {
    if {![info exists span($net)]} {
        error "bias: net $net has no terminal"
    }
    set xs [lsort -real $span($net)]
    hbar metal3 [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $track_y($net) 0.3
}
foreach item $terminals {
    lassign $item net x y row
    set ty $track_y($net)
    if {$row eq "n"} {
        vbar metal2 $x $y [expr {$ty + 0.15}] 0.2
        track_via 2 $x $ty
    } else {
        slim_vias $x $y 2 4
        vbar metal4 $x [expr {$ty - 0.15}] $y 0.2
        track_via 3 $x $ty
    }
}
foreach item $risers {
    lassign $item net x y
    vbar metal4 $x [expr {$track_y($net) - 0.15}] $y 0.3
    track_via 3 $x $track_y($net)
}

# Join the rest of vdd to the vddq track only at the vdd pin
# The spine takes the well ties and the shields down to the right end of the
# vddq track, where the vdd pin sits.
set y_pin $track_y(vddq)
vbar metal2 $x_spine [expr {$y_pin - 0.15}] [expr {$y_rail_p + $rail_h}] 0.3
foreach y [list [expr {$y_strap_p + $rail_h / 2.0}] [expr {$y_rail_p + $rail_h / 2.0}]] {
    via_cut 1 $x_spine $y
}
foreach net {shield_a shield_b shield_c vddq} {
    track_via 2 $x_spine $track_y($net)
}

# Close a vss guard ring around the cell
puts "bias: drawing the guard ring"
set ring_x0 -1.8
set ring_y0 -1.8
set ring_x1 [expr {$x_edge + 1.8}]
set ring_y1 [expr {$cap_top + 3.0}]
set ring_w 0.6
guard_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_w

# Join the NMOS ties to the ring at the left
foreach y [list $y_rail_n $y_strap_n] {
    rect metal1 [expr {$ring_x0 + 0.3}] $y 0.62 [expr {$y + $rail_h}]
}

# Take the vss plates of the timer capacitors up to the ring
foreach item $to_ring {
    lassign $item x0 x1 y1
    set x [expr {$x0 + 1.5}]
    set y_ring [expr {$ring_y1 - $ring_w / 2.0}]
    rect metal5 [expr {$x - 0.31}] [expr {$y1 - 0.3}] [expr {$x + 0.31}] [expr {$y_ring + 0.31}]
    slim_vias $x $y_ring 1 5
}

# Label the ports in SPICE order
puts "bias: labelling ports"
label_port vdd metal3 [expr {$x_edge - 0.3}] $y_pin
label_port vss metal1 [expr {$ring_x0 + 0.3}] [expr {($ring_y0 + $ring_y1) / 2.0}]
label_port en metal3 [expr {$x_edge - 0.3}] $track_y(en)
label_port pgate metal3 [expr {$x_edge - 0.3}] $track_y(pgate)
label_port pcas metal3 [expr {$x_edge - 0.3}] $track_y(pcas)
label_port ready metal3 [expr {$x_edge - 0.3}] $track_y(ready)

# Write the layout
puts "bias: writing GDS"
puts [format "bias: cell size %.2f x %.2f um" [expr {$ring_x1 - $ring_x0}] [expr {$ring_y1 - $ring_y0}]]
write_layout bias $out_dir
quit -noprompt
