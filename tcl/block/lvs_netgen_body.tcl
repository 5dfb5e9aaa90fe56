# tcl/block/lvs_netgen_body.tcl -- netgen side of tcl/block/lvs.tcl (run there, not by hand).
# Layout: $ZC_LAY (Magic extraction).  Schematic: the kit's cell SPICE ($ZC_KIT_SPICE),
# our hand schematics ($ZC_OUR_SPICE, a list) and the powered netlist ($ZC_VLOG).
set layout [readnet spice $::env(ZC_LAY)]
set schematic [readnet spice $::env(ZC_KIT_SPICE)]
foreach f $::env(ZC_OUR_SPICE) { readnet spice $f $schematic }
readnet verilog $::env(ZC_VLOG) $schematic
lvs "$layout $::env(ZC_TOP)" "$schematic $::env(ZC_TOP)" $::env(ZC_SETUP) $::env(ZC_REPORT) -json
