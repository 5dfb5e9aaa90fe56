# cells/zocarry__mcc4_1/layout.tcl -- Magic script drawing zocarry__mcc4_1.
# Static 4-bit Manchester carry section with its buffer (cells/zocarry__mcc4_1/schematic.spice).
# One strip per bit and the next bit's P inverter, ten columns; the buffer after the last:
#
#   p row:  n_i -TP- n_i+1 -TP- n_i -TP- n_i+1 -KQ- k -KP- VPWR -KP- k' -KQ- n_i+1 -KQ- k'' -KP- VPWR -IP- PN_i+1
#   n row:              n_i ........ n_i -TN- n_i+1 -GN- VGND -GN- n_i+1 .............. -GN- VGND -IN- PN_i+1
#   column:      c1       c2        c3     c4       c5        c6       c7          c8        c9       D
#   gate:        PN_i     PN_i      PN_i   P_i      G_i       G_i      P_i         P_i       G_i      P_i+1
#
# The propagate switch is a transmission gate of three pFET fingers (c1-c3, gate PN_i,
# pFET-only columns) and one nFET (c4, gate P_i), which the sizing study found balanced
# (rise/fall 0.94-0.95 at tt and ss against 1.06/1.18 with three nFETs as well).  c4-c9
# hold three kill stacks n_i+1 -KQ(P_i)- k -KP(G_i)- VPWR (c7 and c8 are pFET-only
# columns over n_i+1) and three generate nFETs (G_i).  Three stacks, not two: after a
# kill at ss the run of propagating nodes it charges must be within 10 % of VDD in 2 ns,
# and two left C3_N at 1.37 V of the 1.44 V the band asks in the extracted layout.  D is
# the next bit's P inverter, on the rails node the last kill stack ends in; bit 0's is a
# short strip of its own at the left.
# Nets (li unless said): n_i: a' (p, left end) -p_lo- c'; c' and the n-row node by
#   vertical c.  n_i+1: b' -p_hi- d'; d' -p_lo- e', where a met1 jumper on track U3
#   carries it over the next inverter to the next bit's a';
#   vertical f from the p_lo lane down to the n row, f -n_hi- g.
#   PN_i: pads c1-c2 on li in the pad row, c2-c3 by a poly bar under vertical c; the
#   inverter's output node (edge vertical) reaches c1 along the pad row.
#   P_i: met1 track U from the inverter's pad to c4 and c7 (li stubs up from the pads);
#   c7-c8 on li.  G_i: c5-c6 on li; met1 track P (on the pads) from c6 to c9.
#   So each input has a pad no met1 of the cell comes near: P_i's c8 (a router lands an
#   mcon on its stub, 0.19 um beside the c7 mcon, above the G track), G_i's c5 (on the
#   pad, 0.19 um beside the c6 mcon, below the P track).
# Buffer: CO = !n4 on the rails node after bit 3, three fingers on one poly bar (it passes
# under the CO vertical), fed from the p_lo lane by a stub down to its pad.
# Pins (li1): CI_N, C1_N, C2_N, C3_N on the chain verticals c, P_i on the c8 pad and its
# stub, G_i on the c5 pad, CO on its vertical.
# Run: magic -dnull -noconsole -rcfile <kit magicrc> layout.tcl  (writes
# $ZC_BUILD/cells/zocarry__mcc4_1.{mag,gds}; exit 1 on any error).

# Device widths in um (L = 0.15); cells/zocarry__mcc4_1/schematic.spice carries the same.
set wn_tg   0.65  ;# transmission-gate nFET (TN, gate P), one per bit
set wp_tg   1.0   ;# transmission-gate pFETs (TP, gate PN), three per bit
set wn_gen  0.65  ;# generate nFETs (GN, gate G), three per bit; also the P inverter's nFET
set wp_kill 1.0   ;# kill pFETs (KQ gate P, KP gate G), three stacks; also the inverter's pFET
set wn_buf  0.65  ;# buffer nFETs, three
set wp_buf  1.0   ;# buffer pFETs, three

set cell zocarry__mcc4_1
set sites 55
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl env.tcl]
source [file join $zc::root tcl magic stdcell.tcl]

# The P inverter whose gate is at xd: input pad up to track U, output node PN on the
# right joined n to p by an edge vertical that runs on along the pad row to x1 (the
# first PN pad).  Only its columns; the caller paints its diffusion.
proc inverter {xd x1} {
    global wn_gen wp_kill
    sc::fet n $xd $wn_gen; sc::fet p $xd $wp_kill; sc::col_poly $xd np $wn_gen $wp_kill
    sc::column $xd U
    set xv [expr {$xd + 0.34}]
    sc::edge_node [expr {$xd + 0.21}] $xv
    lassign $sc::pad_y plo phi
    sc::li $xv $plo $x1 $phi
}

