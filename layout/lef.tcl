# cartune abstract

set layout_dir [file dirname [file normalize [info script]]]
set out_dir [file join [file dirname $layout_dir] build layout]

# Load the assembled macro with its ports
puts "lef: loading cartune"
cd $out_dir
gds readonly true
load cartune

# Obstruct every metal but the pins, so no chip route runs over the macro
puts "lef: writing cartune.lef"
lef write [file join $out_dir cartune.lef] -hide
puts "lef: wrote [file join $out_dir cartune.lef]"
quit -noprompt
