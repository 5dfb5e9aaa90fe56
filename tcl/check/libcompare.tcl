# tcl/check/libcompare.tcl -- gate 4.2: a committed Liberty file tells what the
# regenerated one tells.
#   tclsh tcl/check/libcompare.tcl REGENERATED COMMITTED
# Same group structure (every group, keyed by type, name and identifying attributes such
# as related_pin, timing_sense, timing_type and when: an arc whose sense flipped is a
# missing and an extra group), the same non-numeric attributes (function, direction,
# timing_sense ...), the same table shapes, and every number within tolerance:
#   time values (delay and transition tables, their transition axes, max_transition):
#       |committed - regenerated| <= max(1 % of regenerated, 0.5 ps)
#   every other number (capacitance, energy, leakage, load axes, area ...):
#       <= 1 % of regenerated; in a table, with a floor of 1 % of the largest magnitude
#       in that table (internal-energy tables cross zero)
# Exit: 0 the same within tolerance, 1 a difference, 2 unreadable input.
source [file join [file dirname [info script]] common.tcl]

if {[llength $argv] != 2} { zck::die "usage: libcompare.tcl REGENERATED COMMITTED" }
lassign $argv reffile gotfile
foreach f [list $reffile $gotfile] { if {![file readable $f]} { zck::die "cannot read $f" } }
if {[catch {liberty::read $reffile} ref]} { zck::die "cannot parse $reffile: $ref" }
if {[catch {liberty::read $gotfile} got]} { zck::die "cannot parse $gotfile: $got" }

set rel 0.01
set abs_ns 0.0005
set time_tables {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
set time_attrs {max_transition min_transition default_max_transition}

# every group below NODE: key path -> node
proc group_map {node prefix mapVar} {
    upvar 1 $mapVar m
    set seen [dict create]
    foreach g [liberty::groups $node] {
        set k [liberty::key $g]
        if {[dict exists $seen $k]} { dict incr seen $k; append k "#[dict get $seen $k]" } else { dict set seen $k 0 }
        dict set m $prefix$k $g
        group_map $g "$prefix$k/" m
    }
}

set mref [dict create]; group_map $ref "" mref
set mgot [dict create]; group_map $got "" mgot
set nnum 0; set worst_time 0.0; set worst_other 0.0; set worst_what ""
foreach k [dict keys $mref] {
    if {![dict exists $mgot $k]} { zck::fault "group missing from the committed file: $k" }
}
foreach k [dict keys $mgot] {
    if {![dict exists $mref $k]} { zck::fault "group not in the regenerated file: $k" }
}
# library-level attributes too
dict set mref "" $ref; dict set mgot "" $got

dict for {k gref} $mref {
    if {![dict exists $mgot $k]} continue
    set ggot [dict get $mgot $k]
    set type [liberty::type $gref]
    # attributes by name (complex ones keep their first occurrence per name)
    foreach side {ref got} g [list $gref $ggot] {
        set a_$side [dict create]
        foreach a [liberty::attrs $g] {
            lassign $a nm kind val
            if {![dict exists [set a_$side] $nm]} { dict set a_$side $nm [list $kind $val] }
        }
    }
    foreach nm [lsort -unique [concat [dict keys $a_ref] [dict keys $a_got]]] {
        if {![dict exists $a_ref $nm]} { zck::fault "$k: attribute $nm only in the committed file"; continue }
        if {![dict exists $a_got $nm]} { zck::fault "$k: attribute $nm missing from the committed file"; continue }
        lassign [dict get $a_ref $nm] kind vr
        lassign [dict get $a_got $nm] kind2 vg
        if {$kind eq "simple"} {
            set vr [liberty::unquote $vr]; set vg [liberty::unquote $vg]
            if {[liberty::isnum $vr] && [liberty::isnum $vg]} {
                incr nnum
                set istime [expr {$nm in $time_attrs}]
                set use [zck::band_use $vg $vr $rel [expr {$istime ? $abs_ns : 0.0}]]
                if {$use > 1} { zck::fault [format "%s: %s = %s, regenerated %s" $k $nm $vg $vr] }
                if {$istime} { set worst_time [expr {max($worst_time, $use)}] } else {
                    if {$use > $worst_other} { set worst_other $use; set worst_what "$k $nm" }
                }
            } elseif {$vr ne $vg} {
                zck::fault "$k: $nm = '$vg', regenerated '$vr'"
            }
        } elseif {$nm ni {values index_1 index_2 index_3}} {
            if {[lmap v $vr {liberty::unquote $v}] ne [lmap v $vg {liberty::unquote $v}]} {
                zck::fault "$k: $nm ([join $vg {, }]), regenerated ([join $vr {, }])"
            }
        }
    }
    # tables: shape, axes and values
    if {[liberty::has $gref values] && [liberty::has $ggot values]} {
        set tr [liberty::table $gref]; set tg [liberty::table $ggot]
        set istime [expr {$type in $time_tables}]
        foreach part {index_1 index_2 values} {
            set vr [dict get $tr $part]; set vg [dict get $tg $part]
            if {$part eq "values"} {
                set flatr [concat {*}$vr]; set flatg [concat {*}$vg]
                set shape_r [list [llength $vr] [llength [lindex $vr 0]]]
                set shape_g [list [llength $vg] [llength [lindex $vg 0]]]
            } else {
                set flatr $vr; set flatg $vg
                set shape_r [llength $vr]; set shape_g [llength $vg]
            }
            if {$shape_r ne $shape_g} { zck::fault "$k $part: shape $shape_g, regenerated $shape_r"; continue }
            # which numbers are times: table values of time tables; axes whose variable is a transition
            set vname [expr {$part eq "index_1" ? [dict get $tr variable_1] : [dict get $tr variable_2]}]
            set t_here [expr {$part eq "values" ? $istime : [string match *transition* $vname]}]
            set floor [expr {$t_here ? $abs_ns : $rel * [tcl::mathfunc::max 0.0 {*}[lmap v $flatr { expr {abs($v)} }]]}]
            set i 0
            foreach a $flatr b $flatg {
                incr nnum
                set use [zck::band_use $b $a $rel $floor]
                if {$use > 1} {
                    set pos [expr {$part eq "values" ? "\[[expr {$i / [lindex $shape_r 1]}],[expr {$i % [lindex $shape_r 1]}]\]" : "\[$i\]"}]
                    zck::fault [format "%s %s%s = %.7g, regenerated %.7g (%+.3f %%, limit %.3g)" $k $part $pos $b $a \
                        [expr {$a == 0 ? 0 : 100.0 * ($b - $a) / abs($a)}] [expr {max($rel * abs($a), $floor)}]]
                }
                if {$t_here} { set worst_time [expr {max($worst_time, $use)}] } else {
                    if {$use > $worst_other} { set worst_other $use; set worst_what "$k $part" }
                }
                incr i
            }
        }
    }
}
puts [format "libcompare: %d groups, %d numbers compared; largest share of the limit used: times %.1f %%, other values %.1f %%%s" \
    [dict size $mref] $nnum [expr {100 * $worst_time}] [expr {100 * $worst_other}] \
    [expr {$worst_what ne "" && $worst_other > 0 ? " ($worst_what)" : ""}]]
zck::finish "libcompare [file tail $gotfile]"
