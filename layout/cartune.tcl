# cartune macro assembly

# Load the shared drawing procs
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Read the leaf layouts as drawn
# Readonly keeps each leaf's GDS exactly, with the rhigh marks that Magic
# itself would not write back.
puts "cartune: reading leaf layouts"
gds readonly true
foreach leaf {cartune_ring cartune_bias cartune_buf} {
    set path [file join $out_dir $leaf.gds]
    if {![file isfile $path]} {
        error "cartune: $path is missing, run make gds"
    }
    gds read $path
}

# Find a leaf's outline and its port labels in its own coordinates
proc outline {leaf} {
    load $leaf
    select top cell
    return [box values]
}

proc port_at {leaf name} {
    load $leaf
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} {
        error "cartune: $leaf has no label $name"
    }
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

foreach leaf {cartune_ring cartune_bias cartune_buf} {
    set box($leaf) [outline $leaf]
}

# Find the extent of the bias's capacitor arrays on a flat copy
load cartune_bias
flatten cartune_bias_flat
load cartune_bias_flat
select top cell
box values {*}[box values]
select area mimcap
set bias_mim [select bbox]
select clear
load cartune_bias
cellname delete cartune_bias_flat
puts "cartune: bias capacitor arrays at $bias_mim"
foreach name {vdd vss en band0 band1 band2 vct pgate pcas tap} {
    set ring($name) [port_at cartune_ring $name]
}
foreach name {vdd vss en pgate pcas ready} {
    set bias($name) [port_at cartune_bias $name]
}
foreach name {vdd vss en in out} {
    set buf($name) [port_at cartune_buf $name]
}

# Place the bias left of the ring's source end, its pgate level with the ring's
# Everything below is drawn in the ring's frame, and rect moves every shape so
# that the macro's lower-left corner, the bias's, sits at the origin.
set gap 6.0
lassign $box(cartune_ring) ring_x0 ring_y0 ring_x1 ring_y1
lassign $box(cartune_bias) bias_bx0 bias_by0 bias_bx1 bias_by1
set bias_dx [snap [expr {$ring_x0 - $gap - $bias_bx1}]]
set bias_dy [snap [expr {[lindex $ring(pgate) 1] - [lindex $bias(pgate) 1]}]]
foreach name [array names bias] {
    lassign $bias($name) x y
    set bias($name) [list [expr {$x + $bias_dx}] [expr {$y + $bias_dy}]]
}
set bias_x0 [expr {$bias_bx0 + $bias_dx}]
set bias_x1 [expr {$bias_bx1 + $bias_dx}]
set bias_y0 [expr {$bias_by0 + $bias_dy}]
set bias_y1 [expr {$bias_by1 + $bias_dy}]
set offset_x [snap [expr {-$bias_x0}]]
set offset_y [snap [expr {-$bias_y0}]]
set macro_x0 $bias_x0
set macro_y0 $bias_y0
set macro_x1 $ring_x1
set macro_y1 [expr {max($bias_y1, [lindex $box(cartune_buf) 3])}]

rename rect leaf_rect
proc rect {layer x1 y1 x2 y2} {
    global offset_x offset_y
    leaf_rect $layer [expr {$x1 + $offset_x}] [expr {$y1 + $offset_y}] \
        [expr {$x2 + $offset_x}] [expr {$y2 + $offset_y}]
}

# Label a pin over the last micron of its bar at the macro's edge
proc pin {name layer x1 y1 x2 y2 {use signal}} {
    global offset_x offset_y port_index
    incr port_index
    box values [snap [expr {$x1 + $offset_x}]] [snap [expr {$y1 + $offset_y}]] \
        [snap [expr {$x2 + $offset_x}]] [snap [expr {$y2 + $offset_y}]]
    label $name c $layer
    port make $port_index
    port class inout
    port use $use
}

# Stack TopVia1 and TopVia2 onto TopMetal2
proc top_vias {x y} {
    vias $x $y 4 6
    pad metal6 $x $y 1.0
    pad via6 $x $y 0.95
    pad metal7 $x $y 1.0
}

