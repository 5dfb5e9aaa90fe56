# tcl/report/crosscheck.tcl -- checks every figure of a carry report by other means.
#   tclsh tcl/report/crosscheck.tcl ?-j JOBS? ?-work DIR? ?-cache DIR? REPORT.md
# - delays, output slews, loads, pair and per-cell ratios and energies (means over the
#   settled stages, as the report defines them): a single-stage bench of
#   the same extraction (build/report/ext), written and measured independently of
#   bench.tcl (its own deck; waveforms written by ngspice and measured here, energy by
#   trapezoidal integration of the supply current in Tcl).  Stage k of a chain becomes
#   one DUT with its own supply, loaded by the next two cells of the chain and driven
#   through up to two driver cells of the preceding stages from an ideal ramp of the
#   report's input slew of the first driver's stage (deck_for).
# - waveforms of an identical deck (same slews, same netlists stamped in it) in the
#   -cache DIR or the work folder are read instead of simulating again (the
#   damaged-copy tests reuse the run of make report).
# - our cells also against our Liberty (build/views/zocarry__<corner>.lib, else lib/)
#   at each stage's input slew and load as the report gives them.
# - the Manchester section (issue 7): every stage of its chain, the means by the edge
#   of CO, G0 -> CO and the four_bit table, by benches of its own (xs::, below) on the
#   netlist the bench simulates (its copy with couplings under floor_fF grounded: on
#   the raw netlist the energy of a falling CO differs by 2.6 %); four_bit's kit and
#   mirror rows against 4 x the chains' single-stage benches.
# - area against the LEF SIZE (kit LEF; build/views/zocarry.lef, else lib/zocarry.lef;
#   a drawn cell without views: the prBoundary of its GDS), transistor counts against
#   the kit CDL and our hand schematics.
# Exit 0 all within tolerance, 1 a figure is out of tolerance, 2 set-up error, 3 nokit.
source [file join [file dirname [info script]] lib.tcl]
zc::require_kit

# Tolerances: zr::xc_tol (lib.tcl), relative or an absolute floor for small values.
# - Single-stage benches (deck_for) reproduce each chain stage's drive and load; on
#   the kit cells and ours they agree with the chain to 0.21 % (delays), 0.84 %
#   (slews), 0.15 % (loads), 0.14 % (energies), 0.13 % (ratios).  The limits (2 %,
#   3 %, 2 %, 2 %, 2 %) are 3x those or more, and far below what a damaged figure
#   moves: a factor 2 is 50-100 %; a swapped rise/fall moves a figure by
#   |rise - fall| / fall, 9.3 % on the closest chain here (fahcon/fahcin, tt), 17 %
#   on ours.
#   The same benches with a bare ideal ramp (no driver cells) were 3-12 % fast on
#   the slow stages, and their output slews 16 %: the ramp shape, not the slew, is
#   what a table lookup misses.
# - Our Liberty (ideal-ramp tables, interpolated) against a stage driven by a real
#   cell waveform: delays 15 % or 4 ps (that 12 % ramp-shape effect plus 3 % for the
#   table interpolation), transitions 20 % or 4 ps (16 % plus 3 %, rounded up); both
#   still well inside a factor 2.  Compared in the data state the report marks as the worse,
#   since the Liberty holds the worst side-input state (the even cell's COUT_N fall
#   is 17 % apart between A=1 B=0 and A=0 B=1).  Measured: -5.8 % .. +10.1 %.
# - Area against the LEF SIZE: 0.001 um2 (the report prints 4 decimals); transistor
#   counts exactly.
namespace eval xc {
    foreach {k v} $zr::xc_tol { variable tol_$k [lindex $v 0]; variable abs_$k [lindex $v 1] }
    variable checks 0
    variable fails 0
    variable worst {}
}

set jobs 2
set work ""
set cache ""
set report ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -j { set jobs [lindex $argv [incr i]] }
        -work { set work [file normalize [lindex $argv [incr i]]] }
        -cache { set cache [file normalize [lindex $argv [incr i]]] }
        default { set report $a }
    }
}
if {$report eq "" || ![file readable $report]} { zr::die 2 "usage: crosscheck.tcl ?-j N? ?-work DIR? ?-cache DIR? REPORT.md" }
if {$work eq ""} { set work [zr::workdir crosscheck] }
set tables [zr::read_tables $report]
foreach t {carry_delay cell_ratio stages cells} {
    if {![dict exists $tables $t] || [llength [dict get $tables $t]] == 0} { zr::die 2 "report $report has no table $t" }
}

# Compare REPORTED (as printed, in UNIT) with the independent value VAL (SI).
proc xc::cmp {what reported val unit rel {absfloor 0}} {
    variable checks; variable fails; variable worst
    incr checks
    set scale [dict get {ps 1e-12 fJ 1e-15 fF 1e-15 um2 1 "" 1} $unit]
    if {![string is double -strict $reported]} {
        puts "FAIL $what: reported '$reported' is not a number"; incr fails; return
    }
    set rep [expr {$reported * $scale}]
    set dev [expr {abs($rep - $val)}]
    set lim [expr {max($rel * abs($val), $absfloor)}]
    set pct [expr {$val != 0 ? 100.0 * ($rep - $val) / abs($val) : 0.0}]
    # margin used: deviation / limit
    set use [expr {$lim > 0 ? $dev / $lim : ($dev > 0 ? 1e9 : 0)}]
    if {$worst eq "" || $use > [lindex $worst 0]} { set worst [list $use $what] }
    set msg [format "%s: report %s %s, check %.4g %s (%+.2f %%, limit %.3g %s)" $what $reported $unit \
        [expr {$val / $scale}] $unit $pct [expr {$lim / $scale}] $unit]
    if {$dev > $lim} { puts "FAIL $msg"; incr fails } else { puts "ok   $msg" }
}

# ---- area and transistor counts ------------------------------------------------
proc lef_sizes {lef} {
    set f [open $lef]; set lines [split [read $f] \n]; close $f
    set out {}; set macro ""
    foreach l $lines {
        if {[regexp {^\s*MACRO\s+(\S+)} $l -> macro]} continue
        if {$macro ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $l -> w h]} {
            dict set out $macro [list $w $h]; set macro ""
        }
    }
    return $out
}
proc first_file {args} { foreach f $args { if {[file readable $f]} { return $f } }; return "" }
set kitlef [zc::hd lef sky130_fd_sc_hd.lef]
set ourlef [first_file [file join $zc::build views zocarry.lef] [file join $zc::root lib zocarry.lef]]
set sizes [lef_sizes $kitlef]
if {$ourlef ne ""} { set sizes [dict merge $sizes [lef_sizes $ourlef]] }

