# Resistor segments of a size string

# Split a size into its segment count and the size of one segment
proc series_split {size} {
    set count 1
    set segment {}
    foreach item $size {
        if {[string match series=* $item]} {
            set count [string range $item 7 end]
        } else {
            lappend segment $item
        }
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "size '$size': series=$count is not a segment count"
    }
    return [list $count $segment]
}
