# tcl/block/common.tcl -- where the routed block and its sign-off products live.
# Sourced by every block driver (tclsh, OpenROAD, Magic, netgen).  Settings come
# from the environment because OpenROAD and Magic scripts take no arguments:
#   ZC_BLOCK_FLOW  flow folder (default $ZC_BUILD/blocks/rca4)
#   ZC_VIEWS       our LEF/Liberty folder (default $ZC_BUILD/views)
source [file join [file dirname [info script]] .. env.tcl]
source [file join $zc::root spec corners.tcl]

namespace eval zb {
    proc env_or {name default} {
        expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default}
    }
    variable design rca4
    variable flow [file normalize [env_or ZC_BLOCK_FLOW [file join $zc::build blocks rca4]]]
    variable results [file join $flow results sky130hd $design base]
    variable reports [file join $flow reports sky130hd $design base]
    variable signoff [file join $flow signoff]
    variable views [file normalize [env_or ZC_VIEWS [file join $zc::build views]]]
    # our masters in the block
    variable our_cells $zc::cells
    # masters with no devices to compare: Magic writes no subcircuit for them
    variable lvs_skip_masters {sky130_fd_sc_hd__tapvpwrvgnd_* sky130_fd_sc_hd__fill_*}
}

# exit 2 (set-up error) unless every file exists
proc zb::need {args} {
    foreach f $args {
        if {![file readable $f]} {
            puts stderr "error: missing $f"
            exit $zc::EXIT_FAULT
        }
    }
}

# our Liberty file for one corner of spec/corners.tcl
proc zb::our_lib {corner} { file join $zb::views zocarry__$corner.lib }
proc zb::kit_lib {corner} { zc::hd lib [dict get $zc::corners $corner hdlib] }
proc zb::rcx_rules {corner} { zc::kit libs.tech openlane [dict get $zc::corners $corner rcx] }

# read every line of a file
proc zb::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# run a Magic batch script in folder DIR (Magic writes its scratch and .ext files in the
# working folder) with the kit's magicrc; the log goes to DIR/magic.log.  Returns "" or
# the error.  Magic exits 0 even after a Tcl error, so callers check what it wrote.
proc zb::magic {dir script} {
    if {[catch {exec sh -c "cd '$dir' && magic -dnull -noconsole -rcfile '[zc::magicrc]' '$script' </dev/null" \
            > [file join $dir magic.log] 2>@1} err]} { return $err }
    return ""
}
