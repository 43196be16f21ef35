# cartune_ring layout

# Load the shared drawing procs
source [file join [file dirname [file normalize [info script]]] draw.tcl]
set layout_cell cartune_ring

# Read sizes
source [file join $root xschem ring_sizes.tcl]
foreach role [array names size] {
    set dev($role) [size_dict $size($role)]
}
set cap_size [size_dict $load_cap]
set res_size [size_dict $load_res]
set divider_size [size_dict $divider_res]

# Start the cell
puts "ring: loading sizes"
catch {cellname delete cartune_ring}
cellname create cartune_ring
load cartune_ring
set port_index 0

# Size the stage tile
# Varactor rows from the bottom up
# The rows abut at twice the gate extension, so the gates of each finger column
# merge across the gaps. The one-finger row leaves the second column short, so
# it goes at the bottom, away from the gate bar on top.
set groups {
    {bk0 unit 1}
    {vct fine 2}
    {bk1 unit 2}
    {bk2 unit 2}
    {bk2 unit 2}
}

set x_out 0.6
set x_dev 1.3
# Short source and drain contacts keep the ring nodes off the neighbouring columns
set inv_cover 10
set varactor_cover 20
set widest 0
foreach group $groups {
    lassign $group net role count
    set nf [expr {$count * [dict get $dev($role) ng]}]
    set widest [expr {max($widest, [mos_width [dict get $dev($role) l] $nf])}]
}
foreach role {inv_n inv_p} {
    set widest [expr {max($widest, [mos_width [dict get $dev($role) l] [dict get $dev($role) ng]])}]
}
set cap_plate [expr {[dict get $cap_size w] + 1.2}]
# Leave the MIM space to TopMetal1 (0.6 um) and the far plate space to the next riser pad
set widest [expr {max($widest, $cap_plate + 0.8)}]
set pitch [snap [expr {$x_dev + $widest + 0.7}]]
set tile_count 7
set row_right [expr {$tile_count * $pitch}]
set stage_at {0 1 5 2 4 3 0}
puts "ring: tile pitch $pitch um"

# Stack the ring rows
set rail_h 0.6
set y 0.0
set rail_y(r0) $y
set y [expr {$y + $rail_h + 0.6}]
set row_gap 0.36
set row 0
foreach group $groups {
    lassign $group net role count
    set w [expr {[dict get $dev($role) w] / [dict get $dev($role) ng]}]
    set row_y($row) $y
    lappend strap_y($net) [expr {$y + $w / 2.0}]
    set y [expr {$y + $w + $row_gap}]
    incr row
}
# The gate bar sits on top, so the out riser starts at the varactors' upper edge
set gate_bar_y [expr {$y - $row_gap + 0.25}]
set rail_y(r1) [expr {$gate_bar_y + 0.45}]
set y [expr {$rail_y(r1) + $rail_h + 0.5}]
set inv_n_y $y
set inv_n_w [expr {[dict get $dev(inv_n) w] / [dict get $dev(inv_n) ng]}]
# Share track rows between ring tracks whose spans do not overlap
# With the tiles in the order 1 5 2 4 3, tap and n3 fit on one row and n4 and
# n5 on another, so three rows at a wide pitch carry the five nodes. The row of
# n2, which spans the most tracks, lies at the edge of the band.
set track_pitch 1.5
set track_y0 [expr {$inv_n_y + $inv_n_w + 0.22 + 0.75}]
set track_row {n2 0 tap 1 n3 1 n4 2 n5 2}
dict for {node index} $track_row {
    set track_y($node) [expr {$track_y0 + $index * $track_pitch}]
}
set inv_p_w [expr {[dict get $dev(inv_p) w] / [dict get $dev(inv_p) ng]}]
set inv_p_y [expr {$track_y0 + 2 * $track_pitch + 0.75 + 0.22}]
set well_y0 [expr {$inv_p_y - 0.22 - 0.5}]
set vrail_tie_y0 [expr {$inv_p_y + $inv_p_w + 0.5}]
set vrail_tie_y1 [expr {$vrail_tie_y0 + 1.0}]
set well_y1 [expr {$vrail_tie_y1 + 0.4}]

