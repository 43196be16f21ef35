# Layout rule margins

source [file join [file dirname [file normalize [info script]]] gds.tcl]

namespace eval ::cartune::rules {
    # Drawing layers as "layer datatype", from the kit's layer map
    #
    # Pin (datatype 2) and text (25) shapes are left out, as the deck reads
    # only the drawing layers.
    variable layers {
        Activ {1 0} nSD.block {7 21} pSD {14 0} NWell {31 0} PWell.block {46 21}
        IND {27 0} Metal1 {8 0} Metal2 {10 0} Metal3 {30 0} Metal4 {50 0}
        Metal5 {67 0} TopMetal2 {134 0}
    }

    # Wide-line space rules from the kit's DRC deck (rule, layer, width, run and space in um)
    #
    # The deck runs TM2.bR only when its recommended rules are asked for.
    variable spaceRules {
        M1.e Metal1 0.3 1 0.22     M1.f Metal1 10 10 0.6
        M2.e Metal2 0.39 1 0.24    M2.f Metal2 10 10 0.6
        M3.e Metal3 0.39 1 0.24    M3.f Metal3 10 10 0.6
        M4.e Metal4 0.39 1 0.24    M4.f Metal4 10 10 0.6
        M5.e Metal5 0.39 1 0.24    M5.f Metal5 10 10 0.6
        TM2.bR TopMetal2 5 50 5
    }

    # LU.b reach from N+ active to a substrate tie in um
    variable tieReach 20.0

    # Pairs farther apart than this many times the rule are not searched
    variable horizon 10
}

# Print one progress line
proc ::cartune::rules::say {text} {
    puts "rules: $text"
    flush stdout
}

# Split Manhattan polygons into rectangles {x0 y0 x1 y1}, not merged
proc ::cartune::rules::polygon_rects {polygons} {
    set rects {}
    foreach points $polygons {
        set count [expr {[llength $points] / 2}]
        set edges {}
        set xs {}
        for {set k 0} {$k < $count} {incr k} {
            lassign [lrange $points [expr {2 * $k}] [expr {2 * $k + 1}]] x0 y0
            set next [expr {2 * (($k + 1) % $count)}]
            lassign [lrange $points $next [expr {$next + 1}]] x1 y1
            if {$x0 != $x1 && $y0 != $y1} {
                error "a polygon edge from ($x0, $y0) to ($x1, $y1) is not Manhattan"
            }
            if {$y0 == $y1 && $x0 != $x1} {
                lappend edges [list $y0 [expr {min($x0, $x1)}] [expr {max($x0, $x1)}]]
            }
            lappend xs $x0
        }
        set xs [lsort -real -unique $xs]

        # Pair the crossings of each strip even-odd
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            set ys [lsort -real [lmap edge $edges {
                lassign $edge y left right
                if {$left > $xa || $right < $xb} continue
                set y
            }]]
            foreach {ya yb} $ys {
                if {$yb > $ya} {
                    lappend rects [list $xa $ya $xb $yb]
                }
            }
        }
    }
    return $rects
}

# Combine two lists of intervals {y0 y1 ...} by or, and or not
proc ::cartune::rules::combine {a b op} {
    set events {}
    foreach {low high} $a {
        lappend events [list $low 0 1] [list $high 0 -1]
    }
    foreach {low high} $b {
        lappend events [list $low 1 1] [list $high 1 -1]
    }
    set events [lsort -real -index 0 $events]
    set depth {0 0}
    set inside 0
    set result {}
    set last [expr {[llength $events] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lindex $events $k] y side step
        lset depth $side [expr {[lindex $depth $side] + $step}]
        if {$k < $last && [lindex $events $k+1 0] == $y} continue
        lassign $depth inA inB
        set now [switch -- $op {
            or { expr {$inA > 0 || $inB > 0} }
            and { expr {$inA > 0 && $inB > 0} }
            not { expr {$inA > 0 && $inB <= 0} }
        }]
        if {$now && !$inside} {
            set start $y
        } elseif {!$now && $inside} {
            lappend result $start $y
        }
        set inside $now
    }
    return $result
}