# Start the top cell
catch {cellname delete cartune}
cellname create cartune
load cartune
set layout_cell cartune
set port_index 0

# Place the three leaves
# The buffer is drawn in the ring's frame, so its coupling capacitor lands in
# stage 1's empty load slot and node 1 carries the same wiring as the other
# four nodes.
puts "cartune: placing leaves"
foreach {leaf dx dy} [list cartune_ring 0 0 cartune_buf 0 0 cartune_bias $bias_dx $bias_dy] {
    box values 0 0 0 0
    getcell $leaf child 0 0 parent [snap [expr {$dx + $offset_x}]] [snap [expr {$dy + $offset_y}]]
}
puts [format "cartune: bias at %.2f, %.2f in the ring's frame" $bias_dx $bias_dy]

# Set the routing columns in the gap between bias and ring
set x_quiet [expr {$bias_x1 + 0.55}]
set x_pgate_via $x_quiet
set x_enable [expr {$bias_x1 + 1.55}]
set x_pcas_jog [expr {$bias_x1 + 2.75}]
set x_shield [expr {$bias_x1 + 3.75}]
set x_vss0 [expr {$ring_x0 - 3.0}]
set x_vss1 [expr {$ring_x0 - 1.0}]
lassign $ring(vdd) x_bus y_vdd_tie
set x_vdd0 [expr {$ring_x0 - 0.4}]
set x_vdd1 [expr {$x_bus + 1.1}]
set y_cross [expr {$ring_y0 - 3.6}]

# Take pgate and pcas straight into the ring's source and cascode columns
# Both run on metal2 under the ring's vdd bus and stay level with their bias
# pins, apart from one metal3 jog of pcas down to the cascode gates.
puts "cartune: routing pgate and pcas"
lassign $bias(pgate) x_pin y_pgate
lassign $ring(pgate) x_ring_pgate y_ring_pgate
hbar metal3 [expr {$x_pin - 0.15}] [expr {$x_pgate_via + 0.2}] $y_pgate 0.3
vias $x_pgate_via $y_pgate 2 3
hbar metal2 [expr {$x_pgate_via - 0.2}] [expr {$x_ring_pgate + 0.15}] $y_ring_pgate 0.3
lassign $bias(pcas) x_pin y_pcas
lassign $ring(pcas) x_ring_pcas y_ring_pcas
hbar metal3 [expr {$x_pin - 0.15}] [expr {$x_pcas_jog + 0.15}] $y_pcas 0.3
vbar metal3 $x_pcas_jog $y_ring_pcas [expr {$y_pcas + 0.15}] 0.3
vias $x_pcas_jog $y_ring_pcas 2 3
hbar metal2 [expr {$x_pcas_jog - 0.2}] [expr {$x_ring_pcas + 0.15}] $y_ring_pcas 0.3
set route_pgate [expr {$x_ring_pgate - $x_pin}]
set route_pcas [expr {$x_ring_pcas - $x_pin + abs($y_pcas - $y_ring_pcas)}]
puts [format "cartune: pgate route %.2f um, pcas route %.2f um" $route_pgate $route_pcas]

# Join the bias's vdd pin to the ring source's own vdd tie on metal4
# The pin is the bias's star point, so this line carries the bias's supply
# current. A row of Via3 along the pin's track, a 2 um line and a Via3 array
# on the bus keep its drop far below the diode's budget.
lassign $bias(vdd) x_pin y_quiet
hbar metal3 [expr {$x_pin - 0.15}] [expr {$x_quiet + 0.2}] $y_quiet 0.3
hbar via3 [expr {$x_pin - 0.1}] $x_quiet $y_quiet 0.2
hbar metal4 [expr {$x_pin - 0.15}] [expr {$x_bus + 1.0}] $y_quiet 2.0
rect via3 [expr {$x_bus - 0.9}] [expr {$y_quiet - 0.9}] [expr {$x_bus + 0.9}] [expr {$y_quiet + 0.9}]