proc cdl_count {file cell} {
    set f [open $file]; set text [read $f]; close $f
    set n 0; set in 0
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $l]} { return $n }
        # M lines (CDL) or X lines of a sky130 fet (our schematics)
        if {[regexp -nocase {^m\S*\s} $l] || [regexp -nocase {^x\S*\s.*\ssky130_fd_pr__[np]fet} $l]} { incr n }
    }
    error "no subckt $cell in $file"
}
# A cell drawn and signed off before its views (zc::drawn) has no LEF yet: its GDS
# (build/cells, written by Magic beside the .mag the bench reads) holds the abutment
# box as a prBoundary shape (layer 235, datatype 4).  Returns {w h} in um.
proc gds_real8 {b} {
    binary scan $b cu* by
    set e [expr {([lindex $by 0] & 0x7f) - 64}]
    set m 0.0
    foreach x [lrange $by 1 end] { set m [expr {$m * 256 + $x}] }
    set v [expr {$m / pow(2, 56) * pow(16, $e)}]
    expr {[lindex $by 0] & 0x80 ? -$v : $v}
}
proc gds_boundary {gds cell} {
    set f [open $gds rb]; set data [read $f]; close $f
    set i 0; set n [string length $data]
    set um ""; set str ""; set layer ""; set dt ""; set box ""; set in_bnd 0
    while {$i + 4 <= $n} {
        binary scan $data @${i}Sucu len rt
        if {$len < 4} break
        set body [string range $data [expr {$i + 4}] [expr {$i + $len - 1}]]
        switch -- $rt {
            3 { set um [expr {[gds_real8 [string range $body 8 15]] * 1e6}] }
            6 { set str [string trimright $body "\0"] }
            8 { set in_bnd 1; set layer ""; set dt "" }
            13 { binary scan $body S layer }
            14 { binary scan $body S dt }
            16 {
                if {$in_bnd && $str eq $cell && $layer == 235 && $dt == 4} {
                    binary scan $body I* xy
                    set xs {}; set ys {}
                    foreach {x y} $xy { lappend xs $x; lappend ys $y }
                    set box [list [expr {([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) * $um}] \
                                  [expr {([tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]) * $um}]]
                }
            }
            17 { set in_bnd 0 }
        }
        incr i $len
    }
    if {$um eq ""} { error "$gds: no UNITS record" }
    if {$box eq ""} { error "$gds: no prBoundary (235/4) in structure $cell" }
    return $box
}
foreach row [dict get $tables cells] {
    set cell [dict get $row cell]
    if {[dict exists $sizes $cell]} {
        lassign [dict get $sizes $cell] w h
        set src "LEF SIZE $w x $h"
    } elseif {$cell in $zc::drawn} {
        set gds [file join $zc::build cells $cell.gds]
        if {[catch {gds_boundary $gds $cell} wh]} { puts "FAIL area of $cell: $wh (make cells)"; incr xc::fails; continue }
        lassign [lmap v $wh {format %.4f $v}] w h
        set src "GDS prBoundary $w x $h"
    } else { puts "FAIL area of $cell: no LEF SIZE for it (ours: make views)"; incr xc::fails; continue }
    xc::cmp "area $cell ($src)" [dict get $row area_um2] [expr {$w * $h}] um2 $xc::tol_area $xc::abs_area
    set ref [expr {[zr::is_ours $cell] ? [file join $zc::root cells $cell schematic.spice] : [zc::hd cdl sky130_fd_sc_hd.cdl]}]
    set n [cdl_count $ref $cell]
    incr xc::checks
    if {[dict get $row transistors] ne $n} {
        puts "FAIL transistors $cell: report [dict get $row transistors], [file tail $ref] $n"; incr xc::fails
    } else { puts "ok   transistors $cell: $n ([file tail $ref])" }
}

# ---- single-stage benches ------------------------------------------------------
# Stage rows of the report: dict chain -> corner -> state -> {k edge} -> row
set stagerows {}
foreach r [dict get $tables stages] {
    set e [expr {[dict get $r carry] eq "rise" ? "r" : "f"}]
    if {![dict exists $zr::states [dict get $r state]]} { zr::die 2 "unknown data state [dict get $r state] in the report" }
    dict set stagerows [dict get $r chain] [dict get $r corner] [dict get $r state] [list [dict get $r stage] $e] $r
}

# Cell of stage K of CHAIN, and the polarity of the node feeding stage K.
proc cell_at {chain k} { zr::stage_cell $chain $k }
proc pol_into {chain k} {
    set p 0
    for {set i 1} {$i < $k} {incr i} { set p [expr {$p ^ [dict get $zr::carry_pins [cell_at $chain $i] invert]}] }
    return $p
}

proc netlist_of {cell} {
    set n [file join [zr::workdir ext] $cell $cell.rc.spice]
    if {![file readable $n]} { zr::die 2 "no extraction $n: run the bench (make report) first" }
    return $n
}

# Connect instance NAME of CELL: carry in IN, carry out OUT, supply SUP.
proc inst {name cell in out sup state} {
    set pins [dict get $zr::carry_pins $cell]
    set conn {}
    foreach p [zr::subckt_ports [netlist_of $cell] $cell] {
        switch -- $p {
            VPWR - VPB { lappend conn $sup }
            VGND - VNB { lappend conn 0 }
            SUM { lappend conn ${name}_sum }
            default {
                if {$p eq [dict get $pins in]} { lappend conn $in
                } elseif {$p eq [dict get $pins out]} { lappend conn $out
                } elseif {[dict exists $zr::states $state $p]} { lappend conn [expr {[dict get $zr::states $state $p] ? "vhigh" : 0}]
                } else { error "$cell: port $p" }
            }
        }
    }
    return "X$name [join $conn] $cell"
}

# Stimulus (ns): carry rises at t_rise, falls win later; each edge measured over win,
# long enough for the supply current's tail (at ss fa_1 draws 0.3 uA 2.5 ns after
# its edge): 4 ns at tt, 6 ns at ss and by default.
set windows {tt_025C_1v80 4.0 ss_100C_1v60 6.0}
set t_rise 0.5
proc set_window {corner} {
    global windows t_rise t_fall t_stop win
    set win [expr {[dict exists $windows $corner] ? [dict get $windows $corner] : 6.0}]
    set t_fall [expr {$t_rise + $win}]
    set t_stop [expr {$t_rise + 2 * $win}]
}

# PWL of an ideal carry ramp into stage K of CHAIN with the report's input slews of
# that stage (rising and falling carry), in the polarity of the node feeding it.
proc ramp {chain k rows vdd node} {
    global t_rise t_fall
    set sr [expr {[dict get $rows [list $k r] slew_in_ps] * 1e-3 / 0.6}]
    set sf [expr {[dict get $rows [list $k f] slew_in_ps] * 1e-3 / 0.6}]
    set lo 0; set hi $vdd
    if {[pol_into $chain $k]} { set lo $vdd; set hi 0 }
    format "Vin_%s %s 0 PWL(0 %g %gn %g %gn %g %gn %g %gn %g)" $node $node $lo \
        $t_rise $lo [expr {$t_rise + $sr}] $hi $t_fall $hi [expr {$t_fall + $sf}] $lo
}

# One bench per stage K: the DUT (cell of stage K) with its own supply, loaded by
# the next cell of the chain, whose output is loaded by the cell after it (as in the
# chain; the cell after the last stage is unloaded).  The DUT's input waveform is
# shaped as in the chain by up to two driver cells of the preceding stages' types,
# the first of them driven by an ideal ramp of the report's input slew of its stage
# (stage 1 itself takes the ideal ramp, as in the chain).  A single driver left the
# slow stages of the alternating chains 3-4 % fast (ramp shape), two leave < 1 %.
set drive_depth 2
proc deck_for {chain corner state rows} {
    global t_stop
    set_window $corner
    set c [zr::corner $corner]; set vdd [dict get $c vdd]
    set L [list "* single-stage cross-check benches: $chain at $corner, [dict get $zr::states $state]" [zr::model_lines $corner]]
    set cells {}
    for {set k 1} {$k <= $zr::nstages + 1} {incr k} { lappend cells [cell_at $chain $k] }
    foreach cell [lsort -unique $cells] {
        set n [netlist_of $cell]
        lappend L ".include \"$n\""
    }
    # a cached run is reused only for the same netlists and models
    lappend L [zr::stamp [list {*}[lmap x [lsort -unique $cells] {netlist_of $x}] [zc::kit libs.tech combined sky130.lib.spice]]]
    lappend L ".temp [dict get $c temp]" "Vhigh vhigh 0 $vdd"
    set vecs {}
    for {set k 1} {$k <= $zr::nstages} {incr k} {
        lappend L "Vdut$k s${k}_vdd 0 $vdd" "Vaux$k s${k}_aux 0 $vdd"
        set first [expr {max(1, $k - $::drive_depth)}]
        lappend L [ramp $chain $first $rows $vdd s${k}_d$first]
        for {set j $first} {$j < $k} {incr j} {
            set to [expr {$j + 1 == $k ? "s${k}_in" : "s${k}_d[expr {$j + 1}]"}]
            lappend L [inst s${k}_drv$j [cell_at $chain $j] s${k}_d$j $to s${k}_aux $state]
        }
        if {$first == $k} { lappend L "Vtie$k s${k}_d$k s${k}_in 0" }
        lappend L [inst s${k}_dut [cell_at $chain $k] s${k}_in s${k}_o s${k}_vdd $state]
        lappend L "Vsns$k s${k}_o s${k}_out 0"
        set next [expr {$k + 1}]
        set nout [expr {$next <= $zr::nstages ? "s${k}_n2" : "s${k}_nfloat"}]
        lappend L [inst s${k}_l1 [cell_at $chain $next] s${k}_out $nout s${k}_aux $state]
        if {$next <= $zr::nstages} { lappend L [inst s${k}_l2 [cell_at $chain [expr {$next + 1}]] s${k}_n2 s${k}_n3 s${k}_aux $state] }
        lappend vecs v(s${k}_in) v(s${k}_out) i(vsns$k) i(vdut$k)
    }
    # 10 ps max step: delays within 0.3 ps of a 2 ps step, far inside the tolerances
    lappend L ".option klu" ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 1p ${t_stop}n 0 10p" "wrdata waves.txt [join $vecs]" "echo DECK DONE" "quit" ".endc" ".end"
    join $L \n
}

# Waveform columns: dict name -> list
proc read_waves {file} {
    set f [open $file]; set lines [split [string trim [read $f]] \n]; close $f
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set cols {}
    foreach n $names { dict set cols $n {} }
    foreach l [lrange $lines 1 end] {
        foreach n $names v [regexp -all -inline {\S+} $l] { dict lappend cols $n $v }
    }
    return $cols
}
proc col {w name} {
    foreach k [dict keys $w] { if {[string equal -nocase $k $name]} { return [dict get $w $k] } }
    error "no waveform $name (have [dict keys $w])"
}
# first time after T0 that Y crosses LVL in direction DIR (rise|fall), linear interpolation
proc xing {t y lvl dir t0} {
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $t [expr {$i - 1}]]; set tb [lindex $t $i]
        if {$tb < $t0} continue
        set a [lindex $y [expr {$i - 1}]]; set b [lindex $y $i]
        if {($dir eq "rise" && $a < $lvl && $b >= $lvl) || ($dir eq "fall" && $a > $lvl && $b <= $lvl)} {
            return [expr {$ta + ($lvl - $a) * ($tb - $ta) / ($b - $a)}]
        }
    }
    error "no $dir crossing of $lvl after $t0"
}
# trapezoidal integral of Y over [T0, T1] and the mean of Y over [T1-1ns, T1]
proc integ {t y t0 t1} {
    set s 0.0
    for {set i 1} {$i < [llength $t]} {incr i} {
        set ta [lindex $t [expr {$i - 1}]]; set tb [lindex $t $i]
        if {$tb <= $t0 || $ta >= $t1} continue
        set a [lindex $y [expr {$i - 1}]]; set b [lindex $y $i]
        # clip the segment to the window
        set ca [expr {max($ta, $t0)}]; set cb [expr {min($tb, $t1)}]
        set ya [expr {$a + ($b - $a) * ($ca - $ta) / ($tb - $ta)}]
        set yb [expr {$a + ($b - $a) * ($cb - $ta) / ($tb - $ta)}]
        set s [expr {$s + 0.5 * ($ya + $yb) * ($cb - $ca)}]
    }
    return $s
}

