# tcl/block/rcx.tcl -- OpenRCX parasitics of the routed block for one corner (OpenROAD).
#   ZC_CORNER=<corner of spec/corners.tcl> openroad -exit -no_init tcl/block/rcx.tcl
# Writes $flow/signoff/rca4.<corner>.spef with the corner's RC rule file.
source [file join [file dirname [info script]] common.tcl]
zc::require_kit
set corner [zb::env_or ZC_CORNER ""]
if {![dict exists $zc::corners $corner]} {
    puts stderr "error: ZC_CORNER must be one of [dict keys $zc::corners]"
    exit $zc::EXIT_FAULT
}
set rules [zb::rcx_rules $corner]
zb::need $zb::results/6_final.odb $rules
file mkdir $zb::signoff
if {[catch {
    read_db $zb::results/6_final.odb
    define_process_corner -ext_model_index 0 [dict get $zc::corners $corner rc]
    extract_parasitics -ext_model_file $rules
    write_spef [file join $zb::signoff $zb::design.$corner.spef]
} err]} {
    puts stderr "error: extraction at $corner failed: $err"
    exit $zc::EXIT_FAULT
}
puts "rcx: $corner with [file tail $rules] -> $zb::signoff/$zb::design.$corner.spef"
exit 0