# One bit's strip from column c1 (its inverter's gate D gets the next bit's P).  Returns a
# dict of x positions: c1..c9, D, the verticals c and f, the end nodes a' and e'.
proc bit_strip {c1 last} {
    global wn_tg wp_tg wn_gen wp_kill
    set c2 [expr {$c1 + 0.48}]; set c3 [expr {$c2 + 0.68}]; set c4 [expr {$c3 + 0.48}]
    set c5 [expr {$c4 + 0.68}]; set c6 [expr {$c5 + 0.48}]; set c7 [expr {$c6 + 0.48}]
    set c8 [expr {$c7 + 0.48}]; set c9 [expr {$c8 + 0.48}]; set D [expr {$c9 + 0.48}]
    set xa [expr {$c1 - 0.21}]; set xb [expr {$c1 + 0.24}]; set xc [expr {$c2 + 0.34}]
    set xd [expr {$c3 + 0.24}]; set xf [expr {$c4 + 0.34}]; set xr [expr {$c5 + 0.24}]
    set xg [expr {$c6 + 0.24}]; set xe [expr {$c7 + 0.24}]; set xr2 [expr {$c9 + 0.24}]
    set e $sc::end_ext
    # the n row starts at the n_i contact of vertical c; the last bit ends at the rails
    # (the buffer continues the strip), the others after their inverter's output node
    set xend [expr {$last ? $xr2 : $D + 0.21}]
    sc::run_diff n [expr {$xc - $e}] [expr {$xend + $e}] $wn_gen
    sc::run_diff p [expr {$xa - $e}] [expr {$xend + $e}] $wp_kill
    # transmission-gate pFETs (PN): pFET-only columns
    foreach x [list $c1 $c2 $c3] { sc::fet p $x $wp_tg; sc::col_poly $x p $wn_tg $wp_tg }
    # c4: gate nFET and kill pFET (P); c5 c6 c9: generate nFET and kill pFET (G);
    # c7 c8: kill pFETs only (P)
    sc::fet n $c4 $wn_tg; sc::fet p $c4 $wp_kill; sc::col_poly $c4 np $wn_tg $wp_kill
    foreach x [list $c5 $c6 $c9] { sc::fet n $x $wn_gen; sc::fet p $x $wp_kill; sc::col_poly $x np $wn_gen $wp_kill }
    foreach x [list $c7 $c8] { sc::fet p $x $wp_kill; sc::col_poly $x p $wn_gen $wp_kill }
    foreach x [list $c1 $c2 $c3 $c4 $c5 $c6 $c7 $c8 $c9] { sc::poly_pad $x }
    lassign $sc::pad_y plo phi
    # PN: c1-c2 on li, c2-c3 by a poly bar (vertical c passes over it)
    sc::li $c1 $plo $c2 $phi
    sc::paint poly $c2 $plo $c3 $phi
    # P: c4 and c7 up to track U (the caller runs it from the inverter), c7-c8 on li,
    # the pin stub above c8
    foreach x [list $c4 $c7] { sc::li_v $x $plo [lindex $sc::trk(U) 1]; sc::track_via $x U }
    sc::li_v $c8 $plo 1.625
    sc::li $c7 $plo $c8 $phi
    # G: c5-c6 on li, c6 to c9 on track P
    sc::li $c5 $plo $c6 $phi
    foreach x [list $c6 $c9] { sc::track_via $x P }
    sc::track_run $c6 $c9 P
    # n_i: a' -p_lo- c', vertical c down to the n-row node
    sc::band_cont p_lo $xa
    sc::band_cont p_lo $xc; sc::band_cont n_lo $xc; sc::band_link $xc n_lo p_lo
    sc::band_lane p_lo $xa $xc
    # n_i+1: b' -p_hi- d', d' -p_lo- e', vertical f, f -n_hi- g
    sc::band_cont p_hi $xb
    sc::band_cont p_hi $xd; sc::band_cont p_lo $xd; sc::band_link $xd p_lo p_hi
    sc::band_lane p_hi $xb $xd
    sc::band_cont p_lo $xe
    sc::band_lane p_lo $xd $xe
    # e' on p_hi too, where the jumper to the next bit (met1 track U3) starts; a' likewise
    # (its li narrow: b''s p_hi lane starts 0.45 um away)
    sc::band_cont p_hi $xe; sc::band_link $xe p_lo p_hi
    lassign $sc::band(p_hi) hlo hhi
    sc::dcont p $xa $hlo
    sc::li_v $xa [lindex $sc::band(p_lo) 0] [expr {$hhi + 0.08}]
    sc::band_cont n_hi $xf; sc::band_link $xf n_hi p_lo
    sc::band_cont n_hi $xg
    sc::band_lane n_hi $xf $xg
    # rails: between c5 and c6 (an n_hi lane passes above the VGND contact), after c9
    sc::rail_cont n $xr; sc::rail_cont p $xr
    sc::rail_node $xr2
    return [dict create c1 $c1 c2 $c2 c3 $c3 c4 $c4 c5 $c5 c6 $c6 c7 $c7 c8 $c8 c9 $c9 D $D \
                a $xa c $xc f $xf e $xe]
}

