# tcl/block/powered_netlist.tcl -- the routed netlist with power pins, for LVS (OpenROAD).
#   openroad -exit -no_init tcl/block/powered_netlist.tcl   -> $flow/signoff/rca4.pwr.v
# 6_final.v has no power pins.  Tap and fill masters are dropped (no devices, so
# Magic's extraction has no subcircuit for them); decaps stay (they have devices).
source [file join [file dirname [info script]] common.tcl]
zc::require_kit
zb::need $zb::results/6_final.odb
file mkdir $zb::signoff
set out [file join $zb::signoff $zb::design.pwr.v]
if {[catch {
    read_db $zb::results/6_final.odb
    set drop {}
    foreach lib [[ord::get_db] getLibs] {
        foreach master [$lib getMasters] {
            foreach pattern $zb::lvs_skip_masters {
                if {[string match $pattern [$master getName]]} { lappend drop [$master getName] }
            }
        }
    }
    write_verilog -include_pwr_gnd -remove_cells $drop $out
} err]} {
    puts stderr "error: writing the powered netlist failed: $err"
    exit $zc::EXIT_FAULT
}
puts "powered netlist: $out (dropped [llength $drop] masters: [join $drop { }])"
exit 0