# Independent figures of one chain and corner: dict {k e} -> {delay slew_out load energy}
proc measure {chain corner w} {
    global t_rise t_fall win
    set_window $corner
    set vdd [dict get [zr::corner $corner] vdd]
    set t [col $w time]
    set out {}
    for {set k 1} {$k <= $zr::nstages} {incr k} {
        set pin [pol_into $chain $k]
        set pout [expr {$pin ^ [dict get $zr::carry_pins [cell_at $chain $k] invert]}]
        set vin [col $w v(s${k}_in)]; set vout [col $w v(s${k}_out)]
        set isns [col $w i(vsns$k)]; set idd [col $w i(vdut$k)]
        foreach e {r f} t0 [list $t_rise $t_fall] {
            set w0 [expr {($t0 - 0.2) * 1e-9}]; set w1 [expr {$w0 + $win * 1e-9}]
            set din [expr {(($e eq "r") ^ $pin) ? "rise" : "fall"}]
            set dout [expr {(($e eq "r") ^ $pout) ? "rise" : "fall"}]
            set d [expr {[xing $t $vout [expr {0.5 * $vdd}] $dout $w0] - [xing $t $vin [expr {0.5 * $vdd}] $din $w0]}]
            set s [expr {abs([xing $t $vout [expr {0.8 * $vdd}] $dout $w0] - [xing $t $vout [expr {0.2 * $vdd}] $dout $w0])}]
            set sin [expr {abs([xing $t $vin [expr {0.8 * $vdd}] $din $w0] - [xing $t $vin [expr {0.2 * $vdd}] $din $w0])}]
            set q [expr {abs([integ $t $isns $w0 $w1]) / $vdd}]
            set static [expr {[integ $t $idd [expr {$w1 - 1e-9}] $w1] / 1e-9}]
            set en [expr {-([integ $t $idd $w0 $w1] - $static * ($w1 - $w0)) * $vdd}]
            dict set out [list $k $e] [dict create delay $d slew_in $sin slew_out $s load $q energy $en out_edge $dout]
        }
    }
    return $out
}

