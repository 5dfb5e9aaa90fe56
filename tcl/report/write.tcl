# tcl/report/write.tcl -- the carry report and UNMET.md from the bench's figures and
# the brief (spec/brief.tcl, which items have their gates registered).
#   tclsh tcl/report/write.tcl ?FIGURES.tcl? ?REPORT.md? ?UNMET.md?
# Defaults: build/report/figures.tcl -> reports/carry.md and UNMET.md (repo root).
# Deterministic: fixed formats, no dates, no paths.  Exit 0 written, 2 set-up error.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] brief.tcl]

lassign $argv figfile repfile unmetfile
if {$figfile eq ""} { set figfile [zr::workdir figures.tcl] }
if {$repfile eq ""} { set repfile [file join $zc::root reports carry.md] }
if {$unmetfile eq ""} { set unmetfile [file join $zc::root UNMET.md] }
if {![file readable $figfile]} { zr::die 2 "no figures $figfile: run tcl/report/bench.tcl" }
set f [open $figfile]; set fig [read $f]; close $f

set ps {x {zr::fmt [expr {$x * 1e12}] 1}}
set fj {x {zr::fmt [expr {$x * 1e15}] 2}}
set ff {x {zr::fmt [expr {$x * 1e15}] 2}}
set corners [dict keys $zc::corners]
set tt [lindex $corners 0]
set chains [dict keys [dict get $fig chains]]

# the carry pin whose edge a stage row names
proc out_pin {cell} { dict get $zr::carry_pins $cell out }
proc in_pin {cell} { dict get $zr::carry_pins $cell in }

# ---- tables --------------------------------------------------------------
# Every target is judged on the figures as printed here (check.tcl recomputes them
# from the printed tables); a ratio is the printed rise over the printed fall.
proc ratio_of {rise fall} { zr::fmt [expr {$rise / $fall}] 3 }
set printed {}
set rows {}
foreach ch $chains {
    foreach co $corners {
        if {![dict exists $fig chains $ch $co]} continue
        set x [dict get $fig chains $ch $co]
        set r [apply $ps [dict get $x delay_r]]; set f [apply $ps [dict get $x delay_f]]
        lappend rows [list $ch $co $r $f [apply $ps [dict get $x delay_mean]] [ratio_of $r $f] \
            [apply $fj [dict get $x energy_r]] [apply $fj [dict get $x energy_f]] [apply $fj [dict get $x energy_mean]]]
        dict set printed chain $ch $co [list rise $r fall $f mean [lindex $rows end 4] ratio [lindex $rows end 5]]
    }
}
set t_delay [zr::table_lines {chain corner rise_ps fall_ps mean_ps ratio energy_rise_fJ energy_fall_fJ energy_mean_fJ} $rows]

set rows {}
foreach ch $chains {
    foreach co $corners {
        if {![dict exists $fig chains $ch $co]} continue
        dict for {cell bystate} [dict get $fig chains $ch $co cells] {
            dict for {st r} $bystate {
                set ri [apply $ps [dict get $r rise]]; set fa [apply $ps [dict get $r fall]]
                lappend rows [list $cell $co $st [out_pin $cell] $ri $fa [ratio_of $ri $fa]]
                dict set printed cell $cell $co $st [list rise $ri fall $fa ratio [ratio_of $ri $fa]]
            }
        }
    }
}
set t_ratio [zr::table_lines {cell corner state output out_rise_ps out_fall_ps ratio} $rows]

set rows {}
set settled [dict get $fig bench settled]
foreach ch $chains {
    foreach co $corners {
        if {![dict exists $fig chains $ch $co]} continue
        set worst {}
        foreach w [dict get $fig chains $ch $co worst] {
            dict set worst [list [dict get $w stage] [dict get $w edge]] [dict get $w state]
        }
        dict for {st f} [dict get $fig chains $ch $co states] {
          foreach s [dict get $f stages] {
            set cell [dict get $s cell]
            set isworst [expr {[dict get $worst [list [dict get $s stage] [dict get $s edge]]] eq $st ? "yes" : "no"}]
            lappend rows [list $ch $co $st [dict get $s stage] [zr::short $cell] \
                [expr {[dict get $s edge] eq "r" ? "rise" : "fall"}] \
                "[out_pin $cell] [dict get $s out_edge]" \
                [apply $ps [dict get $s delay]] [apply $ps [dict get $s slew_in]] \
                [apply $ps [dict get $s slew_out]] [apply $ff [dict get $s load]] \
                [expr {[dict get $s stage] in $settled ? "yes" : "no"}] $isworst]
          }
        }
    }
}
set t_stages [zr::table_lines {chain corner state stage cell carry output delay_ps slew_in_ps slew_out_ps load_fF settled worst} $rows]

