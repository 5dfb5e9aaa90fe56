# tcl/magic/stdcell.tcl -- shared Magic procedures for the zocarry mirror-adder cells.
# Sourced by cells/*/layout.tcl inside Magic (kit magicrc, magscale 1 2).
# All coordinates are in um; sc::um turns them into Magic "um" values on the 5 nm grid.
#
# Floor plan of a cell (y in um), hd bands measured from the kit's inv_1:
#   VGND rails      li1 -0.085..0.085, met1 -0.24..0.24
#   n row           ndiff from 0.235 up, nFET W 0.42..0.65 (diff/tap.2; pad 0.19 away)
#   Dz   (met1)     0.38..0.61  short jumpers between the two x (or z) nFET nodes
#   D    (met1 bus) 0.795..0.935, reached from a poly pad by a li1 stub going down
#   pad row         poly contacts 1.075..1.245 (inside the npc band 0.975..1.345)
#   P    (met1 bus) 1.12..1.26, mcon right on the poly pad
#   U    (met1 bus) 1.445..1.585, reached by a li1 stub going up
#   p-high lane     li1 1.795..1.965 (x jumper, carry and sum-node links)
#   top contacts    li1 2.135..2.465 (z pFET nodes, with met1 U3 jumper 2.155..2.295)
#   p row           pdiff down from 2.485, pFET W 0.73..1.0 (lane contacts; pad 0.235 away)
#   VPWR rails      li1 2.635..2.805, met1 2.48..2.96
# Every column is one nFET over one pFET on the same poly line; its poly pad sits
# on the column.  A li1 wire through the pad row ("vertical") needs 0.34 um to
# the pad of each neighbour column, hence the wider gap beside such nodes.

namespace eval sc {
    variable row_h 2.72
    variable site_w 0.46
    variable grid 0.005
    # implant / well bands of hd (um); x spans the cell (nwell 0.19 beyond)
    variable nwell_y {1.305 2.91}
    variable nwell_ext 0.19
    variable nsdm_y {-0.19 1.015}
    variable psdm_y {1.355 2.91}
    variable hvtp_y {1.25 2.72}
    # pFET flavour: hvt (sky130_fd_pr__pfet_01v8_hvt, as hd, with the HVTP band) or
    # svt (sky130_fd_pr__pfet_01v8, no HVTP).  svt balances the carry better but is not
    # clean yet: with no HVTP of its own a cell leaves the kit neighbours' bands touching
    # corner to corner across mirrored rows (KLayout hvtp.1/hvtp.2 in the abutment array).
    variable pfet_flavour hvt
    variable pfet_type {svt scpfet hvt scpfethvt}
    variable npc_y {0.975 1.345}
    variable pwell_y {-0.085 1.015}
    # diffusion anchors: ndiff grows up from ndiff_lo, pdiff down from pdiff_hi
    variable ndiff_lo 0.235
    variable pdiff_hi 2.485
    variable gate_l 0.15
    variable endcap 0.13
    # end of a diffusion strip beyond the outer gate edge: 0.05 + licon 0.17 + 0.06 (licon.5c)
    variable diff_end 0.28
    # a node between gates of different width steps down to the narrower one
    # 0.075 before its gate (poly.4); the wider gate keeps 0.25 of full width (poly.7)
    variable poly_diff_space 0.075
    variable diff_ext 0.25
    # pad row
    variable pc_y {1.075 1.245}
    variable pad_y {0.995 1.325}
    variable pad_half 0.135
    # met1 tracks inside the cell: {mcon_lo mcon_hi plain_lo plain_hi}
    variable trk
    array set trk {
        Dz {0.41 0.58 0.40 0.54}
        D  {0.78 0.95 0.795 0.935}
        P  {1.105 1.275 1.12 1.26}
        U  {1.43 1.60 1.445 1.585}
        U3 {2.14 2.31 2.155 2.295}
    }
    # li1 levels
    variable lane_y {1.795 1.965}
    variable ncont_y 0.335 ;# licon bottom of a non-rail nFET node (li 0.17 above the rail)
    variable rcont_ny 0.275 ;# licon bottom of a rail nFET node
    variable rcont_py 2.275 ;# licon bottom of a rail pFET node
    variable tcont_py 2.215 ;# licon bottom of a non-rail pFET node at the top
    # device widths the floor plan above takes (um)
    variable wn_range {0.42 0.65} ;# below 0.42 nFETs extract as special_nfet_01v8
    variable wp_range {0.73 1.0}
}

