# cartune_buf layout

# Load the shared drawing procs
source [file join [file dirname [file normalize [info script]]] draw.tcl]
set layout_cell cartune_buf
set mag_dir [file join $out_dir cartune_buf]
file mkdir $mag_dir

# Find a contact column
proc column_x {device index} {
    return [lindex [dict get $device columns] $index]
}

# Read every device's size from the schematic, in microns
# The schematic is the one place that holds the buffer's sizes, so the layout
# takes w, l and ng from each symbol's attributes there.
proc schematic_sizes {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set sizes [dict create]
    foreach {block attributes} [regexp -all -inline {C \{[^\}]*\} [^\{]*\{([^\}]*)\}} $text] {
        if {![regexp {name=(\S+)} $attributes -> name]} continue
        set size [dict create]
        foreach key {w l ng} {
            if {![regexp "(?:^|\\s)$key=(\\S+)" $attributes -> value]} continue
            if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} {
                dict set size $key [expr {double($number)}]
            } elseif {$key eq "ng"} {
                dict set size $key $value
            } else {
                dict set size $key [expr {double($value) * 1e6}]
            }
        }
        if {[dict size $size]} {dict set sizes $name $size}
    }
    return $sizes
}

# Size of one device, which must be drawn as the one finger the layout places
proc device_size {name key} {
    global sizes
    if {![dict exists $sizes $name $key]} {
        error "buf: the schematic gives $name no $key"
    }
    if {[dict exists $sizes $name ng] && [dict get $sizes $name ng] != 1} {
        error "buf: $name has ng=[dict get $sizes $name ng], but the layout draws one finger"
    }
    return [dict get $sizes $name $key]
}

# Read sizes
set sizes [schematic_sizes [file join $root xschem cartune_buf.sch]]
source [file join $root xschem ring_sizes.tcl]
set ring_cap [size_dict $load_cap]
foreach key {w l} {
    if {abs([device_size Ccouple $key] - [dict get $ring_cap $key]) > 1e-6} {
        error "buf: Ccouple must match the ring's load capacitor, which the stage 1 slot is drawn for"
    }
}

# Start the cell
puts "buf: starting cartune_buf"
catch {cellname delete cartune_buf}
cellname create cartune_buf
load cartune_buf
set port_index 0

# Find the empty load slot of the ring's stage 1 tile
# The buffer is drawn in the ring's own frame, and both cells are placed at
# the same origin in the top. Stage 1 sits at tile position 1, where the
# ring's TopMetal1 bridge ends at the top-plate contact of a missing load
# capacitor. These figures repeat the ring's tile pitch and capacitor centre.
set tile_pitch 9.0
set slot_x [expr {1 * $tile_pitch + 4.6}]
set slot_y 24.38
set ring_top 44.15

# Place the coupling capacitor in the slot
# Same generator parameters as the ring's load capacitors, so that node 1
# carries the same top-plate contact and bridge as the other four nodes.
puts "buf: placing coupling capacitor at $slot_x $slot_y"
set cap_params [dict merge [sg13g2::cap_cmim_defaults] [dict create \
    w [device_size Ccouple w] l [device_size Ccouple l] doports 1 ccov +40]]
catch {set cap_params [sg13g2::cap_cmim_check $cap_params]}
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim {*}$cap_params]
load cartune_buf
box values 0 0 0 0
getcell $cap_cell child 0 0 parent [snap $slot_x] [snap $slot_y]
set plate_top [expr {$slot_y + 3.1}]
set contact_x [expr {$slot_x + (-2.3 - 0.46) / 2.0}]

# Set the rows above the ring
set ring_y0 [expr {$ring_top + 2.35}]
set ring_w 0.6
set vss_w 1.0
set n_bottom [expr {$ring_y0 + $vss_w + 0.6}]
set n_top [expr {$n_bottom + 4.0}]
set track_en [expr {$n_top + 0.9}]
set track_stage1 [expr {$n_top + 1.7}]
set track_gate1 [expr {$n_top + 2.5}]
set p_bottom [expr {$n_top + 3.6}]
set p_top [expr {$p_bottom + 5.0}]
set ntie_y0 [expr {$p_top + 0.5}]
set ntie_y1 [expr {$ntie_y0 + 1.0}]
set well_y1 [expr {$ntie_y1 + 0.4}]
set well_y0 [expr {$p_bottom - 0.72}]

# Set the device columns
# Each column holds one P over one N device, with the output riser on its left.
set column_x {12.6 14.6 16.8 18.8 21.0}
lassign $column_x x1 x2 x3 x4 x5
set riser_offset 0.855
set gate_strip_x $slot_x

