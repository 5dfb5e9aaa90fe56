# tcl/kitcheck.tcl -- tclsh tcl/kitcheck.tcl: exit 0 with the kit named, or 3 with "nokit: why"
source [file join [file dirname [info script]] env.tcl]
zc::require_kit
puts "kit: $zc::pdk in $zc::pdk_root"