set rows {}
dict for {cell c} [dict get $fig cells] {
    lappend rows [list $cell [zr::fmt [dict get $c width] 2] [zr::fmt [dict get $c height] 2] \
        [zr::fmt [dict get $c area] 4] [dict get $c fets]]
    dict set printed area $cell [lindex $rows end 3]
}
set t_cells [zr::table_lines {cell width_um height_um area_um2 transistors} $rows]

# ---- the Manchester section (issue 7) ----------------------------------------
# CI_N -> CO over the settled sections of the section chain, by the edge of CO; G0 -> CO
# of one section; every stage of the chain; and 4 bits of every ripple chain (4 x its
# printed per-bit figure) beside one section.
set sec [zr::section_cell]
set rows {}; set grows {}; set srows {}
foreach co $corners {
    if {![dict exists $fig section $co]} continue
    set x [dict get $fig section $co chain]
    set r [apply $ps [dict get $x delay_rise]]; set f [apply $ps [dict get $x delay_fall]]
    lappend rows [list $co $r $f [apply $ps [dict get $x delay_mean]] [ratio_of $r $f] \
        [apply $fj [dict get $x energy_rise]] [apply $fj [dict get $x energy_fall]] [apply $fj [dict get $x energy_mean]]]
    dict set printed section $co [list rise $r fall $f mean [lindex $rows end 3] ratio [lindex $rows end 4] \
        energy_rise [lindex $rows end 5] energy_fall [lindex $rows end 6] energy_mean [lindex $rows end 7]]
    set g [dict get $fig section $co g0]
    set r [apply $ps [dict get $g delay_rise]]; set f [apply $ps [dict get $g delay_fall]]
    lappend grows [list $co $r $f [apply $ps [dict get $g delay_mean]] [ratio_of $r $f] \
        [apply $ps [dict get $g slew_rise]] [apply $ps [dict get $g slew_fall]]]
    foreach s [dict get $x stages] {
        set k [dict get $s stage]
        lappend srows [list $co $k [dict get $s in_edge] [dict get $s out_edge] [apply $ps [dict get $s delay]] \
            [apply $ps [dict get $s slew_in]] [apply $ps [dict get $s slew_out]] [apply $ff [dict get $s load]] \
            [if {[dict exists $s energy]} { apply $fj [dict get $s energy] } else { string cat - }] \
            [expr {$k in $settled ? "yes" : "no"}]]
    }
}
set t_sec [zr::table_lines {corner rise_ps fall_ps mean_ps ratio energy_rise_fJ energy_fall_fJ energy_mean_fJ} $rows]
set t_secg0 [zr::table_lines {corner rise_ps fall_ps mean_ps ratio slew_rise_ps slew_fall_ps} $grows]
set t_secst [zr::table_lines {corner stage ci_n co delay_ps slew_in_ps slew_out_ps load_fF energy_fJ settled} $srows]
# four bits: the section as printed above, each chain 4 x its printed carry_delay figures
# (exact: 4 x a figure of 0.1 ps or 0.01 fJ)
proc times4 {v} { format %.[expr {[string length $v] - [string first . $v] - 1}]f [expr {4 * $v}] }
set rows {}
foreach co $corners {
    if {[dict exists $printed section $co]} {
        set p [dict get $printed section $co]
        lappend rows [list section $co "1 x $sec" {*}[lmap k {rise fall mean ratio energy_rise energy_fall energy_mean} {dict get $p $k}]]
    }
    foreach ch $chains {
        if {![dict exists $printed chain $ch $co]} continue
        set x [dict get $fig chains $ch $co]
        set v [list [times4 [dict get $printed chain $ch $co rise]] [times4 [dict get $printed chain $ch $co fall]] \
            [times4 [dict get $printed chain $ch $co mean]]]
        lappend v [ratio_of {*}[lrange $v 0 1]]
        foreach k {energy_r energy_f energy_mean} { lappend v [times4 [apply $fj [dict get $x $k]]] }
        lappend rows [list $ch $co "4 x [join [lmap c [dict get $zr::chains $ch stages] {zr::short $c}] /]" {*}$v]
        dict set printed four $ch $co [list mean [lindex $v 2]]
    }
}
set t_four [zr::table_lines {chain corner what rise_ps fall_ps mean_ps ratio energy_rise_fJ energy_fall_fJ energy_mean_fJ} $rows]