# Combine two rectangle sets strip by strip into disjoint rectangles
proc ::cartune::rules::boolean {a b op} {
    set items {}
    set xs {}
    foreach rect $a {
        lappend items [list {*}$rect 0]
        lappend xs [lindex $rect 0] [lindex $rect 2]
    }
    foreach rect $b {
        lappend items [list {*}$rect 1]
        lappend xs [lindex $rect 0] [lindex $rect 2]
    }
    set items [lsort -real -index 0 $items]
    set xs [lsort -real -unique $xs]

    set next 0
    set active {}
    set open [dict create]
    set result {}
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        # Keep the rectangles that span this strip
        while {$next < [llength $items] && [lindex $items $next 0] <= $xa} {
            lappend active [lindex $items $next]
            incr next
        }
        set active [lmap item $active {
            if {[lindex $item 2] <= $xa} continue
            set item
        }]
        set spans {{} {}}
        foreach item $active {
            lassign $item x0 y0 x1 y1 side
            lset spans $side [list {*}[lindex $spans $side] $y0 $y1]
        }

        # Extend the rectangles whose interval carries on, close the others
        set still [dict create]
        foreach {y0 y1} [combine {*}$spans $op] {
            set start [expr {[dict exists $open "$y0 $y1"] ? [dict get $open "$y0 $y1"] : $xa}]
            dict set still "$y0 $y1" $start
        }
        dict for {key start} $open {
            if {![dict exists $still $key]} {
                lappend result [list $start [lindex $key 0] $xa [lindex $key 1]]
            }
        }
        set open $still
    }
    dict for {key start} $open {
        lappend result [list $start [lindex $key 0] [lindex $xs end] [lindex $key 1]]
    }
    return $result
}

# Merge rectangles into disjoint ones
proc ::cartune::rules::merge {rects} {
    boolean $rects {} or
}

# Grow every rectangle by a distance and merge
proc ::cartune::rules::grow {rects distance} {
    merge [lmap rect $rects {
        lassign $rect x0 y0 x1 y1
        list [expr {$x0 - $distance}] [expr {$y0 - $distance}] [expr {$x1 + $distance}] [expr {$y1 + $distance}]
    }]
}

# Keep the parts of a region wider than a width in both directions
#
# The region is shrunk and grown by half the width, as the deck does with
# sized(-w/2).sized(w/2), so a line of exactly that width is not wide.
proc ::cartune::rules::wide_part {rects width} {
    if {$rects eq ""} {
        return {}
    }
    set half [expr {$width / 2.0}]
    set x0 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
    set y0 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set x1 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]]
    set y1 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    set frame [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
    set outside [boolean [list $frame] $rects not]
    set core [boolean $rects [grow $outside $half] not]
    grow $core $half
}

# List the vertical boundary pieces {x y0 y1} that have the region only on their left or right
proc ::cartune::rules::edges {rects side} {
    set ends [dict create]
    set starts [dict create]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        dict lappend starts $x0 $y0 $y1
        dict lappend ends $x1 $y0 $y1
    }
    set result {}
    foreach x [lsort -real -unique [concat [dict keys $starts] [dict keys $ends]]] {
        set left [expr {[dict exists $ends $x] ? [dict get $ends $x] : {}}]
        set right [expr {[dict exists $starts $x] ? [dict get $starts $x] : {}}]
        set pieces [expr {$side eq "left" ? [combine $left $right not] : [combine $right $left not]}]
        foreach {y0 y1} $pieces {
            lappend result [list $x $y0 $y1]
        }
    }
    return $result
}

# Map rectangles by a matrix {a b c d} of a quarter turn or mirror
proc ::cartune::rules::orient {matrix rects} {
    lassign $matrix a b c d
    lmap rect $rects {
        lassign $rect x0 y0 x1 y1
        set u0 [expr {$a * $x0 + $b * $y0}]
        set v0 [expr {$c * $x0 + $d * $y0}]
        set u1 [expr {$a * $x1 + $b * $y1}]
        set v1 [expr {$c * $x1 + $d * $y1}]
        list [expr {min($u0, $u1)}] [expr {min($v0, $v1)}] [expr {max($u0, $u1)}] [expr {max($v0, $v1)}]
    }
}

# Find the smallest space {space run x y} from a wide edge to metal on its right
#
# Metal between the two edges does not shield them, as in a KLayout
# separation check with shielding off. The deck's check shields, so this
# figure can be smaller than the deck's but never larger.
proc ::cartune::rules::right_space {metal wide run reach} {
    set metalEdges [lsort -real -index 0 [edges $metal right]]
    set places [lmap edge $metalEdges {lindex $edge 0}]
    set best {}
    foreach wideEdge [edges $wide left] {
        lassign $wideEdge xe a b
        set first [expr {[lsearch -sorted -real -bisect $places $xe] + 1}]
        foreach metalEdge [lrange $metalEdges $first end] {
            lassign $metalEdge xf c d
            set space [expr {$xf - $xe}]
            if {$space > $reach || ($best ne "" && $space >= [lindex $best 0])} break
            set low [expr {max($a, $c)}]
            set high [expr {min($b, $d)}]
            if {$high - $low > $run} {
                set best [list $space [expr {$high - $low}] [expr {($xe + $xf) / 2.0}] [expr {($low + $high) / 2.0}]]
            }
        }
    }
    return $best
}

