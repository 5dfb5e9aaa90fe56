# tcl/block/magic_drc_body.tcl -- Magic side of tcl/block/drc_magic.tcl (run there, not by hand).
# Reads $ZC_GDS, runs the full DRC style over top cell $ZC_TOP and writes every
# error box ("drc listall why") to $ZC_OUT/magic_drc.txt.  Exit 0 done, 2 failure.
if {[catch {
    gds read $::env(ZC_GDS)
    load $::env(ZC_TOP)
    select top cell
    drc euclidean on
    drc style drc(full)
    drc check
    drc catchup
    set why [drc listall why]
    set n 0
    set fh [open [file join $::env(ZC_OUT) magic_drc.txt] w]
    foreach {rule boxes} $why {
        foreach box $boxes { puts $fh "$rule\t$box"; incr n }
    }
    close $fh
    puts "magic-drc-count $n"
} err]} {
    puts stderr "error: Magic DRC failed: $err"
    exit 2
}
exit 0
