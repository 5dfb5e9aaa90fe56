# tcl/env.tcl -- where the project, the kit and the build live.
# Sourced by every Tcl driver (tclsh, Magic, netgen, OpenROAD); the only place
# that decides whether a kit is usable ("nokit").
namespace eval zc {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    variable build [expr {[info exists ::env(ZC_BUILD)] && $::env(ZC_BUILD) ne "" ? [file normalize $::env(ZC_BUILD)] : [file join $root build]}]
    # kits this library is drawn and characterized for
    variable known_kits {sky130A}
    # the one cell list: every target, view, bench and suite reads it (a cell is its
    # folder cells/<cell>/: layout.tcl, schematic.spice, model.v, cell.tcl)
    variable cells {zocarry__mfa_even_1 zocarry__mfa_odd_1 zocarry__mcc4_1}
    # cells drawn and signed off (DRC, extraction, LVS, extracted simulation, XOR) whose
    # views and figures are not built yet: they are not part of the library (no LEF,
    # Liberty or report) until they move to zc::cells with their characterization
    variable drawn {}
    # entries of a cell's description (cell.tcl) that only the checks read: the
    # independent bench's settings, what the extracted simulation must cover, which arcs
    # the damaged views take (characterization never reads them, so its results do not
    # depend on them)
    variable check_entries {bench sim damage}
    # exit codes shared by every check: 0 pass, 1 the check found a fault,
    # 2 the tool or set-up failed, 3 no usable kit
    variable EXIT_FAULT 2
    variable EXIT_NOKIT 3
}

proc zc::kit_problem {} {
    variable pdk; variable pdk_root; variable known_kits
    if {$pdk ni $known_kits} {
        return "kit '$pdk' is not known to zocarry (known: [join $known_kits {, }])"
    }
    foreach f [list libs.tech/magic/$pdk.magicrc libs.tech/netgen/${pdk}_setup.tcl \
                   libs.tech/combined/sky130.lib.spice libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds] {
        if {![file readable [file join $pdk_root $pdk $f]]} {
            return "kit '$pdk' is not installed under $pdk_root (missing $f)"
        }
    }
    return ""
}

# Stop with "nokit" (exit 3) unless the kit is known and installed.
proc zc::require_kit {} {
    set why [zc::kit_problem]
    if {$why ne ""} {
        puts stderr "nokit: $why"
        exit $zc::EXIT_NOKIT
    }
}

# The description of CELL (cells/<cell>/cell.tcl, a Tcl dict read as data, comments
# allowed): inputs, outputs (name -> Liberty function), footprint, bench.
proc zc::cell {cell} {
    variable cell_cache
    if {[info exists cell_cache($cell)]} { return $cell_cache($cell) }
    set file [file join $zc::root cells $cell cell.tcl]
    if {![file readable $file]} { error "no description $file of cell '$cell'" }
    set f [open $file]; set text [read $f]; close $f
    regsub -all -line {^\s*#.*$} $text {} text
    if {[catch {dict size $text}]} { error "$file is not a Tcl dict" }
    foreach k {inputs outputs footprint bench} {
        if {![dict exists $text $k]} { error "$file has no $k" }
    }
    set cell_cache($cell) $text
}

# Every cell with a layout: the library's cells, then the drawn ones.
proc zc::layouts {} { concat $zc::cells $zc::drawn }

proc zc::kit {args} { file join $zc::pdk_root $zc::pdk {*}$args }
proc zc::magicrc {} { zc::kit libs.tech magic $zc::pdk.magicrc }
proc zc::hd {args} { zc::kit libs.ref sky130_fd_sc_hd {*}$args }
proc zc::bdir {args} {
    set d [file join $zc::build {*}$args]
    return $d
}