# Find the smallest space to a wide line in all four directions
proc ::cartune::rules::wide_space {metal wide run reach} {
    set best {}
    foreach matrix {{1 0 0 1} {-1 0 0 1} {0 1 1 0} {0 -1 1 0}} {
        set found [right_space [orient $matrix $metal] [orient $matrix $wide] $run $reach]
        if {$found eq "" || ($best ne "" && [lindex $found 0] >= [lindex $best 0])} continue
        # Map the place back by the transposed matrix
        lassign $matrix a b c d
        lassign $found space length u v
        set best [list $space $length [expr {$a * $u + $c * $v}] [expr {$b * $u + $d * $v}]]
    }
    return $best
}

# Measure from a point to a rectangle in the deck's octagonal distance
#
# The deck grows the ties in 0.5 um octagonal steps, and the reach of a
# regular octagon is max(dx, dy, (dx + dy) / sqrt 2).
proc ::cartune::rules::reach {x y rect} {
    apart [list $x $y $x $y] $rect
}

# Measure from the nearest point of one rectangle to another
proc ::cartune::rules::apart {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
    expr {max($dx, $dy, ($dx + $dy) / sqrt(2.0))}
}

# Measure from the farthest point of one rectangle to another
#
# The distance to a rectangle is convex, so over the first rectangle it is
# largest at a corner.
proc ::cartune::rules::beyond {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, $bx0 - $ax0, $ax1 - $bx1)}]
    set dy [expr {max(0, $by0 - $ay0, $ay1 - $by1)}]
    expr {max($dx, $dy, ($dx + $dy) / sqrt(2.0))}
}

# Find the point {distance x y} of the N+ rectangles farthest from every tie
#
# Every N+ rectangle is split until no part can lie farther from a tie than
# the worst point found, within the tolerance. A cell can lie no farther
# than the smallest of its farthest distances to the ties.
proc ::cartune::rules::farthest {nplus ties tolerance} {
    if {$ties eq ""} {
        lassign [lindex $nplus 0] x y
        return [list Inf $x $y]
    }
    set best {-1 0 0}
    set cells {}

    # Keep for each N+ rectangle only the ties that can be nearest in it
    foreach rect $nplus {
        set bound [tcl::mathfunc::min {*}[lmap tie $ties {beyond $rect $tie}]]
        set candidates [lmap tie $ties {
            if {[apart $rect $tie] > $bound} continue
            set tie
        }]
        lappend cells [list $rect $candidates]
    }

    # Split the cells that can still hold a worse point
    while {[llength $cells]} {
        lassign [lindex $cells end] rect candidates
        set cells [lrange $cells 0 end-1]
        lassign $rect x0 y0 x1 y1
        foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
            set distance [tcl::mathfunc::min {*}[lmap tie $candidates {reach $x $y $tie}]]
            if {$distance > [lindex $best 0]} {
                set best [list $distance $x $y]
            }
        }
        set bound [tcl::mathfunc::min {*}[lmap tie $candidates {beyond $rect $tie}]]
        if {$bound <= [lindex $best 0] + $tolerance} continue
        if {$x1 - $x0 >= $y1 - $y0} {
            set middle [expr {($x0 + $x1) / 2.0}]
            lappend cells [list [list $x0 $y0 $middle $y1] $candidates] [list [list $middle $y0 $x1 $y1] $candidates]
        } else {
            set middle [expr {($y0 + $y1) / 2.0}]
            lappend cells [list [list $x0 $y0 $x1 $middle] $candidates] [list [list $x0 $middle $x1 $y1] $candidates]
        }
    }
    return $best
}

# Merge the measured layers of a flattened cell
proc ::cartune::rules::regions {shapes} {
    variable layers
    set result [dict create]
    dict for {name key} $layers {
        set polygons [expr {[dict exists $shapes $key] ? [dict get $shapes $key] : {}}]
        if {[catch {merge [polygon_rects $polygons]} rects]} {
            error "$name ($key): $rects"
        }
        dict set result $name $rects
    }
    return $result
}

