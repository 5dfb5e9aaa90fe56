# 70_report -- the carry report (issues 2, 5): regenerated equal to the committed one,
# every figure cross-checked, damaged copies caught; UNMET.md row by row (the figure
# targets missed and the brief not built), the targets at their limits.
# Reads build/report from `make report` (extractions, figures, and the cross-check's
# waveforms, reused when a report asks for the same benches).  A damaged copy must
# fail on the damaged figure itself (grep), not on something else.
set ::zr_xc {tclsh tcl/report/crosscheck.tcl -cache ${ZC_BUILD:-build}/report/crosscheck -work $ZC_RUN/xc}

# the bench run of this build (`make test` runs it before the checks, in build/report: a
# fresh run in a fresh build, and on a warm one a deck is reused only when its text, and
# so its simulation, is the same) reproduces the committed report and UNMET.md
zt::check report.regenerated_equal pass {
    tclsh tcl/report/write.tcl ${ZC_BUILD:-build}/report/figures.tcl $ZC_RUN/carry.md $ZC_RUN/UNMET.md || exit 2
    tclsh tcl/report/check.tcl compare reports/carry.md $ZC_RUN/carry.md || exit 1
    tclsh tcl/report/check.tcl compare UNMET.md $ZC_RUN/UNMET.md
}
zt::check report.crosscheck pass "$::zr_xc reports/carry.md"

# damaged copies: DAMAGE-ARGS, then the FAIL line(s) the cross-check must print
proc zr_damaged {name args_expect} {
    lassign $args_expect dmg expect
    set greps [join [lmap e $expect {format {grep -q '^FAIL %s' $ZC_RUN/out.log || { echo "not caught: %s"; exit 2; }} $e $e}] "\n"]
    zt::check report.damaged_$name fault [format {
        tclsh tcl/report/damage.tcl reports/carry.md $ZC_RUN/carry.md %s || exit 2
        %s $ZC_RUN/carry.md > $ZC_RUN/out.log; rc=$?
        grep -v '^ok' $ZC_RUN/out.log
        [ $rc = 1 ] || exit $rc
        %s
        exit 1
    } $dmg $::zr_xc $greps]
}
zr_damaged delay_halved {{carry_delay chain=zocarry,corner=tt_025C_1v80 scale 0.5 rise_ps}
    {{zocarry tt_025C_1v80 mean rising-carry delay}}}
# swapped at the corner where our rise and fall differ most
zr_damaged rise_fall_swapped {{carry_delay chain=zocarry swap rise_ps fall_ps}
    {{zocarry [^ ]* mean rising-carry delay} {zocarry [^ ]* mean falling-carry delay}}}
zr_damaged area_doubled {{cells cell=zocarry__mfa_even_1 scale 2 area_um2}
    {{area zocarry__mfa_even_1}}}
# a kit stage against its single-stage bench
zr_damaged kit_stage_halved {{stages chain=fa_1,corner=ss_100C_1v60,state=AB10,stage=2,carry=fall scale 0.5 delay_ps}
    {{fa_1 ss_100C_1v60 AB10 stage 2 carry fall delay}}}
zr_damaged ratio_inverted {{cell_ratio cell=zocarry__mfa_odd_1 swap out_rise_ps out_fall_ps}
    {{zocarry__mfa_odd_1 [^ ]* [^ ]* output rise} {zocarry__mfa_odd_1 [^ ]* [^ ]* output fall}}}
# the pair ratio of a chain against the benches' rise over fall
zr_damaged pair_ratio_inverted {{carry_delay chain=zocarry,corner=ss_100C_1v60 scale 0.9 ratio}
    {{zocarry ss_100C_1v60 rise/fall ratio}}}

