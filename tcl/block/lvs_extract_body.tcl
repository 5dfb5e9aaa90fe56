# tcl/block/lvs_extract_body.tcl -- Magic side of tcl/block/lvs.tcl (run there, not by hand).
# Extracts top cell $ZC_TOP of $ZC_GDS into $ZC_TOP.spice in the working folder
# (Magic writes one .ext per cell there).  Exit 0 done, 2 failure.
if {[catch {
    gds read $::env(ZC_GDS)
    load $::env(ZC_TOP)
    select top cell
    # unique names for nets that carry the same label in several places
    extract unique
    extract all
    ext2spice lvs
    ext2spice -o $::env(ZC_TOP).spice
} err]} {
    puts stderr "error: Magic extraction failed: $err"
    exit 2
}
exit 0
