# cells/zocarry__mfa_even_1/layout.tcl -- Magic script drawing zocarry__mfa_even_1.
# Mirror full adder, even bit: SUM = A^B^CI, COUT_N = !MAJ(A,B,CI).
# One strip of 13 columns: the 24-transistor mirror core (tcl/magic/stdcell.tcl,
# sc::mirror_core) with its last column the SUM inverter driven by the sum node SN.
# Run: magic -dnull -noconsole -rcfile <kit magicrc> layout.tcl  (writes
# $ZC_BUILD/cells/zocarry__mfa_even_1.{mag,gds}; exit 1 on any error).

# Device widths in um (L = 0.15); cells/zocarry__mfa_even_1/schematic.spice carries the same.
set wn_carry 0.42   ;# carry stage nFETs (MN1-MN5)
set wp_carry 1.0    ;# carry stage pFETs (MP1-MP5)
set wn_sum   0.42   ;# sum stage nFETs (MN6-MN12)
set wp_sum   0.73   ;# sum stage pFETs (MP6-MP12)
set wn_inv   0.55   ;# SUM inverter nFET (MN13)
set wp_inv   1.0    ;# SUM inverter pFET (MP13)

set cell zocarry__mfa_even_1
set sites 16
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl env.tcl]
source [file join $zc::root tcl magic stdcell.tcl]

sc::run {
    set W [sc::frame $cell $sites]
    set outdir [file join $zc::build cells]
    # core inputs: a = A on the pad-level bus P, b = B on U, c = CI on D;
    # the end column is the SUM inverter, its gate fed from SN along the p-high lane
    set widths [dict create carry [list $wn_carry $wp_carry] sum [list $wn_sum $wp_sum] \
                    end [list $wn_inv $wp_inv]]
    set core [sc::mirror_core 0.59 $widths {a P b U c D} lane 1]
    dict for {track xs} [dict get $core bus] { sc::bus $track $xs }

    set col  [dict get $core col]
    set node [dict get $core node]
    set xv   [dict get $core edge]
    # signal pins on li1: A on a pad of the P bus, B and CI on their stubs
    set xa [lindex $col 9]
    set xb [lindex $col 10]
    set xc [lindex $col 11]
    sc::port A  1 input  signal locali [expr {$xa - 0.085}] 0.995 [expr {$xa + 0.085}] 1.07
    sc::port B  2 input  signal locali [expr {$xb - 0.085}] 1.25 [expr {$xb + 0.085}] 1.42
    sc::port CI 3 input  signal locali [expr {$xc - 0.085}] 0.96 [expr {$xc + 0.085}] 1.13
    sc::power_ports $W 4 5 6 7
    set xn [lindex $node 3]
    sc::port COUT_N 8 output signal locali [expr {$xn - 0.085}] 1.36 [expr {$xn + 0.085}] 1.53
    sc::port SUM    9 output signal locali [expr {$xv - 0.085}] 1.36 [expr {$xv + 0.085}] 1.53
    sc::finish $cell $outdir $W
}