# The Manchester section's figures (issue 7): each damaged copy must fail on the damaged
# figure and on nothing else (every FAIL line is one of the expected ones, and each of
# those is there).
proc zr_damaged_only {name dmg expect} {
    set greps [join [lmap e $expect {format {grep -q '^FAIL %s' $ZC_RUN/out.log || { echo "not caught: %s"; exit 2; }} $e $e}] "\n    "]
    set others [join [lmap e $expect {format {-e '^FAIL %s'} $e}] " "]
    zt::check report.damaged_$name fault [format {
    tclsh tcl/report/damage.tcl reports/carry.md $ZC_RUN/carry.md %s || exit 2
    %s $ZC_RUN/carry.md > $ZC_RUN/out.log; rc=$?
    grep -v '^ok' $ZC_RUN/out.log
    [ $rc = 1 ] || exit $rc
    %s
    if grep '^FAIL' $ZC_RUN/out.log | grep -v %s; then echo "more than the damaged figure fails"; exit 2; fi
    exit 1
    } $dmg $::zr_xc $greps $others]
}
zr_damaged_only section_delay_halved {section_carry corner=tt_025C_1v80 scale 0.5 rise_ps} \
    {{section tt_025C_1v80 CI_N->CO rise: }}
zr_damaged_only section_rise_fall_swapped {section_carry corner=tt_025C_1v80 swap rise_ps fall_ps} \
    {{section tt_025C_1v80 CI_N->CO rise: } {section tt_025C_1v80 CI_N->CO fall: }}
zr_damaged_only section_ss_rise_fall_swapped {section_carry corner=ss_100C_1v60 swap rise_ps fall_ps} \
    {{section ss_100C_1v60 CI_N->CO rise: } {section ss_100C_1v60 CI_N->CO fall: }}
zr_damaged_only section_energy_halved {section_carry corner=tt_025C_1v80 scale 0.5 energy_mean_fJ} \
    {{section tt_025C_1v80 CI_N->CO energy per carry edge: }}
zr_damaged_only section_g0_rise_fall_swapped {section_g0 corner=tt_025C_1v80 swap rise_ps fall_ps} \
    {{section tt_025C_1v80 G0->CO rise: } {section tt_025C_1v80 G0->CO fall: }}
zr_damaged_only section_g0_halved {section_g0 corner=ss_100C_1v60 scale 0.5 fall_ps} \
    {{section ss_100C_1v60 G0->CO fall: }}
zr_damaged_only section_stage_halved {section_stages corner=ss_100C_1v60,stage=4,co=rise scale 0.5 delay_ps} \
    {{section ss_100C_1v60 stage 4 CO rise delay: }}
zr_damaged_only section_stage_energy_halved {section_stages corner=tt_025C_1v80,stage=5,co=fall scale 0.5 energy_fJ} \
    {{section tt_025C_1v80 stage 5 CO fall energy: }}
zr_damaged_only four_bit_kit_halved {four_bit chain=fa_1,corner=tt_025C_1v80 scale 0.5 mean_ps} \
    {{four_bit fa_1 tt_025C_1v80 mean: }}
zr_damaged_only four_bit_section_swapped {four_bit chain=section,corner=tt_025C_1v80 swap rise_ps fall_ps} \
    {{four_bit section tt_025C_1v80 rise: } {four_bit section tt_025C_1v80 fall: }}
zr_damaged_only section_area_doubled {cells cell=zocarry__mcc4_1 scale 2 area_um2} \
    {{area zocarry__mcc4_1 }}