# Stack the load rows
set rail_y(r2) [expr {$well_y1 + 0.5}]
set load_n_w [expr {[dict get $dev(load_n) w] / [dict get $dev(load_n) ng]}]
set load_n_y [expr {$rail_y(r2) + $rail_h + 0.5}]
set load_well_y0 [expr {max($load_n_y + $load_n_w + 0.22 + 0.5, $well_y1 + 1.9)}]
set load_p_w [expr {[dict get $dev(load_p) w] / [dict get $dev(load_p) ng]}]
set load_p_y [expr {$load_well_y0 + 0.22 + 0.5}]
set vdd_tie_y0 [expr {$load_p_y + $load_p_w + 0.5}]
set vdd_tie_y1 [expr {$vdd_tie_y0 + 1.0}]
set load_well_y1 [expr {$vdd_tie_y1 + 0.4}]
set lane_pitch 1.3
set lane_y0 [expr {$load_well_y1 + 1.2}]
set rail_y(r3) [expr {$lane_y0 + 3 * $lane_pitch + 1.0}]
# The far_bias strap runs just under r3, where its via landings clear the rail's metal1
set far_strap_y [expr {$rail_y(r3) - 0.42}]
# The load capacitor sits over the P inverter, so the out riser ends at its drains
set cap_y [expr {$inv_p_y + $inv_p_w / 2.0}]
set cap_x [expr {$x_out + 0.9 + $cap_plate / 2.0}]
set x_far [expr {$cap_x - $cap_plate / 2.0 + 0.9}]

# Stack the divider lanes below the bottom rail
set divider_lanes [expr {2 * [dict get $divider_size series]}]
for {set lane 0} {$lane < $divider_lanes} {incr lane} {
    set divider_y($lane) [expr {$rail_y(r0) - 1.0 - $lane * $lane_pitch}]
}
set divider_bottom [expr {$divider_y([expr {$divider_lanes - 1}]) - 0.4}]

# Draw one stage tile; a dummy ties every terminal to its supply
proc stage_tile {tx stage} {
    global dev groups x_out x_dev inv_cover varactor_cover row_y strap_y gate_bar_y inv_n_y inv_p_y rail_y rail_h \
        track_y vrail_tie_y0 well_y1 x_in_of
    set dummy [expr {$stage == 0}]

    # Place the inverter
    set nf_n [dict get $dev(inv_n) ng]
    set nf_p [dict get $dev(inv_p) ng]
    set w_n [expr {[dict get $dev(inv_n) w] / $nf_n}]
    set w_p [expr {[dict get $dev(inv_p) w] / $nf_p}]
    set n [mos nmos [expr {$tx + $x_dev}] $inv_n_y $w_n [dict get $dev(inv_n) l] $nf_n top $inv_cover]
    set center [expr {([dict get $n x0] + [dict get $n x1]) / 2.0}]
    set p_width [mos_width [dict get $dev(inv_p) l] $nf_p]
    set p [mos pmos [expr {$center - $p_width / 2.0}] $inv_p_y $w_p [dict get $dev(inv_p) l] $nf_p bottom $inv_cover]
    set rail_n_top [expr {$rail_y(r1) + $rail_h}]

    if {$dummy} {
        foreach i [columns_of $n 0] {column_to $n $i $rail_n_top}
        foreach i [columns_of $n 1] {column_to $n $i $rail_n_top}
        foreach i [columns_of $p 0] {column_to $p $i $vrail_tie_y0}
        foreach i [columns_of $p 1] {column_to $p $i $vrail_tie_y0}
        set first_n [lindex [dict get $n columns] 0]
        gate_bar $n [expr {$first_n - 0.13}] $first_n
        rect metal1 [expr {$first_n - 0.13}] [dict get $n c0] [expr {$first_n + 0.13}] [expr {[dict get $n gy] + 0.08}]
        set first_p [lindex [dict get $p columns] 0]
        gate_bar $p [expr {$first_p - 0.13}] $first_p
        rect metal1 [expr {$first_p - 0.13}] [expr {[dict get $p gy] - 0.08}] [expr {$first_p + 0.13}] [dict get $p c1]
        return
    }

    # Tie sources, join drains on metal2
    foreach i [columns_of $n 0] {column_to $n $i $rail_n_top}
    foreach i [columns_of $p 0] {column_to $p $i $vrail_tie_y0}
    set out_x [expr {$tx + $x_out}]
    foreach device [list $n $p] {
        set ymid [expr {([dict get $device y0] + [dict get $device y1]) / 2.0}]
        set last 0
        foreach i [columns_of $device 1] {
            set x [lindex [dict get $device columns] $i]
            vias $x $ymid 1 2
            set last $x
        }
        hbar metal2 [expr {$out_x - 0.15}] [expr {$last + 0.15}] $ymid 0.3
    }

    # Join the gates into the stage input
    set x_in $center
    set x_in_of($stage) [expr {$x_in - $tx}]
    gate_bar $n $x_in $x_in
    gate_bar $p $x_in $x_in
    vbar metal1 $x_in [dict get $n gy] [dict get $p gy] 0.26

    # Place the varactor rows
    set row 0
    set right 0
    foreach group $groups {
        lassign $group net role count
        set ng [dict get $dev($role) ng]
        set nf [expr {$count * $ng}]
        set w [expr {[dict get $dev($role) w] / $ng}]
        set l [dict get $dev($role) l]
        set v [mos nmos [expr {$tx + $x_dev}] $row_y($row) $w $l $nf none $varactor_cover]
        set y [expr {$row_y($row) + $w / 2.0}]
        foreach x [dict get $v columns] {
            vias $x $y 1 3
        }
        set right [expr {max($right, [lindex [dict get $v gates] end] + $l / 2.0)}]
        incr row
    }

    # Join the finger columns above the rows and contact them at the out riser
    rect poly [expr {$out_x - 0.15}] [expr {$gate_bar_y - 0.15}] $right [expr {$gate_bar_y + 0.15}]
    pad pc $out_x $gate_bar_y 0.08
    vias $out_x $gate_bar_y 1 2
    return [list $n $p]
}