# Shield the bias capacitor arrays with TopMetal2 on the quiet vdd
# The plate also obstructs TopMetal2 in the abstract, so no chip stripe
# crosses the pgate filter or the timers.
puts "cartune: drawing the TopMetal2 shield"
lassign $bias_mim mim_x0 mim_y0 mim_x1 mim_y1
set shield_x0 [expr {$bias_dx + $mim_x0 - 2.0}]
set shield_x1 [expr {$bias_dx + $mim_x1 + 2.0}]
set shield_y0 [expr {$bias_dy + $mim_y0 - 2.0}]
set shield_y1 [expr {$bias_dy + $mim_y1 + 2.0}]
# TopMetal2 wider than 30 um needs slits, so the plate is a comb of 25 um
# fingers on a 3 um spine, 5.5 um apart where wide TopMetal2 needs 5 um.
set spine_h 3.0
set finger_w 25.0
set finger_space 5.5
set count [expr {int(($shield_x1 - $shield_x0 + $finger_space) / ($finger_w + $finger_space))}]
set finger_w [expr {($shield_x1 - $shield_x0 + $finger_space) / $count - $finger_space}]
rect metal7 $shield_x0 $shield_y0 [expr {$x_shield + 1.0}] [expr {$shield_y0 + $spine_h}]
for {set i 0} {$i < $count} {incr i} {
    set x [expr {$shield_x0 + $i * ($finger_w + $finger_space)}]
    rect metal7 $x $shield_y0 [expr {$x + $finger_w}] $shield_y1
}
set y_shield_tap [expr {$shield_y0 + $spine_h / 2.0}]
top_vias $x_shield $y_shield_tap
vbar metal4 $x_shield $y_quiet $y_shield_tap 0.6

# Supply vdd from a bottom-edge pin
# The ring takes it into the bottom of its vdd bus on metal3, and the buffer
# on its own metal5 line from the pin, so the buffer's switching current
# stays off the bus.
puts "cartune: routing vdd and vss"
rect metal3 $x_vdd0 $macro_y0 $x_vdd1 $ring_y0
rect metal3 [expr {$x_bus - 1.1}] $ring_y0 $x_vdd1 [expr {$ring_y0 + 8.5}]
set y_buffer_feed [expr {$macro_y0 + 12.0}]
set y_buffer_top [expr {[lindex $box(cartune_buf) 3] + 1.7}]
lassign $buf(vdd) x_buf_vdd y_buf_vdd
set x_buf_tap [expr {$x_buf_vdd - 4.4}]
vias $x_bus $y_buffer_feed 3 5
vbar metal5 $x_bus [expr {$y_buffer_feed - 0.3}] [expr {$y_buffer_top + 0.3}] 0.6
hbar metal5 [expr {$x_bus - 0.3}] [expr {$x_buf_tap + 0.3}] $y_buffer_top 0.6
vbar metal5 $x_buf_tap $y_buf_vdd [expr {$y_buffer_top + 0.3}] 0.6
vias $x_buf_tap $y_buf_vdd 1 5

# Join the guard rings and bring vss to a bottom-edge pin
# Metal1 bridges join the bias, ring and buffer guard rings, and the pin
# column lands on the bottom bridge.
set y_bridge0 [expr {$ring_y0 - 0.8}]
set y_bridge1 [expr {$ring_y0 + 0.6}]
rect metal1 [expr {$bias_x1 - 0.3}] $y_bridge0 [expr {$ring_x0 + 0.3}] $y_bridge1
rect metal1 [expr {$bias_x1 - 0.3}] [expr {$ring_y1 - 0.6}] [expr {$ring_x0 + 0.3}] $ring_y1
set buf_vss_y [lindex $buf(vss) 1]
foreach x [list [expr {[lindex $box(cartune_buf) 0] + 0.5}] [expr {[lindex $box(cartune_buf) 2] - 0.5}]] {
    rect metal1 [expr {$x - 0.3}] [expr {$ring_y1 - 0.3}] [expr {$x + 0.3}] $buf_vss_y
}
rect metal3 $x_vss0 $macro_y0 $x_vss1 [expr {$y_bridge1 - 0.1}]
set y_vss_vias [expr {($y_bridge0 + $y_bridge1) / 2.0}]
rect metal2 $x_vss0 [expr {$y_vss_vias - 0.3}] $x_vss1 [expr {$y_vss_vias + 0.3}]
foreach x [list [expr {$x_vss0 + 0.5}] [expr {($x_vss0 + $x_vss1) / 2.0}] [expr {$x_vss1 - 0.5}]] {
    vias $x $y_vss_vias 1 3
}