# ---- UNMET.md, row by row (check.tcl unmet) -------------------------------------
# UNMET.md holds exactly the targets the committed report misses and the brief items
# not built, every cell as the figures and the brief give it; the figures of this
# build give the same rows.
zt::check report.unmet_exact pass {
    tclsh tcl/report/write.tcl ${ZC_BUILD:-build}/report/figures.tcl $ZC_RUN/carry.md $ZC_RUN/UNMET.md || exit 2
    tclsh tcl/report/check.tcl unmet $ZC_RUN/carry.md UNMET.md || exit 1
    tclsh tcl/report/check.tcl unmet reports/carry.md UNMET.md
}
# after every other check: an item counts as built only when its gates passed in this run
zt::final report.unmet_after_run pass {
    tclsh tcl/report/check.tcl unmet reports/carry.md UNMET.md $ZC_RESULTS
}
# damaged copies of UNMET.md, each caught for its own fault: DAMAGE-ARGS, the FAIL line
proc zr_unmet_damaged {name dmg fail} {
    zt::check report.unmet_$name fault [format {
        tclsh tcl/report/damage.tcl UNMET.md $ZC_RUN/UNMET.md unmet %s || exit 2
        tclsh tcl/report/check.tcl unmet reports/carry.md $ZC_RUN/UNMET.md > $ZC_RUN/out.log; rc=$?
        cat $ZC_RUN/out.log
        [ $rc = 1 ] || exit $rc
        grep -Eq '^FAIL [^ ]*UNMET\.md%s' $ZC_RUN/out.log || { echo 'not caught: %s'; exit 2; }
        [ $(grep -c '^FAIL' $ZC_RUN/out.log) = 1 ] || { echo "more than the planted fault fails"; exit 2; }
        exit 1
    } $dmg $fail $fail]
}
zr_unmet_damaged measured_changed measured { figures \([^)]*\) measured: .0\.999 = 1\.0 / 1\.0 ps.}
zr_unmet_damaged figures_table_missing {notable figures} {: no table figures}
zr_unmet_damaged brief_table_missing {notable brief} {: no table brief}
zr_unmet_damaged figure_row_missing {drop figures} { figures: missing row: }
zr_unmet_damaged brief_row_missing {drop brief} { brief: missing row: }
zr_unmet_damaged figure_row_extra add_figure { figures: extra row .*sky130_fd_sc_hd__maj3_1}
zr_unmet_damaged built_cell_listed {add_brief zocarry__mfa_even_1} { brief: extra row .*zocarry__mfa_even_1}
# the Manchester section's rows (issue 7): one dropped, one's measured changed, a met
# one (its rise/fall at ss) listed
zr_unmet_damaged section_row_missing {drop figures 'section carry-in to carry-out mean vs 4 fa_1'} \
    { figures: missing row: section carry-in to carry-out mean vs 4 fa_1 stages \| zocarry__mcc4_1 \| tt_025C_1v80 \| P1111}
zr_unmet_damaged section_measured_changed {measured 'section carry-in to carry-out rise/fall'} \
    { figures \(section carry-in to carry-out rise/fall \| zocarry__mcc4_1 \| tt_025C_1v80 \| P1111\) measured: }
zr_unmet_damaged section_met_row_listed \
    {add_figure '| section carry-in to carry-out rise/fall | zocarry__mcc4_1 | ss_100C_1v60 | P1111 | 0.90 .. 1.10 | 1.000 = 1.0 / 1.0 ps |'} \
    { figures: extra row .*zocarry__mcc4_1 \| ss_100C_1v60}