# --- units and painting -------------------------------------------------------
proc sc::snap {v} { expr {round($v / $sc::grid) * $sc::grid} }
proc sc::um {v} { format %.3fum [sc::snap $v] }
proc sc::box {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    magic::box values [sc::um $x1] [sc::um $y1] [sc::um $x2] [sc::um $y2]
}
proc sc::paint {layer x1 y1 x2 y2} {
    sc::box $x1 $y1 $x2 $y2
    magic::paint $layer
}
# square of side s centred at (x, yc)
proc sc::square {layer x yc {s 0.17}} {
    set h [expr {$s / 2.0}]
    sc::paint $layer [expr {$x - $h}] [expr {$yc - $h}] [expr {$x + $h}] [expr {$yc + $h}]
}
proc sc::li {x1 y1 x2 y2} { sc::paint locali $x1 $y1 $x2 $y2 }
proc sc::m1 {x1 y1 x2 y2} { sc::paint metal1 $x1 $y1 $x2 $y2 }
# li1 strip 0.17 wide centred on x
proc sc::li_v {x y1 y2} { sc::li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
# mcon with its li1 under it and a met1 pad (0.06 enclosure in x, 0.03 in y)
proc sc::mcon_at {x ylo} {
    set yhi [expr {$ylo + 0.17}]
    sc::li [expr {$x - 0.085}] $ylo [expr {$x + 0.085}] $yhi
    sc::paint mcon [expr {$x - 0.085}] $ylo [expr {$x + 0.085}] $yhi
    sc::m1 [expr {$x - 0.145}] [expr {$ylo - 0.03}] [expr {$x + 0.145}] [expr {$yhi + 0.03}]
}
# via pad on one of the named met1 tracks
proc sc::track_via {x trackname} {
    lassign $sc::trk($trackname) mlo
    sc::mcon_at $x $mlo
}
# plain met1 of a track from x1 to x2
proc sc::track_run {x1 x2 trackname} {
    lassign $sc::trk($trackname) - - plo phi
    sc::m1 $x1 $plo $x2 $phi
}

# Magic device type of the chosen pFET flavour.
proc sc::pfet_type {} {
    if {![dict exists $sc::pfet_type $sc::pfet_flavour]} { error "unknown pFET flavour $sc::pfet_flavour" }
    dict get $sc::pfet_type $sc::pfet_flavour
}

# --- cell frame -----------------------------------------------------------------
# Open a new cell of width W (um, a multiple of the site), set the abutment box,
# LEF properties and the hd implant bands as mask hints.
# The frame every cell starts from: an empty cell SITES sites wide with hd's wells,
# implant bands and rails.  Returns the width in um.
proc sc::frame {name sites} {
    set W [expr {$sites * $sc::site_w}]
    sc::begin_cell $name $W
    sc::wells $W
    sc::rails $W
    return $W
}

proc sc::begin_cell {name W} {
    set sites [expr {$W / $sc::site_w}]
    if {abs($sites - round($sites)) > 1e-6} { error "width $W is not a multiple of $sc::site_w" }
    magic::load $name
    magic::tech unlock scnfet
    magic::tech unlock [sc::pfet_type]
    magic::property FIXED_BBOX "0um 0um [sc::um $W] [sc::um $sc::row_h]"
    magic::property LEFclass CORE
    magic::property LEFsite unithd
    magic::property LEFsymmetry "X Y"
    set hints [list NSDM $sc::nsdm_y PSDM $sc::psdm_y NPC $sc::npc_y]
    # HVTP only over hvt devices (svt: none; see pfet_flavour above)
    if {$sc::pfet_flavour eq "hvt"} { lappend hints HVTP $sc::hvtp_y }
    foreach {hint band} $hints {
        lassign $band lo hi
        magic::property MASKHINTS_$hint "0um [sc::um $lo] [sc::um $W] [sc::um $hi]"
    }
}

# Power rails as hd draws them: li1 and met1 full width, mcon every site.
proc sc::rails {W} {
    set H $sc::row_h
    foreach yc [list 0 $H] {
        sc::li 0 [expr {$yc - 0.085}] $W [expr {$yc + 0.085}]
        sc::m1 0 [expr {$yc - 0.24}] $W [expr {$yc + 0.24}]
        for {set x 0.23} {$x < $W} {set x [expr {$x + $sc::site_w}]} {
            sc::square mcon $x $yc
        }
    }
}

# Wells: nwell over the p row, pwell (a Magic marker, carries the VNB label) over the n row.
proc sc::wells {W} {
    lassign $sc::nwell_y lo hi
    set e $sc::nwell_ext
    sc::paint nwell [expr {-$e}] $lo [expr {$W + $e}] $hi
    lassign $sc::pwell_y lo hi
    sc::paint pwell 0 $lo $W $hi
}

# --- devices --------------------------------------------------------------------
# One diffusion strip: gates is a list of {x wn wp} (gate centre, nFET and pFET width).
# Neighbouring gates share the diffusion between them; a node between gates of
# different width is stepped (sc::node_diff).
proc sc::strip {gates} {
    set hl [expr {$sc::gate_l / 2.0}]
    set nlo $sc::ndiff_lo
    set phi $sc::pdiff_hi
    set n [llength $gates]
    # diffusion: one rectangle per node (ends and gaps), one per gate
    for {set i 0} {$i <= $n} {incr i} {
        if {$i == 0} {
            lassign [lindex $gates 0] xr wn wp
            set x1 [expr {$xr - $hl - $sc::diff_end}]
            set x2 [expr {$xr - $hl}]
        } elseif {$i == $n} {
            lassign [lindex $gates end] xl wn wp
            set x1 [expr {$xl + $hl}]
            set x2 [expr {$xl + $hl + $sc::diff_end}]
        } else {
            lassign [lindex $gates [expr {$i - 1}]] xl wnl wpl
            lassign [lindex $gates $i] xr wnr wpr
            set x1 [expr {$xl + $hl}]
            set x2 [expr {$xr - $hl}]
            sc::node_diff n $x1 $x2 $wnl $wnr
            sc::node_diff p $x1 $x2 $wpl $wpr
            continue
        }
        sc::diff_rect n $x1 $x2 $wn
        sc::diff_rect p $x1 $x2 $wp
    }
    foreach g $gates {
        lassign $g x wn wp
        lassign $sc::wn_range lo hi
        if {$wn < $lo || $wn > $hi} { error "nFET width $wn outside $lo..$hi that the floor plan takes" }
        lassign $sc::wp_range lo hi
        if {$wp < $lo || $wp > $hi} { error "pFET width $wp outside $lo..$hi that the floor plan takes" }
        set x1 [expr {$x - $hl}]
        set x2 [expr {$x + $hl}]
        set nhi [expr {$nlo + $wn}]
        set plo [expr {$phi - $wp}]
        sc::paint scnfet $x1 $nlo $x2 $nhi
        sc::paint [sc::pfet_type] $x1 $plo $x2 $phi
        sc::paint poly $x1 [expr {$nlo - $sc::endcap}] $x2 $nlo
        sc::paint poly $x1 $nhi $x2 $plo
        sc::paint poly $x1 $phi $x2 [expr {$phi + $sc::endcap}]
    }
}

# Diffusion of width W on the n row (up from ndiff_lo) or p row (down from pdiff_hi).
proc sc::diff_rect {row x1 x2 w} {
    if {$row eq "n"} {
        sc::paint ndiff $x1 $sc::ndiff_lo $x2 [expr {$sc::ndiff_lo + $w}]
    } else {
        sc::paint pdiff $x1 [expr {$sc::pdiff_hi - $w}] $x2 $sc::pdiff_hi
    }
}

# Shared node between gate edges x1 and x2 whose gates are wl and wr wide: the
# narrower width across the gap, the wider width beside the wider gate only.
proc sc::node_diff {row x1 x2 wl wr} {
    sc::diff_rect $row $x1 $x2 [expr {min($wl, $wr)}]
    if {abs($wl - $wr) < 1e-6} return
    set s $sc::poly_diff_space
    if {$x2 - $x1 - $s < $sc::diff_ext - 1e-6} {
        error "gap [expr {$x2 - $x1}] between gate edges too short for a width step at x $x1"
    }
    if {$wl > $wr} {
        sc::diff_rect $row $x1 [expr {$x2 - $s}] $wl
    } else {
        sc::diff_rect $row [expr {$x1 + $s}] $x2 $wr
    }
}

# Poly contact of a column with its li1 pad (0.08 li1 enclosure above and below).
proc sc::poly_pad {x} {
    lassign $sc::pad_y plo phi
    lassign $sc::pc_y clo chi
    sc::paint poly [expr {$x - $sc::pad_half}] $plo [expr {$x + $sc::pad_half}] $phi
    sc::paint polycont [expr {$x - 0.085}] $clo [expr {$x + 0.085}] $chi
    sc::li_v $x $plo $phi
}

# Diffusion contact (0.17 square) with bottom edge y on the n or p row.
proc sc::dcont {row x y} {
    set t [expr {$row eq "n" ? "ndiffc" : "pdiffc"}]
    sc::paint $t [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
}

# --- node wiring (x is the node centre) --------------------------------------------
# Rail node: nFET contact to VGND, pFET contact to VPWR.
proc sc::rail_node {x} {
    sc::dcont n $x $sc::rcont_ny
    sc::li_v $x -0.085 [expr {$sc::rcont_ny + 0.25}]
    sc::dcont p $x $sc::rcont_py
    sc::li_v $x [expr {$sc::rcont_py - 0.08}] [expr {$sc::row_h + 0.085}]
}
# nFET contact low in the row, with li1 0.08 above and below it.
proc sc::low_ncont {x} {
    sc::dcont n $x $sc::ncont_y
    sc::li_v $x [expr {$sc::ncont_y - 0.08}] [expr {$sc::ncont_y + 0.25}]
}
# pFET contact at the top of the row (not on the rail).
proc sc::top_pcont {x} {
    sc::dcont p $x $sc::tcont_py
    sc::li_v $x [expr {$sc::tcont_py - 0.08}] [expr {$sc::tcont_py + 0.25}]
}
# Node joined n to p by a li1 wire straight through the pad row: one nFET contact
# and as many pFET contacts as the row height takes (wp of the wider neighbour).
proc sc::vertical_node {x wp} {
    sc::dcont n $x $sc::ncont_y
    set ytop [expr {$sc::ncont_y + 0.25}]
    set plo [expr {$sc::pdiff_hi - $wp}]
    for {set y [expr {$sc::pdiff_hi - 0.28}]} {$y >= $plo + 0.04 - 1e-9} {set y [expr {$y - 0.34}]} {
        sc::dcont p $x $y
        set ytop [expr {max($ytop, $y + 0.25)}]
    }
    sc::li_v $x [expr {$sc::ncont_y - 0.08}] [expr {max($ytop, [lindex $sc::lane_y 1])}]
}
# End node of a strip joined n to p by li1 outside the strip; xv is the centre of
# that li1 wire (0.34 beyond the last gate, clear of its pad).
proc sc::edge_node {x xv} {
    sc::low_ncont $x
    sc::top_pcont $x
    set ylo [expr {$sc::ncont_y - 0.08}]
    set yhi [expr {$sc::tcont_py + 0.25}]
    sc::li [expr {min($x, $xv) - 0.085}] $ylo [expr {max($x, $xv) + 0.085}] [expr {$ylo + 0.33}]
    sc::li [expr {min($x, $xv) - 0.085}] [expr {$yhi - 0.33}] [expr {max($x, $xv) + 0.085}] $yhi
    sc::li_v $xv $ylo $yhi
}
# Two nFET nodes of one net (x or z) joined by met1 on the Dz track.
proc sc::n_jumper {xa xb} {
    foreach x [list $xa $xb] {
        sc::low_ncont $x
        sc::track_via $x Dz
    }
    sc::track_run $xa $xb Dz
}
# Two pFET nodes of one net joined on the p-high li1 lane (contacts in the lane).
proc sc::p_lane_jumper {xa xb} {
    lassign $sc::lane_y lo hi
    foreach x [list $xa $xb] { sc::dcont p $x $lo }
    sc::li [expr {$xa - 0.165}] $lo [expr {$xb + 0.165}] $hi
}
# Two pFET nodes of one net joined by met1 on the U3 track (contacts at the top).
proc sc::p_met_jumper {xa xb} {
    foreach x [list $xa $xb] {
        sc::top_pcont $x
        sc::track_via $x U3
    }
    sc::track_run $xa $xb U3
}
# p-high li1 lane from x1 to x2 (centres of the li1 wires it joins).
proc sc::lane {x1 x2} {
    lassign $sc::lane_y lo hi
    sc::li [expr {min($x1, $x2) - 0.085}] $lo [expr {max($x1, $x2) + 0.085}] $hi
}

# --- column wiring (x is the gate centre) ---------------------------------------------
# How a column's poly pad reaches its net:
#   P     mcon on the pad, met1 bus P
#   U/D   li1 stub up/down to an mcon on met1 bus U/D
#   lane  li1 stub up into the p-high lane
#   pin   li1 stub up to the p-high level (a signal pin reachable from above)
proc sc::column {x conn} {
    sc::poly_pad $x
    lassign $sc::pad_y plo phi
    switch -- $conn {
        P    { sc::track_via $x P }
        U    { sc::li_v $x $plo [lindex $sc::trk(U) 1]; sc::track_via $x U }
        D    { sc::li_v $x [lindex $sc::trk(D) 0] $phi; sc::track_via $x D }
        lane - pin { sc::li_v $x $plo [lindex $sc::lane_y 1] }
        none {}
        default { error "unknown column connection $conn" }
    }
}

# --- the mirror core ---------------------------------------------------------------
# Widths of one column: {wn wp}.  Stages of the core: carry (cols 1-5), sum (6-12),
# and the end column (13) behind the last rail node.
# Strip (nodes x0..x13, columns 1..13):
#   node    x  R  x  N  y  R  z  R  z  S  u  w  R  E
#   column    b  a  c  a  b  b  a  c  cn a  b  c  e
# a, b, c are the core inputs (c beside the carry node N, as the reference asks),
# cn the gate driven by N, e the end column's gate, E its output node.
# N and S are joined n to p by a li1 wire through the pad row (wider gap);
# the x pair is joined by met1 (Dz) and the p-high li1 lane, the z pair by met1 (Dz, U3).
# N reaches the cn pad along the p-high lane; with sn_lane the S node also
# reaches the end column's pad along it.
# conn maps a, b, c to a met1 bus (P, U or D); endconn is the end column's
# connection (lane or pin).  Returns a dict: col (13 gate centres), node (14 node
# centres), edge (centre of E's li1 wire), bus (track -> list of x to join).
proc sc::mirror_core {x1 widths conn endconn sn_lane} {
    set order {b a c a b b a c cn a b c e}
    set stage {carry carry carry carry carry sum sum sum sum sum sum sum end}
    set wide_after {3 9}
    set cols {}
    set x $x1
    for {set i 1} {$i <= 13} {incr i} {
        lappend cols $x
        set x [expr {$x + ($i in $wide_after ? 0.68 : 0.48)}]
    }
    set gates {}
    foreach cx $cols st $stage { lappend gates [list $cx {*}[dict get $widths $st]] }
    sc::strip $gates
    # node centres: ends 0.21 from the outer gate (0.05 to the gate + half licon)
    set nodes [list [expr {[lindex $cols 0] - 0.21}]]
    for {set i 0} {$i < 12} {incr i} {
        lappend nodes [expr {([lindex $cols $i] + [lindex $cols [expr {$i + 1}]]) / 2.0}]
    }
    lappend nodes [expr {[lindex $cols 12] + 0.21}]
    set xv [expr {[lindex $cols 12] + 0.34}]
    set wp_of {}
    foreach g $gates { lappend wp_of [lindex $g 2] }
    # nodes
    foreach i {1 5 7 12} { sc::rail_node [lindex $nodes $i] }
    sc::n_jumper [lindex $nodes 0] [lindex $nodes 2]
    sc::p_lane_jumper [lindex $nodes 0] [lindex $nodes 2]
    sc::n_jumper [lindex $nodes 6] [lindex $nodes 8]
    sc::p_met_jumper [lindex $nodes 6] [lindex $nodes 8]
    foreach i {3 9} {
        set wp [expr {max([lindex $wp_of [expr {$i - 1}]], [lindex $wp_of $i])}]
        sc::vertical_node [lindex $nodes $i] $wp
    }
    sc::edge_node [lindex $nodes 13] $xv
    # columns
    set bus [dict create P {} U {} D {}]
    foreach net $order cx $cols {
        switch -- $net {
            cn { sc::column $cx lane }
            e  { sc::column $cx $endconn }
            default {
                set t [dict get $conn $net]
                sc::column $cx $t
                dict lappend bus $t $cx
            }
        }
    }
    sc::lane [lindex $nodes 3] [lindex $cols 8]
    if {$sn_lane} { sc::lane [lindex $nodes 9] [lindex $cols 12] }
    return [dict create col $cols node $nodes edge $xv bus $bus]
}

# met1 bus on a track joining the via pads at xs
proc sc::bus {track xs} {
    if {[llength $xs] < 2} return
    set xs [lsort -real $xs]
    sc::track_run [lindex $xs 0] [lindex $xs end] $track
}

# --- labels, ports and output --------------------------------------------------------
# Port label on a rectangle: index, class (input/output/bidirectional), use.
proc sc::port {name idx class use layer x1 y1 x2 y2} {
    sc::box $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port $name make $idx
    magic::port $name class $class
    magic::port $name use $use
}
# Power and well ports as hd has them (met1 rails, VPB on nwell, VNB on pwell).
proc sc::power_ports {W vgnd vnb vpb vpwr} {
    set H $sc::row_h
    sc::port VGND $vgnd bidirectional ground metal1 0 -0.24 $W 0.24
    sc::port VNB $vnb bidirectional ground pwell 0.145 -0.085 0.315 0.085
    sc::port VPB $vpb bidirectional power nwell 0.145 [expr {$H - 0.085}] 0.315 [expr {$H + 0.085}]
    sc::port VPWR $vpwr bidirectional power metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}]
}