# ---- targets (spec/targets.tcl) ---------------------------------------------
# each: {figure cell corner state target measured met}
set tg $zc::targets
set targets {}
proc window {lo hi} { return "$lo .. $hi" }
set pairlim [window [dict get $tg pair_ratio_min] [dict get $tg pair_ratio_max]]
set celllim [window [dict get $tg cell_ratio_min] [dict get $tg cell_ratio_max]]
proc in_window {v lo hi} { expr {$v >= $lo && $v <= $hi} }
foreach co $corners {
    if {![dict exists $printed chain zocarry $co]} {
        lappend targets [list "carry rise/fall over an even+odd pair" "zocarry pair" $co worst $pairlim "not measured" 0]
        continue
    }
    set p [dict get $printed chain zocarry $co]
    lappend targets [list "carry rise/fall over an even+odd pair" "zocarry pair" $co worst $pairlim \
        "[dict get $p ratio] = [dict get $p rise] / [dict get $p fall] ps" \
        [in_window [dict get $p ratio] [dict get $tg pair_ratio_min] [dict get $tg pair_ratio_max]]]
}
foreach cell [zr::mirror_cells] {
    foreach co $corners {
        foreach st [dict keys $zr::states] {
            if {![dict exists $printed cell $cell $co $st]} {
                lappend targets [list "carry output rise/fall" $cell $co $st $celllim "not measured" 0]
                continue
            }
            set p [dict get $printed cell $cell $co $st]
            lappend targets [list "carry output rise/fall" $cell $co $st $celllim \
                "[dict get $p ratio] = [dict get $p rise] / [dict get $p fall] ps" \
                [in_window [dict get $p ratio] [dict get $tg cell_ratio_min] [dict get $tg cell_ratio_max]]]
        }
    }
}
foreach {ref key label} {fa_1 delay_vs_fa1 "fa_1" fahcon_fahcin delay_vs_fahc_pair "fahcon_1/fahcin_1"} {
    if {![dict exists $printed chain $ref $tt]} { zr::die 2 "write: reference chain $ref at $tt is missing from $figfile" }
    set refv [dict get $printed chain $ref $tt mean]
    set lim [expr {[dict get $tg $key] * $refv}]
    set limtxt "<= [dict get $tg $key] x $label [zr::fmt $refv 1] ps = [zr::fmt $lim 1] ps"
    if {![dict exists $printed chain zocarry $tt]} {
        lappend targets [list "settled mean per-bit carry delay vs $label" "zocarry pair" $tt worst $limtxt "not measured" 0]
        continue
    }
    set ours [dict get $printed chain zocarry $tt mean]
    lappend targets [list "settled mean per-bit carry delay vs $label" "zocarry pair" $tt worst $limtxt "$ours ps" [expr {$ours <= $lim}]]
}
set fa_area [dict get $printed area sky130_fd_sc_hd__fa_1]
foreach cell [zr::mirror_cells] {
    set lim [expr {[dict get $tg area_vs_fa1] * $fa_area}]
    set limtxt "<= [dict get $tg area_vs_fa1] x fa_1 $fa_area um2 = [zr::fmt $lim 4] um2"
    if {![dict exists $printed area $cell]} { lappend targets [list "cell area" $cell all - $limtxt "not measured" 0]; continue }
    set a [dict get $printed area $cell]
    lappend targets [list "cell area" $cell all - $limtxt "$a um2" [expr {$a <= $lim + 1e-9}]]
}
# the section: carry-in to carry-out mean at tt against four bits of two kit chains,
# its rise/fall at every corner
set secst P1111
foreach {ref key label} {fa_1 section_vs_fa1 "4 fa_1 stages" fahcon_fahcin section_vs_fahc_pair "4 fahcon_1/fahcin_1 stages"} {
    if {![dict exists $printed four $ref $tt]} { zr::die 2 "write: reference chain $ref at $tt is missing from $figfile" }
    set refv [dict get $printed four $ref $tt mean]
    set lim [expr {[dict get $tg $key] * $refv}]
    set limtxt "<= [dict get $tg $key] x $label [zr::fmt $refv 1] ps = [zr::fmt $lim 1] ps"
    set what "section carry-in to carry-out mean vs $label"
    if {![dict exists $printed section $tt]} { lappend targets [list $what $sec $tt $secst $limtxt "not measured" 0]; continue }
    set v [dict get $printed section $tt mean]
    lappend targets [list $what $sec $tt $secst $limtxt "$v ps" [expr {$v <= $lim}]]
}
set seclim [window [dict get $tg section_ratio_min] [dict get $tg section_ratio_max]]
foreach co $corners {
    set what "section carry-in to carry-out rise/fall"
    if {![dict exists $printed section $co]} { lappend targets [list $what $sec $co $secst $seclim "not measured" 0]; continue }
    set p [dict get $printed section $co]
    lappend targets [list $what $sec $co $secst $seclim "[dict get $p ratio] = [dict get $p rise] / [dict get $p fall] ps" \
        [in_window [dict get $p ratio] [dict get $tg section_ratio_min] [dict get $tg section_ratio_max]]]
}
set rows {}
set unmet {}
foreach t $targets {
    lassign $t what cell co st lim val ok
    lappend rows [list $what $cell $co $st $val $lim [expr {$ok ? "met" : "NOT MET"}]]
    if {!$ok} { lappend unmet [list $what $cell $co $st $lim $val] }
}
set t_targets [zr::table_lines {figure cell corner state measured target result} $rows]