# a built cell whose gate failed in the run must be listed: a copy of a run's results
# with one LVS failed
zt::check report.unmet_gate_failed fault {
    tclsh tcl/report/brief.tcl results $ZC_RUN/results.tcl lvs.zocarry__mfa_even_1 FAIL > /dev/null || exit 2
    tclsh tcl/report/check.tcl unmet reports/carry.md UNMET.md $ZC_RUN/results.tcl > $ZC_RUN/out.log; rc=$?
    cat $ZC_RUN/out.log
    [ $rc = 1 ] || exit $rc
    grep -q '^FAIL UNMET.md brief: missing row: cell | zocarry__mfa_even_1 | .*lvs.zocarry__mfa_even_1 (lvs.zocarry__mfa_even_1 failed)' $ZC_RUN/out.log || { echo "not caught"; exit 2; }
    exit 1
}
# the report's ratio column must be its printed rise over its printed fall
zt::check report.unmet_ratio_column fault {
    tclsh tcl/report/damage.tcl reports/carry.md $ZC_RUN/carry.md carry_delay chain=zocarry,corner=tt_025C_1v80 scale 1.1 ratio || exit 2
    tclsh tcl/report/check.tcl unmet $ZC_RUN/carry.md UNMET.md > $ZC_RUN/out.log; rc=$?
    cat $ZC_RUN/out.log
    [ $rc = 1 ] || exit $rc
    grep -q '^FAIL .* carry_delay (zocarry tt_025C_1v80) ratio: ' $ZC_RUN/out.log || { echo "not caught"; exit 2; }
    exit 1
}
# empty or table-less inputs fail
zt::check report.compare_no_tables fault {
    echo hello > $ZC_RUN/hello.md
    tclsh tcl/report/check.tcl compare $ZC_RUN/hello.md $ZC_RUN/hello.md > $ZC_RUN/out.log; rc=$?
    cat $ZC_RUN/out.log; [ $rc = 1 ] || exit $rc
    grep -q '^FAIL no table' $ZC_RUN/out.log || exit 2
    exit 1
}
zt::check report.unmet_empty fault {
    : > $ZC_RUN/UNMET.md
    tclsh tcl/report/check.tcl unmet reports/carry.md $ZC_RUN/UNMET.md > $ZC_RUN/out.log; rc=$?
    cat $ZC_RUN/out.log; [ $rc = 1 ] || exit $rc
    grep -q '^FAIL .*: no table figures' $ZC_RUN/out.log && grep -q '^FAIL .*: no table brief' $ZC_RUN/out.log || exit 2
    exit 1
}

# ---- the targets at their limits (check.tcl targets) ------------------------------
# Each target of spec/targets.tcl with a figure of the committed report moved onto its
# limit (must be met) and just past it (must not), as printed: the ratio windows are
# absolute bounds, both sides (+-0.001 past); the delay and area targets are relative
# (a factor of a kit figure) and one-sided (0.1 ps, 0.0001 um2 past).
foreach {kind table match sides grep} {
    pair_ratio carry_delay chain=zocarry,corner=tt_025C_1v80 {hi lo}
        {carry rise/fall over an even\+odd pair \| zocarry pair \| tt_025C_1v80 \| worst}
    pair_ratio carry_delay chain=zocarry,corner=ss_100C_1v60 {hi lo}
        {carry rise/fall over an even\+odd pair \| zocarry pair \| ss_100C_1v60 \| worst}
    cell_ratio cell_ratio cell=zocarry__mfa_odd_1,corner=ss_100C_1v60,state=AB01 {hi lo}
        {carry output rise/fall \| zocarry__mfa_odd_1 \| ss_100C_1v60 \| AB01}
    delay_vs_fa1 carry_delay chain=zocarry,corner=tt_025C_1v80 {""}
        {settled mean per-bit carry delay vs fa_1 \| zocarry pair \| tt_025C_1v80 \| worst}
    delay_vs_fahc_pair carry_delay chain=zocarry,corner=tt_025C_1v80 {""}
        {settled mean per-bit carry delay vs fahcon_1/fahcin_1 \| zocarry pair \| tt_025C_1v80 \| worst}
    area_vs_fa1 cells cell=zocarry__mfa_odd_1 {""}
        {cell area \| zocarry__mfa_odd_1 \| all \| -}
    section_ratio section_carry corner=tt_025C_1v80 {hi lo}
        {section carry-in to carry-out rise/fall \| zocarry__mcc4_1 \| tt_025C_1v80 \| P1111}
    section_ratio section_carry corner=ss_100C_1v60 {hi lo}
        {section carry-in to carry-out rise/fall \| zocarry__mcc4_1 \| ss_100C_1v60 \| P1111}
    section_vs_fa1 section_carry corner=tt_025C_1v80 {""}
        {section carry-in to carry-out mean vs 4 fa_1 stages \| zocarry__mcc4_1 \| tt_025C_1v80 \| P1111}
    section_vs_fahc_pair section_carry corner=tt_025C_1v80 {""}
        {section carry-in to carry-out mean vs 4 fahcon_1/fahcin_1 stages \| zocarry__mcc4_1 \| tt_025C_1v80 \| P1111}
} {
    foreach side $sides {
        foreach {at verdict} {in {met    } past {NOT MET}} {
            set s [expr {$side eq "" ? $at : "${side}_$at"}]
            set co [expr {[string match *ss_100C* $match] ? "ss" : "tt"}]
            zt::check report.target.$kind.$co.$s [expr {$at eq "in" ? "pass" : "fault"}] [format {
                tclsh tcl/report/damage.tcl reports/carry.md $ZC_RUN/carry.md %s %s target %s %s || exit 2
                tclsh tcl/report/check.tcl targets $ZC_RUN/carry.md > $ZC_RUN/out.log || exit 2
                grep -E '%s' $ZC_RUN/out.log
                line=$(grep -E '^[A-Z a-z]{7} %s:' $ZC_RUN/out.log) || { echo "no verdict"; exit 2; }
                case "$line" in "met "*) exit 0;; "NOT MET "*) exit 1;; *) exit 2;; esac
            } $table $match $kind $s $grep $grep]
        }
    }
}