# Save <name>.mag and <name>.gds in dir.  Magic 8.3.629 writes the mask hints of a
# new cell as empty strings into the .mag; put the values back so that the .mag
# alone regenerates the same implant bands.
proc sc::finish {name dir W} {
    file mkdir $dir
    set here [pwd]
    cd $dir
    magic::select top cell
    magic::save $name
    magic::gds write $name
    cd $here
    set f [file join $dir $name.mag]
    set fh [open $f r]; set text [read $fh]; close $fh
    set per_um [expr {[regexp -line {^magscale 1 2$} $text] ? 200 : 100}]
    set out {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^string MASKHINTS_(\w+)\s*$} $line -> hint]} {
            lassign [set sc::[string tolower $hint]_y] lo hi
            set line "string MASKHINTS_$hint 0 [expr {round($lo * $per_um)}] [expr {round($W * $per_um)}] [expr {round($hi * $per_um)}]"
        }
        lappend out $line
    }
    set fh [open $f w]; puts $fh [join $out \n]; close $fh
}

# Run body (a script) and leave Magic with exit 0 on success, 1 on any Tcl error.
proc sc::run {body} {
    if {[catch {uplevel #0 $body} err opts]} {
        puts stderr "layout error: $err"
        puts stderr [dict get $opts -errorinfo]
        exit 1
    }
    exit 0
}

# --- single-row columns, contact bands and lanes (Manchester section, muxes) -------
# A column may hold an nFET and a pFET on one poly line (sc::strip), or a device in
# one row only: its poly then runs from that row's diffusion to the column's pad, and
# the other row's diffusion passes under the column as one node.  Diffusion of a run
# of columns is one rectangle per row (sc::run_diff); gates are painted over it.
namespace eval sc {
    # contact bands (bottom, top of the 0.17 contact; li enclosed 0.08 left and right):
    # two in an n row of 0.65 um, three levels in a p row of 1.0 um
    variable band
    array set band {
        n_lo {0.275 0.445}
        n_hi {0.655 0.825}
        p_lo {1.795 1.965}
        p_hi {2.14 2.31}
    }
    # li lane between the pad row and the p row (0.17 from both)
    variable mid_y {1.495 1.665}
    # an end node's diffusion reaches 0.145 past its contact centre (licon.5c: 0.06)
    variable end_ext 0.145
}

# Diffusion of width w on row n or p from x1 to x2.
proc sc::run_diff {row x1 x2 w} { sc::diff_rect $row $x1 $x2 $w }

# One transistor at column x in row n or p (width w), with its outer poly endcap.
proc sc::fet {row x w} {
    set hl [expr {$sc::gate_l / 2.0}]
    set x1 [expr {$x - $hl}]; set x2 [expr {$x + $hl}]
    if {$row eq "n"} {
        lassign $sc::wn_range lo hi
        if {$w < $lo || $w > $hi} { error "nFET width $w outside $lo..$hi" }
        set y1 $sc::ndiff_lo; set y2 [expr {$y1 + $w}]
        sc::paint scnfet $x1 $y1 $x2 $y2
        sc::paint poly $x1 [expr {$y1 - $sc::endcap}] $x2 $y1
    } else {
        lassign $sc::wp_range lo hi
        if {$w < $lo || $w > $hi} { error "pFET width $w outside $lo..$hi" }
        set y2 $sc::pdiff_hi; set y1 [expr {$y2 - $w}]
        sc::paint [sc::pfet_type] $x1 $y1 $x2 $y2
        sc::paint poly $x1 $y2 $x2 [expr {$y2 + $sc::endcap}]
    }
}

# Poly of column x between its devices and its pad: kind n (nFET of width wn up to the
# pad), p (pFET of width wp down to the pad) or np (through).  The pad is sc::poly_pad.
proc sc::col_poly {x kind wn wp} {
    set hl [expr {$sc::gate_l / 2.0}]
    lassign $sc::pad_y plo phi
    set ntop [expr {$sc::ndiff_lo + $wn}]
    set pbot [expr {$sc::pdiff_hi - $wp}]
    switch -- $kind {
        n  { sc::paint poly [expr {$x - $hl}] $ntop [expr {$x + $hl}] $plo }
        p  { sc::paint poly [expr {$x - $hl}] $phi [expr {$x + $hl}] $pbot }
        np { sc::paint poly [expr {$x - $hl}] $ntop [expr {$x + $hl}] $pbot }
        default { error "unknown column kind $kind" }
    }
}

# Diffusion contact in a named band at x with li enclosing it 0.08 left and right.
proc sc::band_cont {bandname x} {
    lassign $sc::band($bandname) lo hi
    set row [string index $bandname 0]
    sc::dcont $row $x $lo
    sc::li [expr {$x - 0.165}] $lo [expr {$x + 0.165}] $hi
}
# Rail contact: n (to VGND, li up to the top of the n_lo band only, so that a lane
# in n_hi can pass above it) or p (to VPWR, as sc::rail_node).
proc sc::rail_cont {row x} {
    if {$row eq "n"} {
        sc::band_cont n_lo $x
        sc::li_v $x -0.085 [lindex $sc::band(n_lo) 1]
    } else {
        sc::dcont p $x $sc::rcont_py
        sc::li_v $x [expr {$sc::rcont_py - 0.08}] [expr {$sc::row_h + 0.085}]
    }
}
# li from band b1 at x up (or down) to band b2 at x: a vertical through the pad row.
proc sc::band_link {x b1 b2} {
    set ys [concat $sc::band($b1) $sc::band($b2)]
    sc::li_v $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
# Horizontal li lane in band b (or the mid lane) from x1 to x2 (centres of what it joins).
proc sc::band_lane {bandname x1 x2} {
    if {$bandname eq "mid"} { lassign $sc::mid_y lo hi } else { lassign $sc::band($bandname) lo hi }
    sc::li [expr {min($x1, $x2) - 0.085}] $lo [expr {max($x1, $x2) + 0.085}] $hi
}
# li stub from the pad of column x up into the mid lane.
proc sc::mid_stub {x} {
    lassign $sc::pad_y plo
    sc::li_v $x $plo [lindex $sc::mid_y 1]
}
# met1 between two mcons at x on tracks or bands (a vertical jumper); y ranges are the
# mcon bottoms.  mcon pads are sc::mcon_at.
proc sc::m1_vertical {x ylo yhi} {
    sc::mcon_at $x $ylo
    sc::mcon_at $x $yhi
    sc::m1 [expr {$x - 0.07}] $ylo [expr {$x + 0.07}] [expr {$yhi + 0.17}]
}