# Place the tiles
puts "ring: placing stage tiles"
for {set position 0} {$position < $tile_count} {incr position} {
    set stage [lindex $stage_at $position]
    set tx [expr {$position * $pitch}]
    stage_tile $tx $stage
    if {$stage > 0} {
        set tile_x($stage) $tx
    }
}
set x_in $x_in_of(1)

# Draw the ring well, its tie and the vss rails
puts "ring: drawing wells and rails"
rect nwell -0.6 $well_y0 [expr {$row_right + 0.6}] $well_y1
tie n -0.3 [expr {$row_right + 0.3}] $vrail_tie_y0 $vrail_tie_y1
foreach rail {r0 r1 r2 r3} {
    set x_left -0.3
    tie p $x_left [expr {$row_right + 0.3}] $rail_y($rail) [expr {$rail_y($rail) + $rail_h}]
}

# Name the stage nodes
proc node_of {stage} {
    return [expr {$stage == 1 ? "tap" : "n$stage"}]
}
proc input_of {stage} {
    return [node_of [expr {$stage == 1 ? 5 : $stage - 1}]]
}

# Draw the ring tracks and the risers into them
puts "ring: routing ring nodes"
set riser_bottom [expr {$gate_bar_y - 0.2}]
set riser_top [expr {$cap_y + 0.2}]
foreach stage {1 2 3 4 5} {
    set node [node_of $stage]
    set target [expr {$stage == 5 ? 1 : $stage + 1}]
    set from [expr {$tile_x($stage) + $x_out}]
    set to [expr {$tile_x($target) + $x_in}]
    set y $track_y($node)
    set left [expr {min($from, $to) - 0.15}]
    set right [expr {max($from, $to) + 0.15}]
    hbar metal3 $left $right $y 0.3
    set track_span($node) [list $left $right]

    # Run the out riser from the varactors to the load capacitor
    vbar metal2 $from $riser_bottom $riser_top 0.3
    vias $from $y 2 3
    vias $from $cap_y 2 6

    # Drop the input onto the gate strap
    vias $to $y 1 3
}

# Make a straight rhigh cell and read half its length
proc rhigh_lane_cell {size} {
    set params [dict merge [sg13g2::rhigh_defaults] [dict create \
        w [dict get $size w] l [dict get $size l] guard 0 bar 0 vias 0 doports 1]]
    catch {set params [sg13g2::rhigh_check $params]}
    set cell [magic::gencell_makecell sg13g2::rhigh {*}$params]
    load $cell
    findlabel R1
    set half [lindex [box values] 1]
    load cartune_ring
    return [list $cell $half]
}

# Draw the dummy loads beside their own stages
puts "ring: placing dummy loads"
lassign [rhigh_lane_cell $res_size] res_cell res_half
# Keep the top plate contact to one TopMetal1 width at the riser side, so the
# ring node carries no wide TopMetal1 plate over the far plate's margin
set cap_params [dict merge [sg13g2::cap_cmim_defaults] [dict create \
    w [dict get $cap_size w] l [dict get $cap_size l] doports 1 ccov +40]]