# ---- the report --------------------------------------------------------------
set slew_ps [zr::fmt [expr {$zr::ramp_slew * 1000}] 0]
set cornertxt {}
foreach co $corners {
    set c [dict get $zc::corners $co]
    lappend cornertxt "$co ([dict get $c models] models, [dict get $c vdd] V, [dict get $c temp] C)"
}
proc tol_text {key unit scale} {
    lassign [dict get $zr::xc_tol $key] rel abs
    set t {}
    if {$rel > 0} { lappend t "[zr::fmt [expr {$rel * 100}] 0] %" }
    if {$abs > 0} { lappend t "[expr {$abs / $scale}] $unit" }
    join $t " or "
}
set xctol "delays [tol_text delay ps 1e-12], slews [tol_text slew ps 1e-12], loads [tol_text load fF 1e-15],\n  energies [tol_text energy fJ 1e-15], ratios [tol_text ratio {} 1]"
set libtol "delays [tol_text liberty ps 1e-12], transitions [tol_text liberty_slew ps 1e-12]"
set s1 [lindex $settled 0]; set s2 [lindex $settled end]
set text [string map [list @XCTOL@ $xctol @LIBTOL@ $libtol @AREATOL@ "[tol_text area um2 1]" @SLEW@ $slew_ps @CORNERS@ [join $cornertxt {; }] @N@ $zr::nstages \
    @S1@ $s1 @S2@ $s2 @NS@ [llength $settled] @DELAY@ $t_delay @RATIO@ $t_ratio @STAGES@ $t_stages @CELLS@ $t_cells @TARGETS@ $t_targets \
    @NUNMET@ [llength $unmet] @HALF@ [zr::fmt [dict get $fig bench half] 0] @EDGE@ [zr::fmt [dict get $fig bench t_edge] 0] \
    @SEC@ $t_sec @SECG0@ $t_secg0 @SECST@ $t_secst @FOUR@ $t_four @SECCELL@ $sec @TAP@ [dict get $zr::section tap_fF] \
    @FLOOR@ [dict get $zr::section floor_fF] \
    @SECHALF@ [join [lmap co $corners {format "%s ns at %s" [zr::fmt [dict get $fig bench section_half $co] 0] $co}] {, }]] {# Carry report: ripple-chain bench

Generated by `make report` (tcl/report/bench.tcl, tcl/report/write.tcl); checked by
`tclsh tcl/report/crosscheck.tcl`. Do not edit: regenerate.

## Bench
- Every cell is Magic-extracted with R and C (tcl/signoff/extract.tcl `rc`) from its layout:
  ours from build/cells, the kit's from copies of its .mag files. The same extraction
  (nominal parasitics) is simulated at both corners: @CORNERS@.
  spec/corners.tcl pairs ss with RC max; Magic extracts one parasitic set, so the ss
  figures carry nominal wire R and C (optimistic in wiring, the same for every cell).
- One chain per row: @N@ measured stages and one load stage of the next cell, abutted pin to
  pin (no wire). Each chain runs in both data states that propagate the carry (A xor B = 1):
  AB10 (A = 1, B = 0 in every bit) and AB01 (A = 0, B = 1), one ngspice process per chain,
  corner and state, one thread. The carry input is an ideal ramp of @SLEW@ ps (20-80 %), rising
  at @EDGE@ ns and falling @HALF@ ns later. SUM outputs are unloaded.
- Settled stages: every figure is a mean over stages @S1@-@S2@ (`settled` in the stage table),
  which are driven by real cells of the chain, never by the ideal ramp: stages 1 and 2
  only shape the ramp into a cell's waveform (stage 1 of our pair is 20-45 % faster than a
  settled even stage). Alternating chains hold each of their cells twice there, and every
  chain, ours and the kit's, is measured the same way in the same run.
- Delays at 50 % of the supply, slews 20-80 %.

## Definitions
- Carry c(k) is the carry out of bit k in true polarity (c(0) is the chain input).
  A *rising carry* is c rising, a *falling carry* c falling, whatever the pin's polarity.
- Per-bit delay of stage k: t50(output pin of stage k) - t50(carry pin into stage k), for the
  rising and for the falling carry, in the worse of the two data states (`worst` in the stage
  table: the cells are not symmetric in A and B, and the Liberty and an STA take the worse);
  `rise_ps` / `fall_ps` are the means over the @NS@ settled stages, `mean_ps` = (rise + fall) / 2,
  the *settled mean per-bit carry delay*; `ratio` = rise_ps / fall_ps as printed, the carry
  rise/fall over an even+odd pair for the alternating chains.
- Alternating chains (zocarry, fahcon/fahcin): the even cell and fahcon_1 take the true carry
  (CI) and give it inverted (COUT_N): a rising carry is a *falling* COUT_N there. The odd cell
  and fahcin_1 take the inverted carry (CIN) and give it true (COUT): a rising carry is a
  rising COUT with a falling CIN.
- Cell ratio (per data state): rise / fall delay of the cell's own output pin (COUT_N of the
  even cell, COUT of the odd cell; COUT, X, COUT_N, COUT of the kit cells), each the mean over
  the settled stages the cell holds in its chain (even cell: stages 3 and 5; odd cell: 4 and 6),
  in that data state; the ratio is of the printed rise and fall.
