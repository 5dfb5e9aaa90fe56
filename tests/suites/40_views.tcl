# 40_views -- gate 4: the committed views (lib/) tell the truth.
# Reads build products: build/views/ (make views), build/cells/*.gds (make cells) and the
# independent bench results build/check/arcsim/<cell>.<corner>.tcl (make arcsim; `make
# test` makes them first).  Damaged copies are made in $ZC_RUN from the real files.
namespace eval zt::v {
    variable tt tt_025C_1v80
    variable ss ss_100C_1v60
    variable even zocarry__mfa_even_1
    variable odd zocarry__mfa_odd_1
    variable gds [join [lmap c $zc::cells {string cat build/cells/ $c .gds}]]
    # arcsim results of both cells at one corner
    proc res {corner} { join [lmap c $zc::cells { string cat build/check/arcsim/$c.$corner.tcl }] }
    # the bench results of one cell at one corner
    proc one {cell corner} { string cat build/check/arcsim/$cell.$corner.tcl }
    # damage RECIPE (tests/cases/views/RECIPE.tcl) applied to IN, into $ZC_RUN/OUT, then CHECK
    proc dmg {recipe in out args} {
        return "tclsh tcl/check/damage.tcl tests/cases/views/$recipe.tcl $in \$ZC_RUN/$out $args || exit 2\n"
    }
    # arccheck of LIB against the bench at CORNER that must fault on the damaged value:
    # exit 1 only when a FAULT line matches the extended regexp WHAT, so that an
    # unrelated fault of the real file can never make a damage test pass
    proc arcfault {lib corner what} {
        return "tclsh tcl/check/arccheck.tcl $lib [res $corner] > \$ZC_RUN/arccheck.txt; rc=\$?; cat \$ZC_RUN/arccheck.txt
    \[ \$rc -eq 1 \] || exit \$rc
    grep -Eq -- '^FAULT: $what' \$ZC_RUN/arccheck.txt || { echo 'no FAULT line matches: $what'; exit 0; }
    exit 1"
    }
}

# ---- 4.1 LEF: same text as regenerated; pins on the labelled GDS pin shapes
zt::check views.lef.same pass {tclsh tcl/check/lefcompare.tcl build/views/zocarry.lef lib/zocarry.lef}
zt::check views.lef.pins_on_shapes pass "\$PYTHON_EXE tcl/check/lefpins.py lib/zocarry.lef $zt::v::gds"
# the first input pin of each cell moved one site: the text compare and the shape check
# must each see it
foreach c $zc::cells {
    set A [lindex [dict get [zc::cell $c] inputs] 0]
    zt::check views.lef.moved_pin.$c.text fault "[zt::v::dmg lef_move_pin lib/zocarry.lef moved.lef macro $c pin $A dx 0.46 dy 0]
    tclsh tcl/check/lefcompare.tcl build/views/zocarry.lef \$ZC_RUN/moved.lef > \$ZC_RUN/out.log; rc=\$?; cat \$ZC_RUN/out.log
    \[ \$rc = 1 \] || exit \$rc
    # exactly the moved rectangle differs
    grep -q '^lefcompare: 1 differing line' \$ZC_RUN/out.log && grep -q '^FAULT: line .*RECT' \$ZC_RUN/out.log || exit 2
    exit 1"
    zt::check views.lef.moved_pin.$c.shapes fault "[zt::v::dmg lef_move_pin lib/zocarry.lef moved.lef macro $c pin $A dx 0.46 dy 0]
    \$PYTHON_EXE tcl/check/lefpins.py \$ZC_RUN/moved.lef $zt::v::gds > \$ZC_RUN/out.log; rc=\$?; cat \$ZC_RUN/out.log
    \[ \$rc = 1 \] || exit \$rc
    grep -q '^FAULT: $c/$A ' \$ZC_RUN/out.log || exit 2
    ! grep '^FAULT: ' \$ZC_RUN/out.log | grep -vq '^FAULT: $c/$A ' || { echo 'a fault other than the moved pin'; exit 2; }
    exit 1"
}