# Place the devices
puts "buf: placing devices"
# The columns are drawn on a 0.13 um channel's pitch
proc n_device {x name} {
    global n_top
    set w [device_size $name w]
    set l [device_size $name l]
    if {abs($l - 0.13) > 1e-6} {error "buf: $name is $l um long, the columns are drawn for 0.13 um"}
    return [mos nmos [expr {$x - 0.405}] [expr {$n_top - $w}] $w $l 1 top]
}
proc p_device {x name} {
    global p_bottom
    set w [device_size $name w]
    set l [device_size $name l]
    if {abs($l - 0.13) > 1e-6} {error "buf: $name is $l um long, the columns are drawn for 0.13 um"}
    return [mos pmos [expr {$x - 0.405}] $p_bottom $w $l 1 bottom]
}
set m1n [n_device $x1 M1n]
set m1p [p_device $x1 M1p]
set m1n_en [n_device $x2 M1n_en]
set mpull [p_device $x2 Mpull]
set m2n [n_device $x3 M2n]
set m2p [p_device $x3 M2p]
set m2n_en [n_device $x4 M2n_en]
set m2p_en [p_device $x4 M2p_en]
set m3n [n_device $x5 M3n]
set m3p [p_device $x5 M3p]

# Tie sources to the rails
set vss_top [expr {$ring_y0 + $vss_w - 0.1}]
foreach device [list $m1n_en $m2n_en $m3n] {
    column_to $device 1 $vss_top
}
foreach device [list $m1p $mpull $m2p $m2p_en $m3p] {
    column_to $device 1 [expr {$ntie_y0 + 0.3}]
}

# Join the series pairs on metal1
foreach {upper lower} [list $m1n $m1n_en $m2n $m2n_en] {
    set y [expr {[dict get $upper ymid]}]
    hbar metal1 [expr {[column_x $upper 1] - 0.13}] [expr {[column_x $lower 0] + 0.13}] $y 0.3
}

# Join the gates of each column
# A minimum-width bar keeps clear of the full-length contact columns beside
# the gate heads.
foreach n [list $m1n $m1n_en $m2n $m2n_en $m3n] p [list $m1p $mpull $m2p $m2p_en $m3p] {
    set x [dict get $n x]
    vbar metal1 $x [dict get $n gy] [dict get $p gy] 0.16
}

# Join the drains onto the risers
proc riser_x {device} {
    global riser_offset
    return [expr {[dict get $device x] - $riser_offset}]
}
foreach n [list $m1n $m2n $m3n] p [list $m1p $m2p $m3p] {
    set xr [riser_x $n]
    foreach device [list $n $p] {
        set y [dict get $device ymid]
        vias [column_x $device 0] $y 1 2
        hbar metal2 [expr {$xr - 0.15}] [expr {[column_x $device 0] + 0.15}] $y 0.3
    }
}

# Land the small pull-ups above their diffusion
# A via landing on a 0.3 um finger would reach down to the gate head, so the
# drain column runs up into the free row above first.
set small_via_y [expr {$p_bottom + 0.6}]
foreach device [list $mpull $m2p_en] {
    column_to $device 0 [expr {$small_via_y + 0.2}]
    vias [column_x $device 0] $small_via_y 1 2
}

# Run stage2 from the M2p_en drain to its riser
vias [column_x $m2p 0] $small_via_y 1 2
hbar metal2 [expr {[riser_x $m2n] - 0.15}] [expr {[column_x $m2p_en 0] + 0.15}] $small_via_y 0.3

# Place the feedback resistor left of the devices
# Two equal segments in series make the schematic's length, and both ends
# come out at the top.
puts "buf: placing feedback resistor"
set segments 2
set res_length [device_size Rfeedback l]
set resistor [resistor_cell rhigh [device_size Rfeedback w] [expr {$res_length / $segments}] $segments]
lassign [lrange $resistor 1 5] res_x0 res_y0 res_x1 res_y1 res_tops
set res_x [expr {[riser_x $m1n] - 0.8 - 0.37 - $res_x1}]
set res_y [expr {$n_bottom - $res_y0}]
chain_resistor $resistor $res_x $res_y
set res_gate1_x [expr {$res_x + [lindex $res_tops 0 0]}]
set res_stage1_x [expr {$res_x + [lindex $res_tops end 0]}]
set res_end_y [expr {$res_y + [lindex $res_tops 0 1]}]