- Energy per carry transition: supply energy (VPWR + VPB, a supply of their own) of the settled
  stages over the @HALF@ ns window from 0.2 ns before a carry edge, less their static power over
  the same time, divided by @NS@; the mean over the two data states.
- load_fF: charge drawn by the next stage's carry pin during the edge, divided by the supply.
- Area: the layout's abutment box (FIXED_BBOX of the .mag); transistors: devices in the
  extracted netlist.
- Targets (spec/targets.tcl) are judged on the figures as printed here.

## Cross-check (tcl/report/crosscheck.tcl; exit 1 if any figure is out of tolerance)
- Every stage row (delay, output slew, load), every chain mean, ratio and energy, and every
  per-cell rise/fall: a single-stage bench of the same extraction, with its own deck and its own
  measurement (waveforms integrated in Tcl): the stage is driven through up to two driver cells
  of the preceding stages from an ideal ramp of the report's input slew, and loaded by the next
  two cells, as in the chain. Tolerances: @XCTOL@.
- Our cells' stage delays and output slews: our Liberty (build/views, else lib/) looked up at
  the stage's input slew and load as given here: @LIBTOL@ (an ideal-ramp table against a
  real waveform).
- Areas: the LEF SIZE (kit LEF, our zocarry.lef; a drawn cell without views yet, the
  prBoundary of its GDS), @AREATOL@; transistor counts: the kit CDL and our hand
  schematics, exactly.