# ---- just past the tolerances (limits never loosened) ---------------------------
# Each tolerance of the cross-check (zr::xc_tol, lib.tcl) gets one figure of the
# committed report moved just past its limit, up and down (damage.tcl `limit`: the
# limit plus 0.1 % of the reference for a relative limit, plus 5 % of the floor for an
# absolute one, rounded to the printed decimals away from the reference); it must fail
# on that figure itself.  The reference is the check value of the figure in a run of
# the cross-check on the committed report ($ZC_RUN/ref.log, cached waveforms), not the
# reported figure: the two differ by up to 0.6 % (the maj3_1 slew below), enough that
# the figure x(1 - tol - 0.1 %) would still be inside.  Two reports with every
# inside-able figure moved just inside (up, then down) must pass.
# Kinds: relative delay, slew, load, energy, ratio, Liberty delay, Liberty transition;
# absolute slew (2 ps: maj3_1 tt slews of ~65 ps, under the 66.7 ps where 3 % = 2 ps)
# and area (0.001 um2, no relative part; the reference is the figure itself since the
# log's %.4g is coarser than the limit, and the report's area equals the LEF SIZE
# exactly).  No floor governs anywhere else: no delay is under 50 ps (the 1 ps floor;
# the smallest is 83.5 ps, fahcon_1), no Liberty delay under 26.7 ps nor transition
# under 20 ps (4 ps floors), and load, energy and ratio have no floor.
# No just-inside Liberty case: the Liberty limits (15 %, 20 %) judge the same figures
# (delay_ps, slew_out_ps of our worst-state rows) as the single-stage 2 %/3 %, so a
# figure moved just inside the former is far past the latter.
set ::zr_xc_ref [string map {$ZC_RUN/xc $ZC_RUN/ref} $::zr_xc]
# figures: KEY KIND TABLE MATCH COLUMN LABEL (the cross-check's name of the figure, a
# regexp for both Tcl and grep: no parentheses; "" = the figure itself as reference)
set ::zr_xc_bounds {
    delay rel carry_delay chain=zocarry,corner=tt_025C_1v80 mean_ps
        {zocarry tt_025C_1v80 mean per-bit delay}
    slew rel stages chain=zocarry,corner=tt_025C_1v80,state=AB10,stage=2,carry=rise slew_out_ps
        {zocarry tt_025C_1v80 AB10 stage 2 carry rise output slew}
    slew abs stages chain=maj3_1,corner=tt_025C_1v80,state=AB10,stage=1,carry=rise slew_out_ps
        {maj3_1 tt_025C_1v80 AB10 stage 1 carry rise output slew}
    load rel stages chain=zocarry,corner=tt_025C_1v80,state=AB10,stage=1,carry=rise load_fF
        {zocarry tt_025C_1v80 AB10 stage 1 carry rise load}
    energy rel carry_delay chain=zocarry,corner=tt_025C_1v80 energy_rise_fJ
        {zocarry tt_025C_1v80 energy per rising carry}
    ratio rel cell_ratio cell=zocarry__mfa_even_1,corner=tt_025C_1v80,state=AB10 ratio
        {zocarry__mfa_even_1 tt_025C_1v80 AB10 rise/fall ratio}
    liberty rel stages chain=zocarry,corner=tt_025C_1v80,state=AB10,stage=4,carry=fall delay_ps
        {zocarry tt_025C_1v80 AB10 stage 4 .*COUT fall.* vs Liberty delay}
    liberty_slew rel stages chain=zocarry,corner=tt_025C_1v80,state=AB10,stage=1,carry=fall slew_out_ps
        {zocarry tt_025C_1v80 AB10 stage 1 .*COUT_N rise.* vs Liberty transition}
    area abs cells cell=zocarry__mfa_even_1 area_um2
        {}
}
# the Manchester section's (issue 7; tests named xc_past_section_*): no tolerance kind of
# its own, but a negative figure (the energy of a falling CO, relative to its magnitude)
# and an area whose reference is the GDS prBoundary (no LEF view yet)
set ::zr_xc_bounds_section {
    energy rel section_carry corner=tt_025C_1v80 energy_fall_fJ
        {section tt_025C_1v80 CI_N->CO energy per falling carry}
    area abs cells cell=zocarry__mcc4_1 area_um2
        {}
}
# the damage.tcl command moving one figure of IN to OUT
proc zr_xc_move {in out side key kind table match col label} {
    set ref [expr {$label eq "" ? "" : [format {$ZC_RUN/ref.log '%s'} $label]}]
    format {tclsh tcl/report/damage.tcl %s %s %s %s limit xc:%s:%s %s %s %s || exit 2} $in $out $table $match $key $kind $side $col $ref
}
set ::zr_xc_refrun [format {%s reports/carry.md > $ZC_RUN/ref.log || { echo "the committed report fails the cross-check"; exit 2; }} $::zr_xc_ref]
foreach {prefix bounds} [list "" $::zr_xc_bounds section_ $::zr_xc_bounds_section] {
  foreach {key kind table match col label} $bounds {
    # area has no label of its own to grep without parentheses: its FAIL line starts so
    set grep [expr {$label eq "" ? "area [lindex [split $match =] 1] " : "$label: "}]
    foreach side {up down} {
        zt::check report.xc_past_${prefix}${key}_${kind}_$side fault [format {
            %s
            %s
            %s $ZC_RUN/carry.md > $ZC_RUN/out.log; rc=$?
            grep -v '^ok' $ZC_RUN/out.log
            [ $rc = 1 ] || exit $rc
            grep -q '^FAIL %s' $ZC_RUN/out.log || { echo "not caught: %s"; exit 2; }
            exit 1
        } $::zr_xc_refrun [zr_xc_move reports/carry.md {$ZC_RUN/carry.md} $side $key $kind $table $match $col $label] \
            $::zr_xc $grep $grep]
    }
  }
}
foreach side {up down} {
    set moves {}
    set n 0
    foreach {key kind table match col label} [concat $::zr_xc_bounds $::zr_xc_bounds_section] {
        if {[string match liberty* $key]} continue
        lappend moves [zr_xc_move "\$ZC_RUN/c$n.md" "\$ZC_RUN/c[incr n].md" in$side $key $kind $table $match $col $label]
    }
    zt::check report.xc_inside_$side pass [format {
        %s
        cp reports/carry.md $ZC_RUN/c0.md
        %s
        %s $ZC_RUN/c%d.md > $ZC_RUN/out.log; rc=$?
        grep -v '^ok' $ZC_RUN/out.log
        exit $rc
    } $::zr_xc_refrun [join $moves "\n        "] $::zr_xc $n]
}