catch {set cap_params [sg13g2::cap_cmim_check $cap_params]}
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim {*}$cap_params]
set contact_w [expr {([dict get $cap_size w] - 0.4) * 0.4}]
set contact_right [expr {-[dict get $cap_size w] / 2.0 + 0.2 + $contact_w}]

set lane 0
set res_right 0
set res_left -0.3
for {set position 1} {$position < $tile_count - 1} {incr position} {
    set stage [lindex $stage_at $position]
    set tx [expr {$position * $pitch}]
    set out_x [expr {$tx + $x_out}]
    set cx [expr {$tx + $cap_x}]

    # Bridge the out riser to the capacitor top plate on TopMetal1
    rect metal6 [expr {$out_x - 0.82}] [expr {$cap_y - $contact_w / 2.0}] \
        [expr {$cx + $contact_right}] [expr {$cap_y + $contact_w / 2.0}]

    # Stage 1 feeds the buffer, so its tile keeps the bridge metal but no capacitor
    if {$stage == 1} continue

    box values 0 0 0 0
    getcell $cap_cell child 0 0 parent [snap $cx] [snap $cap_y]

    # Place the gate loads
    set far_x [expr {$tx + $x_far}]
    foreach {kind role y gate} [list nmos load_n $load_n_y top pmos load_p $load_p_y bottom] {
        set ng [dict get $dev($role) ng]
        set l [dict get $dev($role) l]
        set w [expr {[dict get $dev($role) w] / $ng}]
        set x0 [expr {$far_x - [mos_width $l $ng] / 2.0}]
        set load($kind) [mos $kind $x0 $y $w $l $ng $gate]
    }
    foreach device [list $load(nmos) $load(pmos)] rail [list [expr {$rail_y(r2) + $rail_h}] $vdd_tie_y0] {
        set i 0
        foreach x [dict get $device columns] {
            column_to $device $i $rail
            incr i
        }
    }
    gate_bar $load(nmos) $far_x $far_x
    gate_bar $load(pmos) $far_x $far_x
    vbar metal1 $far_x [dict get $load(nmos) gy] [dict get $load(pmos) gy] 0.26
    set strap_mid [expr {([dict get $load(nmos) gy] + [dict get $load(pmos) gy]) / 2.0}]
    vias $far_x $strap_mid 1 2

    # Run the resistor along its own lane to the far_bias strap
    set lane_y [expr {$lane_y0 + $lane * $lane_pitch}]
    if {$lane < 2} {
        set res_x [expr {$far_x + $res_half}]
        set far_end [expr {$res_x + $res_half}]
    } else {
        set res_x [expr {$far_x - $res_half}]
        set far_end [expr {$res_x - $res_half}]
    }
    box values 0 0 0 0
    getcell $res_cell 90 child 0 0 parent [snap $res_x] [snap $lane_y]
    set res_right [expr {max($res_right, $res_x + $res_half)}]
    set res_left [expr {min($res_left, $far_end - 0.3)}]
    vias $far_x $lane_y 1 2
    vbar metal1 $far_end [expr {$lane_y - 0.2}] $far_strap_y 0.26
    vias $far_end $far_strap_y 1 2
    lappend far_ends $far_end
    # Drop onto the bottom plate clear of the drain strap below it
    set far_y [expr {$cap_y + 2.4}]
    vbar metal2 $far_x [expr {$far_y - 0.2}] [expr {$lane_y + 0.2}] 0.3
    vias $far_x $far_y 2 5
    incr lane
}

# Draw the load well with its vdd tie
tie p $res_left 0.3 $rail_y(r3) [expr {$rail_y(r3) + $rail_h}]
rect nwell -0.6 $load_well_y0 [expr {$row_right + 0.6}] $load_well_y1
tie n -0.3 [expr {$row_right + 0.3}] $vdd_tie_y0 $vdd_tie_y1