sc::run {
    set W [sc::frame $cell $sites]
    set outdir [file join $zc::build cells]
    # bit 0's inverter: rails | D | PN, a strip of its own
    set d0 0.49
    set e $sc::end_ext
    sc::run_diff n [expr {$d0 - 0.21 - $e}] [expr {$d0 + 0.21 + $e}] $wn_gen
    sc::run_diff p [expr {$d0 - 0.21 - $e}] [expr {$d0 + 0.21 + $e}] $wp_kill
    sc::rail_node [expr {$d0 - 0.21}]
    set c1 [expr {$d0 + 0.98}]
    set bits {}
    set xd $d0
    for {set i 0} {$i < 4} {incr i} {
        inverter $xd $c1
        set bit [bit_strip $c1 [expr {$i == 3}]]
        # P_i on track U from its inverter to c7
        sc::track_run $xd [dict get $bit c7] U
        # n_i from the previous bit's e' on a met1 jumper (track U3) to a'
        if {$i > 0} {
            set xe [dict get [lindex $bits end] e]
            sc::track_via $xe U3
            sc::track_via [dict get $bit a] U3
            sc::track_run $xe [dict get $bit a] U3
        }
        lappend bits $bit
        set xd [dict get $bit D]
        set c1 [expr {$xd + 0.98}]
    }
    # buffer on the rails after c9 of bit 3: B1 | CO | B2 | rails | B3 | CO, one poly bar
    # fed from the p_lo lane (n4) by a stub down to the B1 pad
    set last [lindex $bits end]
    set x1 [dict get $last D]; set x2 [expr {$x1 + 0.68}]; set x3 [expr {$x2 + 0.48}]
    set xo1 [expr {$x1 + 0.34}]; set xo2 [expr {$x3 + 0.34}]
    set xs [expr {[dict get $last c9] + $sc::gate_l / 2.0}]
    sc::run_diff n $xs [expr {$xo2 + $e}] $wn_buf
    sc::run_diff p $xs [expr {$xo2 + $e}] $wp_buf
    foreach x [list $x1 $x2 $x3] { sc::fet n $x $wn_buf; sc::fet p $x $wp_buf; sc::col_poly $x np $wn_buf $wp_buf }
    sc::poly_pad $x1
    lassign $sc::pad_y plo phi
    sc::paint poly $x1 $plo $x3 $phi
    sc::band_lane p_lo [dict get $last e] $x1
    sc::li_v $x1 $plo [lindex $sc::band(p_lo) 1]
    sc::rail_cont n [expr {$x2 + 0.24}]; sc::rail_cont p [expr {$x2 + 0.24}]
    foreach x [list $xo1 $xo2] { sc::band_cont n_hi $x; sc::band_cont p_hi $x; sc::band_link $x n_hi p_hi }
    sc::band_lane n_hi $xo1 $xo2
    if {$xo2 + $e + 0.135 > $W} { error "cell too narrow: diffusion ends at [expr {$xo2 + $e}] um, width $W" }

    # ports: inputs in schematic order, power, outputs
    set idx 0
    proc pad_port {name idx x} { sc::port $name $idx input signal locali [expr {$x - 0.085}] 1.075 [expr {$x + 0.085}] 1.245 }
    proc vport {name idx class x} { sc::port $name $idx $class signal locali [expr {$x - 0.085}] 1.43 [expr {$x + 0.085}] 1.6 }
    vport CI_N [incr idx] input [dict get [lindex $bits 0] c]
    foreach i {0 1 2 3} { pad_port P$i [incr idx] [dict get [lindex $bits $i] c8] }
    foreach i {0 1 2 3} { pad_port G$i [incr idx] [dict get [lindex $bits $i] c5] }
    sc::power_ports $W [incr idx] [incr idx] [incr idx] [incr idx]
    foreach i {1 2 3} { vport C${i}_N [incr idx] output [dict get [lindex $bits $i] c] }
    vport CO [incr idx] output $xo1
    sc::finish $cell $outdir $W
}
