# cartune model runs

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::cartune {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable modelImages {}
}

# Committed model parameters, and the table points the fit recorded as {band vct hertz}
proc ::cartune::model_parameters {path} {
    set text [read_file $path]
    set parameters {}
    foreach {line name value} [regexp -all -inline -line {^localparam real (\w+) = ([^;]+);$} $text] {
        if {![string is double -strict $value]} {
            error "$path: $name = '$value' is not a number"
        }
        dict set parameters $name $value
    }
    foreach name {K C0 C_UNIT KNEE L_DBC L_OFFSET F0 T_START} {
        if {![dict exists $parameters $name]} {
            error "$path holds no $name"
        }
    }
    set points {}
    foreach {line band vct table fit} [regexp -all -inline -line \
            {^//\s+(\d)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)$} $text] {
        lappend points [list $band $vct [expr {$table * 1e6}]]
    }
    if {[llength $points] == 0} {
        error "$path lists no fit points"
    }
    dict set parameters points $points
    return $parameters
}

# Compile the model bench into a folder, once per folder
proc ::cartune::model_compile {folder} {
    variable root
    variable modelImages
    set folder [file normalize $folder]
    if {[dict exists $modelImages $folder]} {
        return [dict get $modelImages $folder]
    }
    file mkdir $folder
    set image [file join $folder model_point.vvp]
    set sources [list [file join $root benches model_point.sv] [file join $root model cartune.sv]]
    if {[catch {exec iverilog -g2012 -I [file join $root model] -o $image {*}$sources 2>@1} message]} {
        error "model: iverilog failed: [string trim $message]"
    }
    dict set modelImages $folder $image
    return $image
}

# Run the model bench with plusargs and return what it printed
proc ::cartune::model_run {folder arguments} {
    set image [model_compile $folder]
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "model: vvp failed: [string trim $output]"
    }
    foreach line [split $output \n] {
        if {[regexp {^(ERROR|FATAL)} $line]} {
            error "model: vvp reported '[string trim $line]'"
        }
    }
    return $output
}

# Mean frequency of the model at one point, in Hz
proc ::cartune::model_frequency {band vct folder {seed 1}} {
    if {![string is integer -strict $band] || $band < 0 || $band > 7} {
        error "model: band '$band' is not a code from 0 to 7"
    }
    if {![string is double -strict $vct]} {
        error "model: vct '$vct' is not a voltage"
    }
    set output [model_run $folder [list +band=$band +vct=$vct +seed=$seed]]
    set values [regexp -all -inline -line {^freq_mhz = (\S+)$} $output]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        error "model: no single freq_mhz line at band $band, vct $vct"
    }
    return [expr {1e6 * [lindex $values 1]}]
}