# Draw the far plate divider below the bottom rail
# Each resistor runs out along one lane and back along the next, which brings
# both of its ends to the right. The vdd and far_bias lines come down the free
# column beside the tiles there.
puts "ring: placing far plate divider"
if {$divider_lanes % 4} {
    error "ring: the divider resistors need an even segment count to end at the right"
}
lassign [rhigh_lane_cell $divider_size] divider_cell divider_half
set divider_right [expr {$row_right + 2.6}]
set divider_left [expr {$divider_right - 2 * $divider_half}]
for {set lane 0} {$lane < $divider_lanes} {incr lane} {
    box values 0 0 0 0
    getcell $divider_cell 90 child 0 0 parent [snap [expr {$divider_right - $divider_half}]] [snap $divider_y($lane)]
}
for {set lane 0} {$lane < $divider_lanes - 1} {incr lane} {
    set x [expr {$lane % 2 ? $divider_right : $divider_left}]
    vbar metal1 $x [expr {$divider_y([expr {$lane + 1}]) - 0.2}] [expr {$divider_y($lane) + 0.2}] 0.26
}

# Feed the top end from the load well tie
set vdd_link_y [expr {($vdd_tie_y0 + $vdd_tie_y1) / 2.0}]
set x_tie_end [expr {$row_right - 0.1}]
vias $divider_right $divider_y(0) 1 2
vias $x_tie_end $vdd_link_y 1 2
vbar metal2 $divider_right [expr {$divider_y(0) - 0.2}] [expr {$vdd_link_y + 0.15}] 0.3
hbar metal2 [expr {$x_tie_end - 0.15}] [expr {$divider_right + 0.15}] $vdd_link_y 0.3

# Take the middle of the divider up to the far_bias strap
set x_far_bias [expr {$divider_right + 0.8}]
set middle [expr {$divider_lanes / 2}]
set middle_y [expr {($divider_y([expr {$middle - 1}]) + $divider_y($middle)) / 2.0}]
hbar metal1 [expr {$divider_right - 0.13}] [expr {$x_far_bias + 0.13}] $middle_y 0.26
vias $x_far_bias $middle_y 1 2
vbar metal2 $x_far_bias [expr {$middle_y - 0.2}] [expr {$far_strap_y + 0.15}] 0.3

# Join the far ends and the divider under the vss rail
set far_ends [lsort -real $far_ends]
hbar metal2 [expr {[lindex $far_ends 0] - 0.2}] [expr {max([lindex $far_ends end] + 0.2, $x_far_bias + 0.15)}] $far_strap_y 0.3

# Size the end block
set logic_pitch 2.0
set logic_n_w [expr {[dict get $dev(logic_n) w] / [dict get $dev(logic_n) ng]}]
set logic_p_w [expr {[dict get $dev(logic_p) w] / [dict get $dev(logic_p) ng]}]
set source_ng [dict get $dev(src) ng]
set source_rows 1
for {set candidate 1} {$candidate <= $source_ng} {incr candidate} {
    if {$source_ng % $candidate || [dict get $dev(cas) ng] % $candidate} continue
    set source_rows $candidate
    if {[mos_width [dict get $dev(src) l] [expr {$source_ng / $candidate}]] <= 36.0 &&
        [mos_width [dict get $dev(cas) l] [expr {[dict get $dev(cas) ng] / $candidate}]] <= 36.0} break
}
set source_fingers [expr {$source_ng / $source_rows}]
set cas_fingers [expr {[dict get $dev(cas) ng] / $source_rows}]
set block_width [expr {max([mos_width [dict get $dev(src) l] $source_fingers],
    [mos_width [dict get $dev(cas) l] $cas_fingers], 5 * $logic_pitch)}]
set end_well_x1 -2.5
set block_x0 [expr {$end_well_x1 - 0.5 - $block_width}]
set x_pcas [expr {$block_x0 - 0.8}]
set x_pgate [expr {$block_x0 - 1.5}]
# The vdd bus runs on metal3 left of the pgate and pcas columns, which the bias
# reaches on metal2 underneath it
set bus_x1 [expr {$block_x0 - 2.0}]
set bus_x0 [expr {$bus_x1 - 2.2}]
set x_vdd [expr {($bus_x0 + $bus_x1) / 2.0}]
set x_mid -2.0
set x_vrail -1.3
puts "ring: end block $source_rows rows of $source_fingers source fingers"