# ---- 4.2 Liberty: committed = regenerated within 1 % or 0.5 ps
foreach corner [list $zt::v::tt $zt::v::ss] {
    zt::check views.lib.$corner.same pass "tclsh tcl/check/libcompare.tcl build/views/zocarry__$corner.lib lib/zocarry__$corner.lib"
}
set ttlib lib/zocarry__$zt::v::tt.lib
set ttref build/views/zocarry__$zt::v::tt.lib
# boundary cases on one table entry of the real file: just outside must fail, just inside pass
foreach {name expect kind amount} {
    rel_x1.011 fault rel 1.011   rel_x0.989 fault rel 0.989   rel_x1.009 pass rel 1.009
    abs_+0.6ps fault abs 0.0006  abs_-0.6ps fault abs -0.0006  abs_+0.4ps pass abs 0.0004
} {
    zt::check views.lib.bound.$name $expect "[zt::v::dmg lib_bump $ttlib bumped.lib kind $kind amount $amount]
        tclsh tcl/check/libcompare.tcl $ttref \$ZC_RUN/bumped.lib"
}
# damaged copies of the arcs the bench checks, in every cell, on the arcs its cell.tcl
# names (`damage`): the carry arc (halved; sense flipped; its rise and fall swapped unless
# the cell names another arc, `swap`: the swap recipe exits 2 unless rise and fall differ
# by more than 3x the bench limit at every point, in the bench and in the Liberty); min
# for max on the bench's minmax arc at `minmax_corner` (its recipe exits 2 unless the
# arc's states there are more than 3x the limit apart).  A cell with an arc whose sense
# depends on the side inputs (the mirror cells' SUM, `sum_when` a state in which the
# carry switches too, `quiet_when` one in which it does not, so that their tables differ
# by far more than the limit) also takes damage on that conditional group: halved, sense
# flipped, its condition dropped, its tables swapped with the other state's.  WHAT: the
# FAULT line the 4.4 check must print (the recipes' arguments are quoted for bash: & and
# ! are in the states).
foreach cell $zc::cells {
    set dm [dict get [zc::cell $cell] damage]
    lassign [dict get $dm carry] cin cout
    set mmcorner [dict get $dm minmax_corner]
    lassign [lrange [dict get [dict get [zc::cell $cell] bench] minmax] 0 2] mm_in mm_out mm_table
    lassign [expr {[dict exists $dm swap] ? [dict get $dm swap] : [list $cin $cout]}] sw_in sw_out
    set carry_arc "cell $cell pin $cout related $cin"
    set swap_arc "cell $cell pin $sw_out related $sw_in"
    set res_tt "results [zt::v::one $cell $zt::v::tt]"
    set res_mm "results [zt::v::one $cell $mmcorner]"
    set cases [list \
        carry_halved        lib_halve_delay    $carry_arc ""      $zt::v::tt "cell_rise $cin->$cout " \
        rise_fall_swapped   lib_swap_rise_fall $swap_arc  $res_tt $zt::v::tt "cell_(rise|fall) $sw_in->$sw_out " \
        carry_sense_flipped lib_flip_sense     $carry_arc ""      $zt::v::tt "$cell $cin->$cout: timing_sense" \
        min_for_max         arc_minmax         ""         $res_mm $mmcorner  "$mm_table $mm_in->$mm_out @0.08 " \
    ]
    if {[dict exists $dm sum_when]} {
        set sumstate [dict get $dm sum_when]; set quietstate [dict get $dm quiet_when]
        set sum_arc "cell $cell pin SUM related A when '$sumstate'"
        set sumtag "A->SUM when $sumstate"
        set qre [string map {! !?} $quietstate]
        lappend cases \
            halved                   lib_halve_delay           $sum_arc "" $zt::v::tt "cell_rise $sumtag " \
            sense_flipped            lib_flip_sense            $sum_arc "" $zt::v::tt "$cell $sumtag: timing_sense" \
            condition_dropped        lib_drop_condition        $sum_arc "" $zt::v::tt "$cell: 4 timing groups A -> SUM, one of them without a condition" \
            condition_tables_swapped lib_swap_condition_tables $sum_arc "other '$quietstate'" $zt::v::tt "cell_(rise|fall) A->SUM when ($sumstate|$qre) "
    }
    foreach {name recipe arc extra corner what} $cases {
        set lib lib/zocarry__$corner.lib
        set d [zt::v::dmg $recipe $lib damaged.lib {*}$arc {*}$extra]
        zt::check views.lib.$cell.$name fault "$d    tclsh tcl/check/libcompare.tcl build/views/zocarry__$corner.lib \$ZC_RUN/damaged.lib"
        # 4.4: the independent bench catches the same damage without the regenerated file
        zt::check views.arc.$cell.$name fault "$d    [zt::v::arcfault \$ZC_RUN/damaged.lib $corner $what]"
    }
}