# Print the LU.b figures
proc ::cartune::rules::measure_lu_b {region unit} {
    variable tieReach

    # N+ active and substrate ties outside every n-well
    #
    # This follows the deck's nactiv, ptap and pwell but leaves out the
    # 1 nm DigiSub border that the deck also takes off the p-well.
    set activ [dict get $region Activ]
    set noWell [merge [concat [dict get $region NWell] [dict get $region PWell.block]]]
    set nplus [boolean $activ [merge [concat [dict get $region pSD] [dict get $region nSD.block]]] not]
    set nplus [boolean $nplus $noWell not]
    set ties [boolean [boolean $activ [dict get $region pSD] and] $noWell not]
    say "LU.b over [llength $nplus] N+ rectangles and [llength $ties] tie rectangles"
    if {$nplus eq ""} {
        puts "margin Activ LU.b none (no N+ active outside an n-well)"
        return
    }

    # The deck flags only an N+ area that no grown tie touches at all. This
    # measure takes the farthest point instead, as the rule text reads, so it
    # can report a long N+ area with a tie at one end that the deck passes.
    lassign [farthest $nplus $ties 1] distance x y
    set distance [expr {$distance * $unit}]
    set margin [expr {$tieReach - $distance}]
    puts [format "lu_b_worst_um = %.3f" $distance]
    puts [format "lu_b_margin_um = %.3f" $margin]
    puts [format "margin Activ LU.b distance %.3f limit %.3f margin %.3f at %.3f %.3f" \
        $distance $tieReach $margin [expr {$x * $unit}] [expr {$y * $unit}]]
}

# Print one line for each wide-line rule and one figure for each layer
proc ::cartune::rules::measure_spaces {region unit} {
    variable spaceRules
    variable horizon
    set worst [dict create]
    foreach {rule layer width run space} $spaceRules {
        say "$rule on $layer"
        set metal [dict get $region $layer]
        if {$metal eq ""} {
            puts "margin $layer $rule none (no $layer)"
            continue
        }
        set source $metal
        if {$layer eq "TopMetal2"} {
            # The deck leaves inductor areas out of the wide lines
            set source [boolean $metal [dict get $region IND] not]
        }
        set wide [wide_part $source [expr {round($width / $unit)}]]
        if {$wide eq ""} {
            puts "margin $layer $rule none (no line wider than $width um)"
            continue
        }
        set found [wide_space $metal $wide [expr {round($run / $unit)}] [expr {round($horizon * $space / $unit)}]]
        if {$found eq ""} {
            puts "margin $layer $rule none (no space below [format %g [expr {$horizon * $space}]] um over a run above $run um)"
            continue
        }
        lassign $found gap length x y
        set gap [expr {$gap * $unit}]
        set margin [expr {$gap - $space}]
        puts [format "margin %s %s space %.3f rule %.3f margin %.3f run %.3f at %.3f %.3f" \
            $layer $rule $gap $space $margin [expr {$length * $unit}] [expr {$x * $unit}] [expr {$y * $unit}]]
        if {![dict exists $worst $layer] || $margin < [dict get $worst $layer]} {
            dict set worst $layer $margin
        }
    }
    dict for {layer margin} $worst {
        puts [format "%s_margin_um = %.3f" [string tolower $layer] $margin]
    }
}

# Measure both rules on a cell of a stream file
proc ::cartune::rules::main {arguments} {
    variable layers
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh layout/rules.tcl FILE.gds \[CELL\]"
    }
    lassign $arguments path top
    say "reading $path"
    lassign [::cartune::gds::read $path] unit cells
    if {$top eq ""} {
        set tops [::cartune::gds::top_cells $cells]
        if {[llength $tops] != 1} {
            error "$path: [llength $tops] top cells ([join $tops {, }]), name one"
        }
        set top [lindex $tops 0]
    } elseif {![dict exists $cells $top]} {
        error "$path: no cell $top (cells: [join [lsort [dict keys $cells]] {, }])"
    }

    say "flattening $top from [dict size $cells] cells, database unit $unit um"
    lassign [::cartune::gds::flatten $cells $top [dict values $layers]] shapes labels
    set names [lsort -unique [lmap label $labels {lindex $label 2}]]
    say "labels [expr {$names eq "" ? "none" : [join $names { }]}]"
    set region [regions $shapes]

    measure_lu_b $region $unit
    measure_spaces $region $unit
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::cartune::rules::main $::argv} message]} {
        puts stderr "rules: $message"
        exit 1
    }
}