# Place the band drivers and the enable inverter
puts "ring: placing end block"
set logic_n_y [expr {$rail_y(r0) + $rail_h + 0.6}]
set end_well_y0 [expr {$logic_n_y + $logic_n_w + 0.45}]
set logic_p_y [expr {$end_well_y0 + 0.5}]
set logic_tie_y0 [expr {$logic_p_y + $logic_p_w + 0.5}]
set logic_tie_y1 [expr {$logic_tie_y0 + 1.0}]
set column 0
foreach {net input} {bk0 band0 bk1 band1 bk2 band2 enb en} {
    set x0 [expr {$block_x0 + $column * $logic_pitch}]
    set n [mos nmos $x0 $logic_n_y $logic_n_w [dict get $dev(logic_n) l] [dict get $dev(logic_n) ng] top]
    set p [mos pmos $x0 $logic_p_y $logic_p_w [dict get $dev(logic_p) l] [dict get $dev(logic_p) ng] bottom]
    column_to $n 0 [expr {$rail_y(r0) + $rail_h}]
    column_to $p 0 $logic_tie_y0
    set gate_x [lindex [dict get $n gates] 0]
    gate_bar $n $gate_x $gate_x
    gate_bar $p $gate_x $gate_x
    vbar metal1 $gate_x [dict get $n gy] [dict get $p gy] 0.26
    set logic_gate_mid [expr {([dict get $n gy] + [dict get $p gy]) / 2.0}]
    # Take the input left between the devices, where a via stack clears the drains
    set x_escape [expr {$x0 - 0.5}]
    hbar metal1 $x_escape $gate_x $logic_gate_mid 0.2
    vias $x_escape $logic_gate_mid 1 4
    set escape($input) $x_escape
    set drain_x [lindex [dict get $n columns] 1]
    set n_mid [expr {([dict get $n y0] + [dict get $n y1]) / 2.0}]
    set p_mid [expr {([dict get $p y0] + [dict get $p y1]) / 2.0}]
    vias $drain_x $n_mid 1 2
    vias $drain_x $p_mid 1 2
    set top $p_mid
    if {[info exists strap_y($net)]} {
        foreach y $strap_y($net) {
            set top [expr {max($top, $y)}]
            vias $drain_x $y 2 3
        }
        set strap_left($net) [expr {$drain_x - 0.2}]
    }
    vbar metal2 $drain_x [expr {$n_mid - 0.2}] [expr {$top + 0.2}] 0.4
    set enb_x $drain_x
    set enb_n_mid $n_mid
    incr column
}

# Pull vrail down from enb
set x0 [expr {$block_x0 + $column * $logic_pitch}]
set pd [mos nmos $x0 $logic_n_y [expr {[dict get $dev(pulldown) w] / [dict get $dev(pulldown) ng]}] \
    [dict get $dev(pulldown) l] [dict get $dev(pulldown) ng] top]
# The drains take the even columns, so both end columns are vrail and the
# metal1 run to the vrail column leaves from the right end.
foreach i [columns_of $pd 1] {column_to $pd $i [expr {$rail_y(r0) + $rail_h}]}
set pd_gate [lindex [dict get $pd gates] 0]
gate_bar $pd $pd_gate $pd_gate
vbar metal1 $pd_gate [dict get $pd gy] $logic_gate_mid 0.26
vias $pd_gate $logic_gate_mid 1 2
hbar metal2 $enb_x $pd_gate $logic_gate_mid 0.3
set pd_drains [columns_of $pd 0]
set pd_mid [expr {([dict get $pd y0] + [dict get $pd y1]) / 2.0}]
if {[llength $pd_drains] > 1} {
    foreach i $pd_drains {vias [lindex [dict get $pd columns] $i] $pd_mid 1 2}
    hbar metal2 [expr {[lindex [dict get $pd columns] 0] - 0.2}] [expr {[lindex [dict get $pd columns] end] + 0.2}] $pd_mid 0.4
}
hbar metal1 [lindex [dict get $pd columns] end] [expr {$x_vrail + 0.13}] $pd_mid 0.4
vias $x_vrail $pd_mid 1 2