# ---- the Manchester section (issue 7): benches of its own -----------------------------
# Stage k of the section chain becomes one measured section with a supply of its own,
# driven through up to drive_depth sections of the preceding stages from an ideal ramp
# of the printed input slew of the first one's stage (stage 1 takes the ramp itself),
# loaded by the next section, which the one after it loads (the last stage: by the load
# section alone, as in the chain); every section at the chain's P/G levels, every tap
# with the report's tap load.  All stages side by side in one deck per corner.  G0 -> CO
# in a deck of its own: a section holding CI_N at the g0 level, the measured one with
# the ramp on G0, two loading.  With every P = 1 each section turns its CI_N edge
# around, so CI_N of stage k rises first when k is odd.  Windows per edge of 8 ns at tt
# and 13 ns at ss: the measured section's CO crosses 50 % 2.8 ns after the ramp at tt
# (4.6 ns at ss), and the charge its supply puts into the next section's chain comes
# with a tail of about 0.6 ns at tt; with 6 ns at tt the window left 0.63 fJ of a
# rising CO's 267.7 fJ to the next window, 1.4 % of a falling CO's -50.6 fJ; 5 ns
# after CO's edge 0.04 fJ is left.  Energy: the measured section's supply over the
# window less its DC current before the first edge, integrated here.
namespace eval xs {
    variable windows {tt_025C_1v80 8.0 ss_100C_1v60 13.0}
    variable t_rise 0.5
    variable step_ps 20
}
proc xs::win {corner} {
    variable windows
    expr {[dict exists $windows $corner] ? [dict get $windows $corner] : 13.0}
}
proc xs::other {dir} { expr {$dir eq "rise" ? "fall" : "rise"} }
# the CI_N edge of stage K in window N (1 or 2)
proc xs::ci_dir {k n} {
    set d [expr {$k % 2 ? "rise" : "fall"}]
    expr {$n == 1 ? $d : [xs::other $d]}
}
# the netlist the bench simulates (its copy with the small couplings grounded)
proc xs::netlist {} {
    set cell [zr::section_cell]
    zr::sparse_netlist [netlist_of $cell] [file join [zr::workdir ext] $cell sparse]
}
# Section NAME: CI_N on IN, CO on OUT, supply SUP, P/G at LEVELS (0, 1 or a node).
proc xs::inst {name in out sup levels} {
    set cell [zr::section_cell]
    set taps [dict get $zr::section taps]
    set conn {}
    foreach p [zr::subckt_ports [xs::netlist] $cell] {
        if {$p in {VPWR VPB}} { lappend conn $sup
        } elseif {$p in {VGND VNB}} { lappend conn 0
        } elseif {$p eq [dict get $zr::section in]} { lappend conn $in
        } elseif {$p eq [dict get $zr::section out]} { lappend conn $out
        } elseif {$p in $taps} { lappend conn ${name}_[string tolower $p]
        } elseif {[dict exists $levels $p]} {
            set v [dict get $levels $p]
            lappend conn [expr {$v eq "1" ? "vhigh" : ($v eq "0" ? "0" : $v)}]
        } else { error "$cell: port $p" }
    }
    set l [list "X$name [join $conn] $cell"]
    foreach p $taps {
        set n ${name}_[string tolower $p]
        lappend l "Ctap_$n $n 0 [dict get $zr::section tap_fF]f"
    }
    join $l \n
}
proc xs::head {what corner} {
    set c [zr::corner $corner]
    set net [xs::netlist]
    list "* single-section cross-check benches: $what at $corner" [zr::model_lines $corner] \
        ".include \"$net\"" [zr::stamp [list $net [zc::kit libs.tech combined sky130.lib.spice]]] \
        ".temp [dict get $c temp]" "Vhigh vhigh 0 [dict get $c vdd]"
}
proc xs::tail {corner vecs} {
    variable t_rise; variable step_ps
    list ".option klu" ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 1p [expr {$t_rise + 2 * [xs::win $corner]}]n 0 ${step_ps}p" \
        "wrdata waves.txt [join $vecs]" "echo DECK DONE" "quit" ".endc" ".end"
}
# PWL from LO to HI at t_rise (full swing in S1 ns) and back half a period later (S2)
proc xs::pwl {name node corner d1 s1 s2} {
    variable t_rise
    set vdd [dict get [zr::corner $corner] vdd]
    set t2 [expr {$t_rise + [xs::win $corner]}]
    lassign [expr {$d1 eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] lo hi
    format "%s %s 0 PWL(0 %g %gn %g %gn %g %gn %g %gn %g)" $name $node $lo $t_rise $lo \
        [expr {$t_rise + $s1}] $hi $t2 $hi [expr {$t2 + $s2}] $lo
}
# The bench of stage K at CORNER; ROWS: dict {stage ci_n-edge} -> printed
# section_stages row of CORNER.  (One deck per stage: ngspice's time per step grows
# faster than the circuit, and one deck of all six benches side by side took twice the
# processor time of the six on their own.)
proc xs::stage_deck {corner rows k} {
    set L [xs::head "section chain stage $k" $corner]
    set vdd [dict get [zr::corner $corner] vdd]
    set lv [dict get $zr::section chain]
    set vecs {}
    lappend L "Vdut$k x${k}_vdd 0 $vdd" "Vaux$k x${k}_aux 0 $vdd"
    set first [expr {max(1, $k - $::drive_depth)}]
    set d1 [xs::ci_dir $first 1]
    set sl {}
    foreach d [list $d1 [xs::other $d1]] {
        if {![dict exists $rows [list $first $d]]} { error "no section_stages row for stage $first with CI_N $d at $corner" }
        lappend sl [expr {[dict get $rows [list $first $d] slew_in_ps] * 1e-3 / 0.6}]
    }
    set src [expr {$first == $k ? "x${k}_in" : "x${k}_d$first"}]
    lappend L [xs::pwl Vin$k $src $corner $d1 {*}$sl]
    for {set j $first} {$j < $k} {incr j} {
        set to [expr {$j + 1 == $k ? "x${k}_in" : "x${k}_d[expr {$j + 1}]"}]
        lappend L [xs::inst x${k}_drv$j x${k}_d$j $to x${k}_aux $lv]
    }
    lappend L [xs::inst x${k}_dut x${k}_in x${k}_o x${k}_vdd $lv] "Vsns$k x${k}_o x${k}_out 0"
    if {$k < $zr::nstages} {
        lappend L [xs::inst x${k}_l1 x${k}_out x${k}_n2 x${k}_aux $lv] [xs::inst x${k}_l2 x${k}_n2 x${k}_n3 x${k}_aux $lv]
    } else {
        lappend L [xs::inst x${k}_l1 x${k}_out x${k}_nf x${k}_aux $lv]
    }
    lappend vecs v(x${k}_in) v(x${k}_out) i(vsns$k) i(vdut$k)
    join [concat $L [xs::tail $corner $vecs]] \n
}
proc xs::g0_deck {corner} {
    set L [xs::head "G0 -> CO" $corner]
    set vdd [dict get [zr::corner $corner] vdd]
    set g [dict get $zr::section g0]
    set lv [dict get $zr::section chain]
    lappend L "Vdut gx_vdd 0 $vdd" "Vaux gx_aux 0 $vdd"
    set full [expr {$zr::ramp_slew / 0.6}]
    lappend L [xs::pwl Vg gx_g $corner rise $full $full]
    # the holding section gives CO = !CI_N with every P = 1
    lappend L [xs::inst gx_hold [expr {[dict get $g ci_n] ? "0" : "vhigh"}] gx_cin gx_aux $lv]
    lappend L [xs::inst gx_dut gx_cin gx_co gx_vdd [dict merge [dict get $g levels] [list [dict get $g pin] gx_g]]]
    lappend L [xs::inst gx_l1 gx_co gx_n2 gx_aux $lv] [xs::inst gx_l2 gx_n2 gx_n3 gx_aux $lv]
    join [concat $L [xs::tail $corner {v(gx_g) v(gx_co)}]] \n
}
# Figures of stage K from its bench: dict {k co-edge} -> {ci_n delay slew_in slew_out load energy}
proc xs::measure_stage {corner k w} {
    variable t_rise
    set win [xs::win $corner]
    set vdd [dict get [zr::corner $corner] vdd]
    set t [col $w time]
    set out {}
    set vin [col $w v(x${k}_in)]; set vout [col $w v(x${k}_out)]
    set isns [col $w i(vsns$k)]; set idd [col $w i(vdut$k)]
    set tq [expr {($t_rise - 0.1) * 1e-9}]
    set static [expr {[integ $t $idd 0 $tq] / $tq}]
    foreach n {1 2} {
        set w0 [expr {($t_rise + ($n - 1) * $win - 0.2) * 1e-9}]; set w1 [expr {$w0 + $win * 1e-9}]
        set din [xs::ci_dir $k $n]; set dout [xs::other $din]
        set d [expr {[xing $t $vout [expr {0.5 * $vdd}] $dout $w0] - [xing $t $vin [expr {0.5 * $vdd}] $din $w0]}]
        set sin [expr {abs([xing $t $vin [expr {0.8 * $vdd}] $din $w0] - [xing $t $vin [expr {0.2 * $vdd}] $din $w0])}]
        set sout [expr {abs([xing $t $vout [expr {0.8 * $vdd}] $dout $w0] - [xing $t $vout [expr {0.2 * $vdd}] $dout $w0])}]
        set q [expr {abs([integ $t $isns $w0 $w1]) / $vdd}]
        set en [expr {-([integ $t $idd $w0 $w1] - $static * ($w1 - $w0)) * $vdd}]
        dict set out [list $k $dout] [dict create ci_n $din delay $d slew_in $sin slew_out $sout load $q energy $en]
    }
    return $out
}
proc xs::measure_g0 {corner w} {
    variable t_rise
    set win [xs::win $corner]
    set vdd [dict get [zr::corner $corner] vdd]
    set t [col $w time]; set vg [col $w v(gx_g)]; set vo [col $w v(gx_co)]
    set out {}
    foreach n {1 2} dir {rise fall} {
        set w0 [expr {($t_rise + ($n - 1) * $win - 0.2) * 1e-9}]
        dict set out delay_$dir [expr {[xing $t $vo [expr {0.5 * $vdd}] $dir $w0] - [xing $t $vg [expr {0.5 * $vdd}] $dir $w0]}]
        dict set out slew_$dir [expr {abs([xing $t $vo [expr {0.8 * $vdd}] $dir $w0] - [xing $t $vo [expr {0.2 * $vdd}] $dir $w0])}]
    }
    return $out
}

# ---- run the benches -----------------------------------------------------------
set decks {}
set waves {}
dict for {chain bycorner} $stagerows {
    if {![dict exists $zr::chains $chain]} { zr::die 2 "unknown chain $chain in the report" }
    dict for {corner bystate} $bycorner {
      dict for {state rows} $bystate {
        if {[catch {deck_for $chain $corner $state $rows} text]} { zr::die 2 "crosscheck: $text" }
        # an identical deck already simulated in the cache folder (same slews, same
        # netlists): read its waveforms instead of simulating again
        # (the work folder itself is the cache when none is given)
        set reused 0
        foreach c [list $cache $work] {
            set cdir [file join $c $chain $corner $state]
            if {$c ne "" && [file readable $cdir/waves.txt] && [zr::deck_done $cdir single $text]} {
                puts "reusing $cdir/waves.txt"
                dict set waves $chain $corner $state $cdir/waves.txt
                set reused 1
                break
            }
        }
        if {$reused} continue
        set dir [file join $work $chain $corner $state]
        file delete -force $dir
        set deck [zr::write_deck $dir single $text]
        dict set decks $deck [list $chain $corner $state]
        dict set waves $chain $corner $state $dir/waves.txt
      }
    }
}
# the section's benches, per corner: stages and G0 (reused from the cache likewise)
set secwaves {}
foreach t {section_carry section_g0 section_stages four_bit} {
    if {![dict exists $tables $t] || ![llength [dict get $tables $t]]} { zr::die 2 "report $report has no table $t" }
}
set secrows {}
foreach r [dict get $tables section_stages] {
    dict set secrows [dict get $r corner] [list [dict get $r stage] [dict get $r ci_n]] $r
}
dict for {corner rows} $secrows {
    if {![dict exists $zc::corners $corner]} { zr::die 2 "unknown corner $corner in the report's section_stages" }
    set kinds {g0}
    for {set k 1} {$k <= $zr::nstages} {incr k} { lappend kinds stage$k }
    foreach kind $kinds {
        if {[catch {expr {$kind eq "g0" ? [xs::g0_deck $corner] : [xs::stage_deck $corner $rows [string range $kind 5 end]]}} text]} {
            zr::die 2 "crosscheck: section $kind $corner: $text"
        }
        set reused 0
        foreach c [list $cache $work] {
            set cdir [file join $c section $corner $kind]
            if {$c ne "" && [file readable $cdir/waves.txt] && [zr::deck_done $cdir single $text]} {
                puts "reusing $cdir/waves.txt"
                dict set secwaves $corner $kind $cdir/waves.txt
                set reused 1
                break
            }
        }
        if {$reused} continue
        set dir [file join $work section $corner $kind]
        file delete -force $dir
        set deck [zr::write_deck $dir single $text]
        dict set decks $deck [list section $corner $kind]
        dict set secwaves $corner $kind $dir/waves.txt
    }
}
set codes [zr::run_decks [dict keys $decks] $jobs]
dict for {deck what} $decks {
    if {[dict get $codes $deck] != 0} { zr::die 2 "ngspice failed on $deck" }
}
set sims {}
dict for {chain bycorner} $waves {
    dict for {corner bystate} $bycorner {
        dict for {state file} $bystate {
            if {[catch {dict set sims $chain $corner $state [measure $chain $corner [read_waves $file]]} err]} {
                zr::die 2 "crosscheck $chain $corner $state: $err"
            }
        }
    }
}
set secsims {}
dict for {corner bykind} $secwaves {
    dict for {kind file} $bykind {
        if {[catch {
            set w [read_waves $file]
            if {$kind eq "g0"} {
                dict set secsims $corner g0 [xs::measure_g0 $corner $w]
            } else {
                dict for {key v} [xs::measure_stage $corner [string range $kind 5 end] $w] { dict set secsims $corner stages $key $v }
            }
        } err]} { zr::die 2 "crosscheck section $kind $corner: $err" }
    }
}

# ---- compare -------------------------------------------------------------------
proc mean {l} { expr {[tcl::mathop::+ {*}$l] / double([llength $l])} }
# each chain's settled means at each corner as the benches give them (the section's
# four_bit table compares against 4 x these)
set xcchain {}
dict for {chain bycorner} $stagerows {
    dict for {corner bystate} $bycorner {
        set tag "$chain $corner"
        # every stage row of every data state
        dict for {state rows} $bystate {
            set sim [dict get $sims $chain $corner $state]
            dict for {key row} $rows {
                lassign $key k e
                set s [dict get $sim $key]
                set edge [expr {$e eq "r" ? "rise" : "fall"}]
                set what "$tag $state stage $k carry $edge"
                if {[lindex [dict get $row output] end] ne [dict get $s out_edge]} {
                    puts "FAIL $what: output edge '[dict get $row output]', bench gives [dict get $s out_edge]"
                    incr xc::fails
                }
                xc::cmp "$what delay" [dict get $row delay_ps] [dict get $s delay] ps $xc::tol_delay $xc::abs_delay
                xc::cmp "$what output slew" [dict get $row slew_out_ps] [dict get $s slew_out] ps $xc::tol_slew $xc::abs_slew
                xc::cmp "$what load" [dict get $row load_fF] [dict get $s load] fF $xc::tol_load $xc::abs_load
            }
        }
        # the worse state per stage and edge, where the bench tells the states apart
        set worst {}
        set states [dict keys $bystate]
        for {set k 1} {$k <= $zr::nstages} {incr k} {
            foreach e {r f} {
                set ds [lmap st $states {dict get $sims $chain $corner $st [list $k $e] delay}]
                set dmax [tcl::mathfunc::max {*}$ds]
                set wst [lindex $states [lsearch -exact $ds $dmax]]
                dict set worst [list $k $e] [list $dmax $wst [dict get $sims $chain $corner $wst [list $k $e] out_edge]]
                if {$dmax - [tcl::mathfunc::min {*}$ds] > $xc::tol_delay * $dmax} {
                    incr xc::checks
                    set flag [dict get $bystate $wst [list $k $e] worst]
                    if {$flag ne "yes"} { puts "FAIL $tag stage $k carry $e: the report does not mark $wst as the worse state"; incr xc::fails }
                }
            }
        }
        # chain means, pair ratio and energies over the settled stages
        set settled [zr::settled]
        foreach r [dict get $tables carry_delay] {
            if {[dict get $r chain] ne $chain || [dict get $r corner] ne $corner} continue
            set dr [mean [lmap k $settled {lindex [dict get $worst [list $k r]] 0}]]
            set df [mean [lmap k $settled {lindex [dict get $worst [list $k f]] 0}]]
            set er [mean [lmap st $states {mean [lmap k $settled {dict get $sims $chain $corner $st [list $k r] energy}]}]]
            set ef [mean [lmap st $states {mean [lmap k $settled {dict get $sims $chain $corner $st [list $k f] energy}]}]]
            dict set xcchain $chain $corner [dict create rise $dr fall $df er $er ef $ef]
            xc::cmp "$tag mean rising-carry delay" [dict get $r rise_ps] $dr ps $xc::tol_delay $xc::abs_delay
            xc::cmp "$tag mean falling-carry delay" [dict get $r fall_ps] $df ps $xc::tol_delay $xc::abs_delay
            xc::cmp "$tag mean per-bit delay" [dict get $r mean_ps] [expr {($dr + $df) / 2}] ps $xc::tol_delay $xc::abs_delay
            xc::cmp "$tag rise/fall ratio" [dict get $r ratio] [expr {$dr / $df}] "" $xc::tol_ratio $xc::abs_ratio
            xc::cmp "$tag energy per rising carry" [dict get $r energy_rise_fJ] $er fJ $xc::tol_energy $xc::abs_energy
            xc::cmp "$tag energy per falling carry" [dict get $r energy_fall_fJ] $ef fJ $xc::tol_energy $xc::abs_energy
            xc::cmp "$tag energy per carry edge" [dict get $r energy_mean_fJ] [expr {($er + $ef) / 2}] fJ $xc::tol_energy $xc::abs_energy
        }
        # per cell and data state, by its output pin's edge, over its settled stages
        foreach r [dict get $tables cell_ratio] {
            if {[dict get $r corner] ne $corner} continue
            set cell [dict get $r cell]
            set st [dict get $r state]
            set ks [lmap k $settled { expr {[cell_at $chain $k] eq $cell ? $k : [continue]} }]
            if {![llength $ks]} continue
            if {![dict exists $sims $chain $corner $st]} { puts "FAIL $cell $corner $st: no such data state in the stage table"; incr xc::fails; continue }
            set rise {}; set fall {}
            foreach k $ks {
                foreach e {r f} {
                    set s [dict get $sims $chain $corner $st [list $k $e]]
                    lappend [dict get $s out_edge] [dict get $s delay]
                }
            }
            set mr [mean $rise]; set mf [mean $fall]
            xc::cmp "$cell $corner $st output rise" [dict get $r out_rise_ps] $mr ps $xc::tol_delay $xc::abs_delay
            xc::cmp "$cell $corner $st output fall" [dict get $r out_fall_ps] $mf ps $xc::tol_delay $xc::abs_delay
            xc::cmp "$cell $corner $st rise/fall ratio" [dict get $r ratio] [expr {$mr / $mf}] "" $xc::tol_ratio $xc::abs_ratio
        }
    }
}

# ---- the Manchester section -----------------------------------------------------
set settled [zr::settled]
set sec [zr::section_cell]
foreach r [dict get $tables section_stages] {
    set corner [dict get $r corner]; set k [dict get $r stage]; set co [dict get $r co]
    set what "section $corner stage $k CO $co"
    if {![dict exists $secsims $corner stages [list $k $co]]} { puts "FAIL $what: no such stage in the bench"; incr xc::fails; continue }
    set s [dict get $secsims $corner stages [list $k $co]]
    incr xc::checks
    set want [expr {$k in $settled ? "yes" : "no"}]
    if {[dict get $r ci_n] ne [dict get $s ci_n] || [dict get $r settled] ne $want} {
        puts "FAIL $what: CI_N [dict get $r ci_n], settled [dict get $r settled]; the bench gives CI_N [dict get $s ci_n], settled $want"
        incr xc::fails
    } else { puts "ok   $what: CI_N [dict get $s ci_n], settled $want" }
    xc::cmp "$what delay" [dict get $r delay_ps] [dict get $s delay] ps $xc::tol_delay $xc::abs_delay
    # stage 1's input is the ramp the benches are driven by (the spec's slew); the others'
    # come from the drivers
    set sin [expr {$k == 1 ? $zr::ramp_slew * 1e-9 : [dict get $s slew_in]}]
    xc::cmp "$what input slew" [dict get $r slew_in_ps] $sin ps $xc::tol_slew $xc::abs_slew
    xc::cmp "$what output slew" [dict get $r slew_out_ps] [dict get $s slew_out] ps $xc::tol_slew $xc::abs_slew
    xc::cmp "$what load" [dict get $r load_fF] [dict get $s load] fF $xc::tol_load $xc::abs_load
    if {$k in $settled} {
        xc::cmp "$what energy" [dict get $r energy_fJ] [dict get $s energy] fJ $xc::tol_energy $xc::abs_energy
    } elseif {[dict get $r energy_fJ] ne "-"} {
        incr xc::checks
        puts "FAIL $what energy: '[dict get $r energy_fJ]' for a stage that is not settled"; incr xc::fails
    }
}
# means over the settled stages by the edge of CO, per corner
set secmeans {}
dict for {corner bykind} $secsims {
    if {![dict exists $bykind stages]} continue
    set m {}
    foreach dir {rise fall} {
        dict set m $dir [mean [lmap k $settled {dict get $bykind stages [list $k $dir] delay}]]
        dict set m e$dir [mean [lmap k $settled {dict get $bykind stages [list $k $dir] energy}]]
    }
    dict set secmeans $corner $m
}
proc xc::means {tag r m} {
    # M: rise fall erise efall (SI); R: a printed row with the carry_delay columns
    set dr [dict get $m rise]; set df [dict get $m fall]
    xc::cmp "$tag rise" [dict get $r rise_ps] $dr ps $xc::tol_delay $xc::abs_delay
    xc::cmp "$tag fall" [dict get $r fall_ps] $df ps $xc::tol_delay $xc::abs_delay
    xc::cmp "$tag mean" [dict get $r mean_ps] [expr {($dr + $df) / 2}] ps $xc::tol_delay $xc::abs_delay
    xc::cmp "$tag rise/fall ratio" [dict get $r ratio] [expr {$dr / $df}] "" $xc::tol_ratio $xc::abs_ratio
    if {![dict exists $m erise]} return
    set er [dict get $m erise]; set ef [dict get $m efall]
    xc::cmp "$tag energy per rising carry" [dict get $r energy_rise_fJ] $er fJ $xc::tol_energy $xc::abs_energy
    xc::cmp "$tag energy per falling carry" [dict get $r energy_fall_fJ] $ef fJ $xc::tol_energy $xc::abs_energy
    xc::cmp "$tag energy per carry edge" [dict get $r energy_mean_fJ] [expr {($er + $ef) / 2}] fJ $xc::tol_energy $xc::abs_energy
}
foreach r [dict get $tables section_carry] {
    set corner [dict get $r corner]
    if {![dict exists $secmeans $corner]} { puts "FAIL section $corner: no section stages at this corner"; incr xc::fails; continue }
    xc::means "section $corner CI_N->CO" $r [dict get $secmeans $corner]
}
foreach r [dict get $tables section_g0] {
    set corner [dict get $r corner]
    if {![dict exists $secsims $corner g0]} { puts "FAIL section $corner G0->CO: no bench at this corner"; incr xc::fails; continue }
    set g [dict get $secsims $corner g0]
    xc::means "section $corner G0->CO" $r [dict create rise [dict get $g delay_rise] fall [dict get $g delay_fall]]
    xc::cmp "section $corner G0->CO CO rise slew" [dict get $r slew_rise_ps] [dict get $g slew_rise] ps $xc::tol_slew $xc::abs_slew
    xc::cmp "section $corner G0->CO CO fall slew" [dict get $r slew_fall_ps] [dict get $g slew_fall] ps $xc::tol_slew $xc::abs_slew
}
# four bits: the section as above, each chain 4 x its single-stage benches' means
foreach r [dict get $tables four_bit] {
    set chain [dict get $r chain]; set corner [dict get $r corner]
    set tag "four_bit $chain $corner"
    if {$chain eq "section"} {
        if {![dict exists $secmeans $corner]} { puts "FAIL $tag: no section stages at this corner"; incr xc::fails; continue }
        set m [dict get $secmeans $corner]
    } else {
        if {![dict exists $xcchain $chain $corner]} { puts "FAIL $tag: no such chain in the stage table"; incr xc::fails; continue }
        set x [dict get $xcchain $chain $corner]
        set m [dict create rise [expr {4 * [dict get $x rise]}] fall [expr {4 * [dict get $x fall]}] \
            erise [expr {4 * [dict get $x er]}] efall [expr {4 * [dict get $x ef]}]]
    }
    xc::means $tag $r $m
}

# ---- our cells against our Liberty ----------------------------------------------
set libsrc [file join $zc::root tcl liberty liberty.tcl]
foreach corner [dict keys $zc::corners] {
    if {![dict exists $stagerows zocarry $corner]} continue
    set lib [first_file [file join $zc::build views zocarry__$corner.lib] [file join $zc::root lib zocarry__$corner.lib]]
    if {$lib eq ""} { puts "FAIL no Liberty zocarry__$corner.lib for our cells (make views)"; incr xc::fails; continue }
    if {![llength [info commands liberty::read]]} { source $libsrc }
    set L [liberty::read $lib]
    # the lookups below are in ns and pF
    lassign [liberty::complex $L capacitive_load_unit] cnum cunit
    if {[liberty::attr $L time_unit] ne "1ns" || $cnum != 1 || [string tolower $cunit] ne "pf"} {
        zr::die 2 "$lib: units [liberty::attr $L time_unit] / [liberty::complex $L capacitive_load_unit], expected 1ns / 1pf"
    }
    # each stage and edge in the state the report marks as the worse (the Liberty
    # holds the worst side-input state)
    set rowsw {}
    dict for {state rows} [dict get $stagerows zocarry $corner] {
        dict for {key row} $rows { if {[dict get $row worst] eq "yes"} { dict set rowsw $key [dict merge $row [list state $state]] } }
    }
    dict for {key row} $rowsw {
        lassign $key k e
        set cell [cell_at zocarry $k]
        set pins [dict get $zr::carry_pins $cell]
        set edge [lindex [dict get $row output] end]
        set arcs [liberty::timings [liberty::pin [liberty::cell $L $cell] [dict get $pins out]] [dict get $pins in]]
        if {[llength $arcs] != 1} { puts "FAIL $cell: [llength $arcs] timing arcs [dict get $pins in]->[dict get $pins out] in $lib"; incr xc::fails; continue }
        set arc [lindex $arcs 0]
        set slew [expr {[dict get $row slew_in_ps] * 1e-3}]
        set load [expr {[dict get $row load_fF] * 1e-3}]
        set d [liberty::lookup_at [liberty::table [liberty::group $arc cell_$edge]] $slew $load]
        set tr [liberty::lookup_at [liberty::table [liberty::group $arc ${edge}_transition]] $slew $load]
        set what "zocarry $corner [dict get $row state] stage $k ($cell [dict get $pins out] $edge, slew [dict get $row slew_in_ps] ps, load [dict get $row load_fF] fF) vs Liberty"
        xc::cmp "$what delay" [dict get $row delay_ps] [expr {$d * 1e-9}] ps $xc::tol_liberty $xc::abs_liberty
        xc::cmp "$what transition" [dict get $row slew_out_ps] [expr {$tr * 1e-9}] ps $xc::tol_liberty_slew $xc::abs_liberty_slew
    }
}

puts [format "crosscheck: %d figures checked, %d out of tolerance; closest to its limit: %s (%.0f %% of the limit)" \
    $xc::checks $xc::fails [lindex $xc::worst 1] [expr {100 * [lindex $xc::worst 0]}]]
exit [expr {$xc::fails ? 1 : 0}]