# The regeneration compare (check.tcl compare, col_tol): the reference is the committed
# figure itself (compare measures from it).  Relative: *_ps (1 %, mean_ps 280.8),
# *_fJ (1 %), *_fF (1 %, a 6.5 fF load); absolute: *_ps (1 ps, fahcon_1's 83.9 ps
# delay, under 100 ps), *_fF (0.05 fF, maj3_1's 3.46 fF load, under 5 fF), ratio
# (0.01), area_um2 (0.001), width_um (0.005; height_um has the same tolerance).  No
# energy is under 5 fJ (the smallest is 14.27 fJ), so the 0.05 fJ floor never governs.
# width_um is printed to 0.01 um, twice its limit: its nearest other value is past
# (0.01), none is inside, so it has no just-inside case.
# Each must fail with exactly one difference, in that table and column.
set ::zr_cmp_bounds {
    rel carry_delay chain=zocarry,corner=tt_025C_1v80 mean_ps {carry_delay (zocarry tt_025C_1v80 [^)]*) mean_ps}
    rel carry_delay chain=zocarry,corner=tt_025C_1v80 energy_rise_fJ {carry_delay (zocarry tt_025C_1v80 [^)]*) energy_rise_fJ}
    rel stages chain=zocarry,corner=tt_025C_1v80,state=AB10,stage=1,carry=rise load_fF {stages (zocarry tt_025C_1v80 AB10) load_fF}
    abs stages chain=fahcon_fahcin,corner=tt_025C_1v80,state=AB10,stage=1,carry=rise delay_ps {stages (fahcon_fahcin tt_025C_1v80 AB10) delay_ps}
    abs stages chain=maj3_1,corner=tt_025C_1v80,state=AB10,stage=1,carry=rise load_fF {stages (maj3_1 tt_025C_1v80 AB10) load_fF}
    abs cell_ratio cell=zocarry__mfa_even_1,corner=tt_025C_1v80,state=AB10 ratio {cell_ratio (zocarry__mfa_even_1 tt_025C_1v80 AB10) ratio}
    abs cells cell=zocarry__mfa_even_1 area_um2 {cells (zocarry__mfa_even_1 [^)]*) area_um2}
    abs cells cell=zocarry__mfa_even_1 width_um {cells (zocarry__mfa_even_1 [^)]*) width_um}
}
proc zr_cmp_move {in out side kind table match col} {
    format {tclsh tcl/report/damage.tcl %s %s %s %s limit cmp:%s %s %s || exit 2} $in $out $table $match $kind $side $col
}
foreach {kind table match col fail} $::zr_cmp_bounds {
    foreach side {up down} {
        zt::check report.cmp_past_${col}_${kind}_$side fault [format {
            %s
            tclsh tcl/report/check.tcl compare reports/carry.md $ZC_RUN/carry.md > $ZC_RUN/out.log; rc=$?
            cat $ZC_RUN/out.log
            [ $rc = 1 ] || exit $rc
            grep -q '^FAIL %s: ' $ZC_RUN/out.log || { echo "not caught: %s"; exit 2; }
            grep -q ', 1 difference(s)$' $ZC_RUN/out.log || { echo "more than the moved figure differs"; exit 2; }
            exit 1
        } [zr_cmp_move reports/carry.md {$ZC_RUN/carry.md} $side $kind $table $match $col] $fail $fail]
    }
}
foreach side {up down} {
    set moves {}
    set n 0
    foreach {kind table match col fail} $::zr_cmp_bounds {
        if {$col eq "width_um"} continue
        lappend moves [zr_cmp_move "\$ZC_RUN/c$n.md" "\$ZC_RUN/c[incr n].md" in$side $kind $table $match $col]
    }
    zt::check report.cmp_inside_$side pass [format {
        cp reports/carry.md $ZC_RUN/c0.md
        %s
        tclsh tcl/report/check.tcl compare reports/carry.md $ZC_RUN/c%d.md
    } [join $moves "\n        "] $n]
}