# ---- 4.3 specify delays = the Liberty values they claim
zt::check views.specify pass "tclsh tcl/check/specifycheck.tcl lib/zocarry__timing.v $ttlib"
# the first specify delay of each cell's module changed by 10 ps
foreach c $zc::cells {
    zt::check views.specify.$c.changed fault "[zt::v::dmg specify_change lib/zocarry__timing.v timing.v module $c]
    tclsh tcl/check/specifycheck.tcl \$ZC_RUN/timing.v $ttlib > \$ZC_RUN/out.log; rc=\$?; cat \$ZC_RUN/out.log
    \[ \$rc = 1 \] || exit \$rc
    grep -q '^FAULT: $c ' \$ZC_RUN/out.log || exit 2
    exit 1"
}
# a conditional path's condition dropped: it then names no Liberty group, and its group
# has no path
zt::check views.specify.$zt::v::even.condition_dropped fault "[zt::v::dmg specify_drop_condition lib/zocarry__timing.v timing.v]
    tclsh tcl/check/specifycheck.tcl \$ZC_RUN/timing.v $ttlib > \$ZC_RUN/out.log; rc=\$?; cat \$ZC_RUN/out.log
    \[ \$rc = 1 \] || exit \$rc
    grep -q '^FAULT: $zt::v::even: specify path A => SUM has no Liberty arc under that condition' \$ZC_RUN/out.log || exit 2
    grep -q '^FAULT: $zt::v::even: Liberty arc A -> SUM if (.*) has no specify path' \$ZC_RUN/out.log || exit 2
    exit 1"