# Place the cascode rows above the drivers
set y [expr {$logic_tie_y1 + 0.5}]
foreach strap [concat $strap_y(bk0) $strap_y(bk1) $strap_y(bk2)] {
    set y [expr {max($y, $strap + 0.6)}]
}
set cas_w [expr {[dict get $dev(cas) w] / [dict get $dev(cas) ng]}]
set src_w [expr {[dict get $dev(src) w] / [dict get $dev(src) ng]}]
set mid_bottom $y
set ties [list $logic_tie_y0 $logic_tie_y1]
for {set row 0} {$row < $source_rows} {incr row} {
    hbar metal1 $block_x0 [expr {$x_mid + 0.13}] [expr {$y + 0.2}] 0.4
    vias $x_mid [expr {$y + 0.2}] 1 3
    set c [mos pmos $block_x0 [expr {$y + 0.8}] $cas_w [dict get $dev(cas) l] $cas_fingers top]
    foreach i [columns_of $c 0] {column_to $c $i [expr {$y + 0.4}]}
    set ymid [expr {([dict get $c y0] + [dict get $c y1]) / 2.0}]
    foreach i [columns_of $c 1] {vias [lindex [dict get $c columns] $i] $ymid 1 2}
    hbar metal2 [expr {[lindex [dict get $c columns] 1] - 0.15}] [expr {$x_vrail + 0.15}] $ymid 0.3
    vias $x_vrail $ymid 1 2
    gate_bar $c $x_pcas $x_pcas
    vias $x_pcas [dict get $c gy] 1 2
    lappend cas_gates [dict get $c gy]
    lappend vrail_points $ymid
    set y [expr {[dict get $c gy] + 0.6}]
}
for {set row 0} {$row < $source_rows} {incr row} {
    lappend ties $y [expr {$y + 1.0}]
    set s [mos pmos $block_x0 [expr {$y + 1.5}] $src_w [dict get $dev(src) l] $source_fingers top]
    foreach i [columns_of $s 0] {column_to $s $i [expr {$y + 1.0}]}
    set ymid [expr {([dict get $s y0] + [dict get $s y1]) / 2.0}]
    lappend feed_rows [list $y [expr {$ymid - 0.6}]]
    foreach i [columns_of $s 1] {vias [lindex [dict get $s columns] $i] $ymid 1 2}
    hbar metal2 [expr {[lindex [dict get $s columns] 1] - 0.15}] [expr {$x_mid + 0.15}] $ymid 0.3
    vias $x_mid $ymid 2 3
    gate_bar $s $x_pgate $x_pgate
    vias $x_pgate [dict get $s gy] 1 2
    lappend src_gates [dict get $s gy]
    set mid_top $ymid
    set y [expr {[dict get $s gy] + 0.6}]
}
set end_well_y1 [expr {$y - 0.2}]

# Tie the end block well to vdd
rect nwell [expr {$block_x0 - 0.5}] $end_well_y0 $end_well_x1 $end_well_y1
set block_x1 [expr {$block_x0 + $block_width}]
foreach {y0 y1} $ties {
    tie n [expr {$block_x0 - 0.2}] [expr {$block_x1 + 0.2}] $y0 $y1
}

# Feed each source row from the vdd bus
# Via1 rows sit on the tie rail above and below its diffusion contacts, and the
# metal2 and metal3 straps run over the lower part of the source fingers up to
# the drain strap, so the 500 uA spreads with well under 0.5 mV of drop.
foreach feed $feed_rows {
    lassign $feed y0 top
    rect metal2 [expr {$block_x0 - 0.2}] $y0 [expr {$block_x1 + 0.2}] $top
    rect metal3 $bus_x0 $y0 [expr {$block_x1 + 0.2}] $top
    foreach offset {0.1 0.7} {
        rect via1 [expr {$block_x0 - 0.1}] [expr {$y0 + $offset}] [expr {$block_x1 + 0.1}] [expr {$y0 + $offset + 0.2}]
    }
    rect via2 [expr {$block_x0 - 0.1}] [expr {$y0 + 1.1}] [expr {$block_x1 + 0.1}] [expr {$top - 0.1}]
    lappend feed_mids [expr {($y0 + $top) / 2.0}]
}
set logic_tie_mid [expr {($logic_tie_y0 + $logic_tie_y1) / 2.0}]

# Run the bus down to the core's bottom edge, where the macro feeds vdd into it
rect metal3 $bus_x0 $divider_bottom $bus_x1 [lindex $feed_rows end 1]

# Tie the band drivers to the bus
hbar metal1 [expr {$x_vdd - 0.13}] [expr {$block_x0 + 0.5}] $logic_tie_mid 0.4
vias $x_vdd $logic_tie_mid 1 3

# Join the end block straps
set vrail_link_y [expr {($vrail_tie_y0 + $vrail_tie_y1) / 2.0}]
vbar metal2 $x_pgate [expr {[lindex $src_gates 0] - 0.2}] [expr {[lindex $src_gates end] + 0.2}] 0.3
vbar metal2 $x_pcas [expr {[lindex $cas_gates 0] - 0.2}] [expr {[lindex $cas_gates end] + 0.2}] 0.3
vbar metal3 $x_mid [expr {$mid_bottom}] [expr {$mid_top + 0.2}] 0.3
vbar metal2 $x_vrail [expr {$pd_mid - 0.2}] [expr {max([lindex $vrail_points end], $vrail_link_y) + 0.2}] 0.3
hbar metal1 [expr {$x_vrail - 0.13}] 0 $vrail_link_y 0.5
vias $x_vrail $vrail_link_y 1 2

