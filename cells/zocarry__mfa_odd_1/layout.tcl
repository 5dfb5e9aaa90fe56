# cells/zocarry__mfa_odd_1/layout.tcl -- Magic script drawing zocarry__mfa_odd_1.
# Mirror full adder, odd bit: SUM = A^B^!CIN, COUT = MAJ(A,B,!CIN).
# The mirror core (tcl/magic/stdcell.tcl, sc::mirror_core) is fed with AN = !A,
# BN = !B and CIN; its carry node is COUT and its sum node is SUM.  The A inverter
# is the core strip's end column; the B inverter is a strip of its own on the left
# (4 odd-degree nodes: one diffusion break is unavoidable).
# Run: magic -dnull -noconsole -rcfile <kit magicrc> layout.tcl  (writes
# $ZC_BUILD/cells/zocarry__mfa_odd_1.{mag,gds}; exit 1 on any error).

# Device widths in um (L = 0.15); cells/zocarry__mfa_odd_1/schematic.spice carries the same.
set wn_carry 0.42   ;# carry stage nFETs (MN1-MN5)
set wp_carry 0.90   ;# carry stage pFETs (MP1-MP5)
set wn_sum   0.42   ;# sum stage nFETs (MN6-MN12)
set wp_sum   0.73   ;# sum stage pFETs (MP6-MP12)
set wn_inv   0.55   ;# input inverter nFETs (MN13 A, MN14 B)
set wp_inv   1.0    ;# input inverter pFETs (MP13 A, MP14 B)

set cell zocarry__mfa_odd_1
set sites 18
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl env.tcl]
source [file join $zc::root tcl magic stdcell.tcl]

sc::run {
    set W [sc::frame $cell $sites]
    set outdir [file join $zc::build cells]
    # B inverter strip: BN -B- VGND/VPWR, its output joined by a li1 wire on the left
    set xb 0.57
    sc::strip [list [list $xb $wn_inv $wp_inv]]
    set xbn [expr {$xb - 0.34}]
    sc::edge_node [expr {$xb - 0.21}] $xbn
    sc::rail_node [expr {$xb + 0.21}]
    sc::column $xb pin
    # core after the break (0.28 diffusion end, 0.27 diffusion space, 0.28, both sides
    # from the gate edges): a = AN on P, b = BN on U, c = CIN on D; the end column is
    # the A inverter, its output AN joined to the P bus on the right
    set widths [dict create carry [list $wn_carry $wp_carry] sum [list $wn_sum $wp_sum] \
                    end [list $wn_inv $wp_inv]]
    set core [sc::mirror_core [expr {$xb + 0.98}] $widths {a P b U c D} pin 0]
    set col  [dict get $core col]
    set node [dict get $core node]
    set xan  [dict get $core edge]
    set bus  [dict get $core bus]
    sc::track_via $xan P
    dict lappend bus P $xan
    sc::track_via $xbn U
    dict lappend bus U $xbn
    dict for {track xs} $bus { sc::bus $track $xs }

    set xa [lindex $col 12]
    set xc [lindex $col 11]
    sc::port A   1 input  signal locali [expr {$xa - 0.085}] 1.6 [expr {$xa + 0.085}] 1.77
    sc::port B   2 input  signal locali [expr {$xb - 0.085}] 1.6 [expr {$xb + 0.085}] 1.77
    sc::port CIN 3 input  signal locali [expr {$xc - 0.085}] 0.96 [expr {$xc + 0.085}] 1.13
    sc::power_ports $W 4 5 6 7
    set xco [lindex $node 3]
    set xs  [lindex $node 9]
    sc::port COUT 8 output signal locali [expr {$xco - 0.085}] 1.36 [expr {$xco + 0.085}] 1.53
    sc::port SUM  9 output signal locali [expr {$xs - 0.085}] 1.36 [expr {$xs + 0.085}] 1.53
    sc::finish $cell $outdir $W
}