### carry_delay
@DELAY@

### cell_ratio
@RATIO@

### stages
@STAGES@

### cells
@CELLS@

## Manchester section (issue 7): @SECCELL@
- Section chain: @N@ measured sections and one load section, each section's CO driving the
  next section's CI_N pin to pin, the same R+C extraction at the same corners (coupling
  capacitors under @FLOOR@ fF between two signal nets simulated from each node to ground, as
  the extracted simulation does), one ngspice process per corner, the chains' ramp into CI_N
  of section 1. Every P = 1 and every G = 0 (state P1111): the carry propagates through all
  four bits of every section. CO is the true carry and CI_N takes the inverted one, so the
  polarity alternates from section to section (a rising CI_N gives a falling CO in every
  section); for timing that is a ripple of sections as the 16-bit adder builds it, every
  section driven by a real section and loaded by one. Each sum tap C1_N..C3_N carries
  @TAP@ fF to ground, the project's side load (a kit xnor2_1 input is 4.5 fF).
- section_carry: CI_N -> CO delay of a section by the edge of its CO (rise: CO rises, CI_N
  falls), the mean over the settled sections @S1@-@S2@ (each makes one CO rise and one CO
  fall); mean_ps = (rise + fall) / 2; ratio = rise_ps / fall_ps as printed. Energy per carry
  transition: the supply energy of each settled section (VPWR + VPB, a supply of its own)
  over the window of the edge (@SECHALF@, from 0.2 ns before it), less its static
  power (its DC supply current before the first edge), by the edge of its CO, the mean over
  the settled sections. A section's supply charges its CO and what CO drives (the next
  section's chain nodes and taps, through its transmission gates); its own chain nodes are
  driven by the section before it, and as they rise (CO falling) they give back to its
  supply the charge of their junctions to its n-well and of its kill stacks' inner nodes,
  which their fall (CO rising) drew from it: energy_fall_fJ is negative, and the mean of
  rise and fall is what a carry passing through a section costs per transition.
- section_g0: G0 -> CO of one section with P0 = 0, P1..P3 = 1, G1..G3 = 0 (bit 0 decides,
  bits 1-3 propagate), its CI_N held at 1 by a section that drives it, its CO loading a
  section loaded by a section; G0 an ideal ramp of @SLEW@ ps (20-80 %); rise = G0 and CO
  rising; slews of CO, 20-80 %.
- section_stages: every stage of the section chain by the edges of its CI_N and CO; energy
  for the settled ones.
- four_bit: one section beside four bits of every ripple chain of this run (settled, same
  bench, same ramp): 4 x the chain's printed carry_delay figures, and its ratio the printed
  four-bit rise over fall.
- Cross-check: every figure of these tables by independent benches of the same netlist
  (tcl/report/crosscheck.tcl): each section stage driven through up to two sections from an
  ideal ramp of the stage's printed input slew and loaded by two, as in the chain; G0 -> CO
  in a bench of its own; four_bit against 4 x the chains' single-stage benches. Tolerances
  as above; the section's area against its GDS boundary (no LEF view yet), its transistors
  against its hand schematic.

### section_carry
@SEC@

### section_g0
@SECG0@

### section_stages
@SECST@

### four_bit
@FOUR@

### targets
@TARGETS@

@NUNMET@ target(s) not met: see UNMET.md.
}]
file mkdir [file dirname $repfile]
set f [open $repfile w]; puts -nonewline $f $text; close $f

# ---- UNMET.md: the figure targets missed and the brief not yet built ----------
set utext [zr::unmet_text $unmet [zr::brief_rows]]
set f [open $unmetfile w]; puts -nonewline $f $utext; close $f
puts "report -> $repfile; [llength $unmet] figure(s) and [llength [zr::brief_rows]] brief item(s) unmet -> $unmetfile"
