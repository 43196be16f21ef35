# Parallel MOS fingers merged

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval ::cartune::merge {
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# Name of the MOS model an X line calls, or empty
proc ::cartune::merge::mos_model {text} {
    variable models
    if {![string match -nocase x* $text]} {
        return ""
    }
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string tolower $word] in $models} {
            return $word
        }
    }
    return ""
}

# Split a MOS record into name, nets, model and parameters
proc ::cartune::merge::parse_device {record path} {
    set number [dict get $record number]
    set where "$path:$number"
    set text [::cartune::record_text $record]
    if {[regexp {[;$]} $text]} {
        error "$where: inline comment in a device line: $text"
    }

    set words [regexp -all -inline {\S+} $text]
    set model [lindex $words 5]
    if {[string tolower $model] ni $::cartune::merge::models} {
        error "$where: not a device of four nets and a MOS model: $text"
    }
    set nets [lrange $words 1 4]
    foreach net $nets {
        if {[string first = $net] >= 0} {
            error "$where: net '$net' is a parameter: $text"
        }
    }

    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([^=]+)$} $word -> name value]} {
            error "$where: '$word' is no name=value parameter: $text"
        }
        set name [string tolower $name]
        if {[dict exists $params $name]} {
            error "$where: parameter $name given twice: $text"
        }
        dict set params $name $value
    }

    set count 1
    if {[dict exists $params m]} {
        set count [dict get $params m]
        if {![string is integer -strict $count] || $count < 1} {
            error "$where: m=$count is no positive whole number: $text"
        }
        dict unset params m
    }
    return [dict create name [lindex $words 0] nets $nets model $model params $params count $count]
}

# Value written as a number that is not zero
proc ::cartune::merge::is_nonzero {value} {
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)[a-zA-Z]*$} $value -> number]} {
        return 0
    }
    if {![string is double -strict $number]} {
        return 0
    }
    return [expr {$number != 0}]
}

# Key of one orientation of a device
proc ::cartune::merge::orientation {model drain gate source bulk params} {
    set pairs {}
    foreach name [lsort [dict keys $params]] {
        lappend pairs $name=[dict get $params $name]
    }
    return [list [string tolower $model] $gate $bulk $drain $source $pairs]
}

# Key shared by every device that is electrically the same
proc ::cartune::merge::device_key {device} {
    lassign [dict get $device nets] drain gate source bulk
    set model [dict get $device model]
    set params [dict get $device params]
    set keys [list [orientation $model $drain $gate $source $bulk $params]]

    # The kit computes every diffusion area and perimeter when as is 0, ignoring
    # the written ad, so drain and source swap only when both areas are given.
    if {[dict exists $params ad] && [dict exists $params as]
            && [is_nonzero [dict get $params ad]] && [is_nonzero [dict get $params as]]} {
        set swapped $params
        foreach {one other} {ad as pd ps} {
            set first [dict exists $params $one]
            set second [dict exists $params $other]
            dict unset swapped $one
            dict unset swapped $other
            if {$first} {
                dict set swapped $other [dict get $params $one]
            }
            if {$second} {
                dict set swapped $one [dict get $params $other]
            }
        }
        lappend keys [orientation $model $source $gate $drain $bulk $swapped]
    }
    return [lindex [lsort $keys] 0]
}

# One line for a group, written as its first device with the total m
proc ::cartune::merge::group_line {record count} {
    set ending ""
    foreach line [dict get $record lines] {
        if {[string index $line end] eq "\r"} {
            set ending \r
        }
    }
    set words {}
    foreach word [regexp -all -inline {\S+} [::cartune::record_text $record]] {
        if {![string match -nocase m=* $word]} {
            lappend words $word
        }
    }
    lappend words m=$count
    return [join $words " "]$ending
}

# Merge the devices of a netlist's text, each subcircuit on its own
proc ::cartune::merge::merge_text {text path} {
    set lines [split $text \n]
    set records [::cartune::spice_records $lines $path]

    # gather the groups, a scope per subcircuit
    set devicesIn 0
    set scope 0
    set groups [dict create]
    set order {}
    set index 0
    foreach record $records {
        set first [string trimleft [lindex [dict get $record lines] 0]]
        if {[regexp -nocase {^\.(subckt|ends)\M} $first]} {
            incr scope
        } elseif {[mos_model $first] ne ""} {
            set device [parse_device $record $path]
            set key [list $scope [device_key $device]]
            if {![dict exists $groups $key]} {
                lappend order $key
                dict set groups $key {count 0 members {}}
            }
            set group [dict get $groups $key]
            dict incr group count [dict get $device count]
            dict lappend group members $index
            dict set groups $key $group
            incr devicesIn
        }
        incr index
    }

    # write the first device of each group in its place, and drop the others
    set replace [dict create]
    set drop [dict create]
    foreach key $order {
        set group [dict get $groups $key]
        set members [dict get $group members]
        if {[llength $members] == 1} {
            continue
        }
        set first [lindex $members 0]
        dict set replace $first [group_line [lindex $records $first] [dict get $group count]]
        foreach member [lrange $members 1 end] {
            dict set drop $member 1
        }
    }
    set output {}
    set index 0
    foreach record $records {
        if {[dict exists $replace $index]} {
            lappend output [dict get $replace $index]
        } elseif {![dict exists $drop $index]} {
            lappend output {*}[dict get $record lines]
        }
        incr index
    }
    return [list [join $output \n] $devicesIn [llength $order]]
}

proc ::cartune::merge::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/merge_parallel.tcl IN OUT"
    }
    lassign $arguments input output
    lassign [merge_text [::cartune::read_file $input binary] $input] text devicesIn devicesOut

    # write through a scratch file so that a failure leaves no output
    set scratch $output.new
    ::cartune::write_file $scratch $text binary
    file rename -force $scratch $output
    puts "merge_parallel: $input: $devicesIn MOS devices in, $devicesOut out, written to $output"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::cartune::merge::main $::argv} message]} {
        puts stderr "merge_parallel: $message"
        exit 1
    }
}