# Reach the load well tie over metal4
vias -0.1 $vdd_link_y 1 4
set x_link [expr {$block_x1 - 0.2}]
hbar metal4 $x_link -0.1 $vdd_link_y 0.4
vias $x_link $vdd_link_y 3 4

# Draw bank and vct straps across the tiles
puts "ring: drawing bank and vct straps"
foreach net [array names strap_y] {
    if {[info exists strap_left($net)]} {
        set left $strap_left($net)
    } else {
        set left [expr {$x_dev - 0.5}]
    }
    foreach y $strap_y($net) {
        hbar metal3 $left [expr {$row_right - 0.2}] $y 0.4
    }
}

# Close a vss guard ring around the core
puts "ring: drawing guard ring"
set core_x0 [expr {$bus_x0 - 0.3}]
set core_y0 [expr {min($rail_y(r0) - 0.2, $divider_bottom)}]
set core_x1 [expr {max($row_right + 0.6, $res_right + 0.5, $x_far_bias + 0.5)}]
set core_y1 [expr {max($end_well_y1, $rail_y(r3) + $rail_h)}]
set ring_x0 [expr {$core_x0 - 1.2}]
set ring_y0 [expr {$core_y0 - 1.2}]
set ring_x1 [expr {$core_x1 + 1.2}]
set ring_y1 [expr {$core_y1 + 1.2}]
set ring_w 0.6
guard_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_w

# Take the divider's low end to enb under the lanes
set low_y $divider_y([expr {$divider_lanes - 1}])
set enb_route_y [expr {$low_y - 0.7}]
vias $divider_right $low_y 1 2
vbar metal2 $divider_right [expr {$enb_route_y - 0.15}] [expr {$low_y + 0.2}] 0.3
hbar metal2 [expr {$enb_x - 0.2}] [expr {$divider_right + 0.15}] $enb_route_y 0.3
vbar metal2 $enb_x [expr {$enb_route_y - 0.15}] $enb_n_mid 0.4

# Drop the logic inputs and vct to the bottom edge on metal4
set y_edge [expr {$ring_y0 + 0.1}]
foreach input {en band0 band1 band2} {
    vbar metal4 $escape($input) $ring_y0 [expr {$logic_gate_mid + 0.2}] 0.3
    set label_at($input) [list metal4 $escape($input) $y_edge]
}
set x_vct [expr {$row_right - 0.5}]
vias $x_vct [lindex $strap_y(vct) 0] 3 4
vbar metal4 $x_vct $ring_y0 [expr {[lindex $strap_y(vct) 0] + 0.2}] 0.3
set label_at(vct) [list metal4 $x_vct $y_edge]

# Join the vss rails to the ring
foreach rail {r0 r1 r2 r3} {
    rect metal1 [expr {$row_right + 0.2}] [expr {$rail_y($rail) + 0.05}] [expr {$ring_x1 - 0.1}] [expr {$rail_y($rail) + $rail_h - 0.05}]
}
tie p [expr {$ring_x0 + 0.3}] -0.1 $rail_y(r0) [expr {$rail_y(r0) + $rail_h}]

# Label the ports in SPICE order
puts "ring: labelling ports"
label_port vdd metal3 $x_vdd [expr {([lindex $feed_mids 0] + [lindex $feed_mids end]) / 2.0}]
label_port vss metal1 [expr {$ring_x0 + 0.3}] [expr {($ring_y0 + $ring_y1) / 2.0}]
label_port en {*}$label_at(en)
label_port vct {*}$label_at(vct)
label_port band0 {*}$label_at(band0)
label_port band1 {*}$label_at(band1)
label_port band2 {*}$label_at(band2)
label_port pgate metal2 $x_pgate [lindex $src_gates 0]
label_port pcas metal2 $x_pcas [lindex $cas_gates 0]
lassign $track_span(tap) left right
label_port tap metal3 [expr {($left + $right) / 2.0}] $track_y(tap)

# Write the layout
puts "ring: writing GDS"
puts [format "ring: cell size %.2f x %.2f um" [expr {$ring_x1 - $ring_x0}] [expr {$ring_y1 - $ring_y0}]]
write_layout ring $out_dir
quit -noprompt