# ---- 4.4, 4.5 Liberty against the independent bench (delays, transitions, energy, caps, leakage)
foreach corner [list $zt::v::tt $zt::v::ss] {
    zt::check views.arc.$corner pass "tclsh tcl/check/arccheck.tcl lib/zocarry__$corner.lib [zt::v::res $corner]"
}
# boundary cases on a copy of the Liberty value: x1.055 / x0.945 where 5 % governs (cell_rise,
# mid-table point, both corners, the SUM arc and the carry arc), +-2.2 ps where 2 ps governs
# (the smallest of the four values at the fast small-load point, at tt, SUM arc only: at ss
# none of its values, and at either corner none of the carry arc's, is under 40 ps);
# x1.045 and +1.8 ps just inside must pass
foreach {name expect table point need factor add corners arcs} {
    x1.055  fault cell_rise 0 rel 1.055 0       {tt ss} {sum carry}
    x0.945  fault cell_rise 0 rel 0.945 0       {tt ss} {sum carry}
    x1.045  pass  cell_rise 0 rel 1.045 0       {tt ss} {sum carry}
    +2.2ps  fault auto      1 abs 1.0   0.0022  tt      sum
    -2.2ps  fault auto      1 abs 1.0   -0.0022 tt      sum
    +1.8ps  pass  auto      1 abs 1.0   0.0018  tt      sum
} {
    foreach corner [lmap k $corners { set zt::v::$k }] {
        foreach which $arcs {
            # the SUM arc in its conditional group of state !B&!CI
            lassign [dict get {sum {A SUM "" {when '!B&!CI'} { when !B&!CI}} carry {CI COUT_N carry. {} {}}} $which] related pin tag cond ctag
            set d [zt::v::dmg arc_bound lib/zocarry__$corner.lib bound.lib results [zt::v::one $zt::v::even $corner] \
                related $related pin $pin table $table point $point need $need factor $factor add $add {*}$cond]
            set pt [lindex {@0.08 @0.012} $point]
            set what [expr {$table eq "auto" ? "\[a-z_\]+ $related->$pin$ctag $pt " : "$table $related->$pin$ctag $pt "}]
            if {$expect eq "fault"} {
                zt::check views.arc.$corner.bound.$tag$name fault "$d    [zt::v::arcfault \$ZC_RUN/bound.lib $corner $what]"
            } else {
                zt::check views.arc.$corner.bound.$tag$name pass "$d    tclsh tcl/check/arccheck.tcl \$ZC_RUN/bound.lib [zt::v::res $corner]"
            }
        }
    }
}
# internal energy of the carry arc at the mid-table point, both corners: the limit is 5 % of
# the supply energy the bench's edge draws (one kind only: it always exceeds 5 % of the
# internal energy itself); just past it up and down must fail, just inside must pass, and
# a halved rise energy must be caught
foreach {name expect table limits} {
    fall+1.1 fault fall_power 1.1   fall-1.1 fault fall_power -1.1   fall+0.9 pass fall_power 0.9
    rise-1.1 fault rise_power -1.1  rise+1.1 fault rise_power 1.1    rise-0.9 pass rise_power -0.9
} {
    foreach corner [list $zt::v::tt $zt::v::ss] {
        set d [zt::v::dmg arc_bound lib/zocarry__$corner.lib bound.lib results [zt::v::one $zt::v::even $corner] \
            related CI pin COUT_N table $table point 0 need supply factor 1 add 0 limits $limits]
        if {$expect eq "fault"} {
            zt::check views.arc.$corner.bound.carry.$name fault "$d    [zt::v::arcfault \$ZC_RUN/bound.lib $corner "$table CI->COUT_N @0.08 "]"
        } else {
            zt::check views.arc.$corner.bound.carry.$name pass "$d    tclsh tcl/check/arccheck.tcl \$ZC_RUN/bound.lib [zt::v::res $corner]"
        }
    }
}
# ---- 4.6 OpenSTA reads both Liberty files and times a design with both cells
zt::check views.sta pass "tclsh tcl/check/stacheck.tcl lib/zocarry__$zt::v::tt.lib lib/zocarry__$zt::v::ss.lib"
# ... and fails on a Liberty with an arc left non_unate (one SUM group of the even cell)
zt::check views.sta.non_unate fault "[zt::v::dmg lib_set_sense lib/zocarry__$zt::v::tt.lib tt.lib cell $zt::v::even pin SUM related A when 'B&!CI' sense non_unate]
    tclsh tcl/check/stacheck.tcl \$ZC_RUN/tt.lib lib/zocarry__$zt::v::ss.lib > \$ZC_RUN/out.log; rc=\$?; cat \$ZC_RUN/out.log
    \[ \$rc = 1 \] || exit \$rc
    grep -q '^FAULT: tt.lib: 1 non_unate timing group' \$ZC_RUN/out.log || exit 2
    exit 1"

# ---- the bench itself: a delay is written only when the output crossed within the
# window after the input edge it is timed from.  With a wrong model (SUM = XNOR) every
# SUM delay would be timed from the other input edge: the bench must refuse.
zt::check views.arcsim.wrong_model fault {
    sed 's/assign SUM    = A ^ B ^ CI;/assign SUM    = ~(A ^ B ^ CI);/' cells/zocarry__mfa_even_1/model.v > $ZC_RUN/model.v
    ! cmp -s cells/zocarry__mfa_even_1/model.v $ZC_RUN/model.v || exit 2
    tclsh tcl/check/arcsim.tcl -model $ZC_RUN/model.v zocarry__mfa_even_1 tt_025C_1v80 $ZC_RUN/arcsim.tcl > $ZC_RUN/out.log; rc=$?
    cat $ZC_RUN/out.log
    [ $rc = 1 ] || exit $rc
    [ ! -e $ZC_RUN/arcsim.tcl ] || { echo "the bench wrote results"; exit 2; }
    grep -q '^FAULT: delay A -> SUM ' $ZC_RUN/out.log || exit 2
    ! grep -q '^FAULT: delay CI -> COUT_N ' $ZC_RUN/out.log || { echo "the carry arc, which the model has right, was refused too"; exit 2; }
    exit 1
}
