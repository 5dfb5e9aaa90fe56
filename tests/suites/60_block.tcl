# 60_block -- the routed block rca4 (issue 2) and the sign-off of its merged GDS (gate 6).
# They read the products of `make block`; damaged copies are made in $ZC_RUN.
zt::check block.route pass {tclsh tcl/block/route_check.tcl}
zt::check block.timing pass {ZC_OUT=$ZC_RUN openroad -exit -no_init -no_splash tcl/block/corners.tcl}
zt::check block.drc_magic pass {tclsh tcl/block/drc_magic.tcl "" $ZC_RUN/magic}
zt::check block.drc_klayout pass {ZC_DRC_THREADS=1 tclsh tcl/block/drc_klayout.tcl "" $ZC_RUN/klayout}
zt::check block.lvs pass {tclsh tcl/block/lvs.tcl "" "" $ZC_RUN/lvs}
# a met1 square 0.07 um from a net, in a copy of the routed GDS: both DRCs must see it
zt::check block.drc_magic_planted fault {
    tclsh tcl/block/damage.tcl plant $ZC_RUN/planted.gds || exit 2
    tclsh tcl/block/drc_magic.tcl $ZC_RUN/planted.gds $ZC_RUN/magic
}
zt::check block.drc_klayout_planted fault {
    tclsh tcl/block/damage.tcl plant $ZC_RUN/planted.gds || exit 2
    ZC_DRC_THREADS=1 tclsh tcl/block/drc_klayout.tcl $ZC_RUN/planted.gds $ZC_RUN/klayout
}
# two nets exchanged at one adder in a copy of the powered netlist: LVS must see it
zt::check block.lvs_swapped fault {
    tclsh tcl/block/damage.tcl swap $ZC_RUN/swapped.v || exit 2
    tclsh tcl/block/lvs.tcl "" $ZC_RUN/swapped.v $ZC_RUN/lvs
}