# Route stage1 to the resistor and the stage 2 gates
puts "buf: routing internal nets"
set xr1 [riser_x $m1n]
vbar metal2 $xr1 [expr {[dict get $m1n ymid] - 0.15}] [expr {$res_end_y + 0.15}] 0.3
vias $res_stage1_x $res_end_y 1 2
hbar metal2 [expr {$res_stage1_x - 0.15}] [expr {$xr1 + 0.15}] $res_end_y 0.3
vias $xr1 $track_stage1 2 3
hbar metal3 [expr {$xr1 - 0.15}] [expr {$x3 + 0.15}] $track_stage1 0.3
vias $x3 $track_stage1 1 3

# Route stage2 to the output inverter gate
set xr3 [riser_x $m2n]
vbar metal2 $xr3 [expr {[dict get $m2n ymid] - 0.15}] [expr {[dict get $m2p ymid] + 0.15}] 0.3
vias $xr3 $track_gate1 2 3
hbar metal3 [expr {$xr3 - 0.15}] [expr {$x5 + 0.15}] $track_gate1 0.3
vias $x5 $track_gate1 1 3

# Route gate1 from the pull-up, the stage 1 gates and the resistor
set pull_drain [column_x $mpull 0]
vbar metal2 $pull_drain [expr {$track_gate1 - 0.15}] $small_via_y 0.3
vias $x1 $track_gate1 1 2
hbar metal2 [expr {$x1 - 0.15}] [expr {$pull_drain + 0.15}] $track_gate1 0.3
vias $gate_strip_x $track_gate1 2 5
hbar metal3 [expr {$res_gate1_x - 0.15}] [expr {$gate_strip_x + 0.15}] $track_gate1 0.3
vbar metal3 $res_gate1_x [expr {$track_gate1 - 0.15}] [expr {$res_end_y + 0.15}] 0.3
vias $res_gate1_x $res_end_y 1 3

# Run gate1 down to the capacitor's bottom plate on metal5
# The ring keeps metal4 and metal5 clear in the stage 1 tile, so the strip
# passes over its rails, load well and guard ring without a crossing.
vbar metal5 $gate_strip_x [expr {$plate_top - 0.5}] [expr {$track_gate1 + 0.2}] 0.5

# Join the enable gates and run en to the left edge
set edge_x0 [expr {$res_x + $res_x0 - 1.2}]
vias $x2 $track_en 1 3
vias $x4 $track_en 1 3
hbar metal3 $edge_x0 [expr {$x4 + 0.15}] $track_en 0.3

# Run out up to the top edge
set xr5 [riser_x $m3n]
set edge_y1 [expr {$well_y1 + 1.0 + $ring_w + 0.1}]
vbar metal2 $xr5 [expr {[dict get $m3n ymid] - 0.15}] $edge_y1 0.3

# Draw the n-well and its vdd tie
puts "buf: drawing wells, rails and guard ring"
set well_x0 [expr {$x1 - 0.405 - 0.6}]
set well_x1 [expr {$x5 + 0.405 + 0.6}]
rect nwell $well_x0 $well_y0 $well_x1 $well_y1
tie n [expr {$well_x0 + 0.3}] [expr {$well_x1 - 0.3}] $ntie_y0 $ntie_y1

# Close a vss guard ring around the devices
# Its bottom side is widened into the vss strap.
set ring_x0 $edge_x0
set ring_x1 [expr {$well_x1 + 1.2}]
set ring_y1 [expr {$well_y1 + 1.0 + $ring_w}]
guard_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_w $vss_w

# Label the ports in SPICE order
puts "buf: labelling ports"
label_port vdd metal1 [expr {($well_x0 + $well_x1) / 2.0}] [expr {($ntie_y0 + $ntie_y1) / 2.0}]
label_port vss metal1 [expr {($ring_x0 + $ring_x1) / 2.0}] [expr {$ring_y0 + $vss_w / 2.0}]
label_port en metal3 [expr {$edge_x0 + 0.2}] $track_en
label_port in metal6 $contact_x $slot_y
label_port out metal2 $xr5 [expr {$edge_y1 - 0.2}]

# Write the layout
select top cell
lassign [box values] cell_x0 cell_y0 cell_x1 cell_y1
puts [format "buf: cell size %.2f x %.2f um, from (%.2f, %.2f) to (%.2f, %.2f)" \
    [expr {$cell_x1 - $cell_x0}] [expr {$cell_y1 - $cell_y0}] $cell_x0 $cell_y0 $cell_x1 $cell_y1]
puts [format "buf: devices from y %.2f, %.2f um above the ring's top edge" $ring_y0 [expr {$ring_y0 - $ring_top}]]
write_layout buf $mag_dir
quit -noprompt