# Bring en from the bottom edge to the bias and the buffer
# en rises in the gap on metal4 to the bias and on metal5 past pgate and pcas
# to the buffer.
puts "cartune: routing en, ready, band and vct"
lassign $bias(en) x_pin y_bias_en
lassign $buf(en) x_buf_en y_buf_en
hbar metal3 [expr {$x_pin - 0.15}] [expr {$x_enable + 0.2}] $y_bias_en 0.3
vias $x_enable $y_bias_en 3 5
vbar metal4 $x_enable $macro_y0 [expr {$y_bias_en + 0.2}] 0.4
vbar metal5 $x_enable $y_bias_en $y_buf_en 0.6
vias $x_enable $y_buf_en 3 5
hbar metal3 [expr {$x_enable - 0.2}] [expr {$x_buf_en + 0.2}] $y_buf_en 0.3

# Release the ring from the bias's ready
# ready drops in the gap and crosses under the supply columns on metal2 to
# the ring's own enable input.
lassign $bias(ready) x_pin y_ready
lassign $ring(en) x_ring_en
set x_ready $x_quiet
hbar metal3 [expr {$x_pin - 0.15}] [expr {$x_ready + 0.2}] $y_ready 0.3
vias $x_ready $y_ready 3 4
vbar metal4 $x_ready $y_cross [expr {$y_ready + 0.2}] 0.3
vias $x_ready $y_cross 2 4
hbar metal2 [expr {$x_ready - 0.2}] [expr {$x_ring_en + 0.2}] $y_cross 0.3
vias $x_ring_en $y_cross 2 4
vbar metal4 $x_ring_en [expr {$y_cross - 0.2}] [expr {$ring_y0 + 0.3}] 0.4

# Run the band and vct drops down to the bottom edge
foreach name {band0 band1 band2 vct} {
    lassign $ring($name) x
    vbar metal4 $x $macro_y0 [expr {$ring_y0 + 0.3}] 0.4
}

# Take clk_out from the buffer to the right edge on metal4
lassign $buf(out) x_out y_out
set y_clk [expr {$y_out + 1.5}]
vbar metal2 $x_out [expr {$y_out - 0.2}] [expr {$y_clk + 0.2}] 0.3
vias $x_out $y_clk 2 4
hbar metal4 [expr {$x_out - 0.2}] $macro_x1 $y_clk 0.4

# Label the pins in SPICE order
puts "cartune: labelling pins"
set pin_h 1.0
set pin_y1 [expr {$macro_y0 + $pin_h}]
pin vdd metal3 $x_vdd0 $macro_y0 $x_vdd1 $pin_y1 power
pin vss metal3 $x_vss0 $macro_y0 $x_vss1 $pin_y1 ground
pin en metal4 [expr {$x_enable - 0.2}] $macro_y0 [expr {$x_enable + 0.2}] $pin_y1
foreach name {band0 band1 band2 vct} {
    lassign $ring($name) x
    pin $name metal4 [expr {$x - 0.2}] $macro_y0 [expr {$x + 0.2}] $pin_y1
}
pin clk_out metal4 [expr {$macro_x1 - $pin_h}] [expr {$y_clk - 0.2}] $macro_x1 [expr {$y_clk + 0.2}]
puts [format "cartune: macro size %.2f x %.2f um" [expr {$macro_x1 - $macro_x0}] [expr {$macro_y1 - $macro_y0}]]

# Write the layout
puts "cartune: writing GDS"
cd $out_dir
save cartune
gds write [file join $out_dir cartune.gds]
puts "cartune: wrote [file join $out_dir cartune.gds]"
quit -noprompt
