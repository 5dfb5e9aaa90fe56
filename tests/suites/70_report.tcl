# 70_report -- the carry report (issue 2): regenerated equal to the committed one,
# every figure cross-checked, damaged copies caught, UNMET.md exactly the missed targets.
# Reads build/report from `make report` (extractions, figures, and the cross-check's
# waveforms, reused when a report asks for the same benches).  A damaged copy must
# fail on the damaged figure itself (grep), not on something else.
set ::zr_xc {tclsh tcl/report/crosscheck.tcl -cache ${ZC_BUILD:-build}/report/crosscheck -work $ZC_RUN/xc}

# a fresh bench run (own extraction and decks in $ZC_RUN) reproduces the committed report
zt::check report.regenerated_equal pass {
    tclsh tcl/report/bench.tcl -work $ZC_RUN/bench -o $ZC_RUN/figures.tcl || exit 2
    tclsh tcl/report/write.tcl $ZC_RUN/figures.tcl $ZC_RUN/carry.md $ZC_RUN/UNMET.md || exit 2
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
    {{zocarry__mfa_odd_1 [^ ]* output rise} {zocarry__mfa_odd_1 [^ ]* output fall}}}

# UNMET.md lists exactly the targets that the figures of `make report` miss
zt::check report.unmet_exact pass {
    tclsh tcl/report/write.tcl ${ZC_BUILD:-build}/report/figures.tcl $ZC_RUN/carry.md $ZC_RUN/UNMET.md || exit 2
    tclsh tcl/report/check.tcl unmet $ZC_RUN/carry.md UNMET.md || exit 1
    tclsh tcl/report/check.tcl unmet reports/carry.md UNMET.md
}
zt::check report.unmet_row_dropped fault {
    tclsh tcl/report/damage.tcl UNMET.md $ZC_RUN/UNMET.md unmet drop || exit 2
    tclsh tcl/report/check.tcl unmet reports/carry.md $ZC_RUN/UNMET.md
}
zt::check report.unmet_row_added fault {
    tclsh tcl/report/damage.tcl UNMET.md $ZC_RUN/UNMET.md unmet add || exit 2
    tclsh tcl/report/check.tcl unmet reports/carry.md $ZC_RUN/UNMET.md
}
# a ratio moved just across its target (in the report) must change what UNMET.md must list
zt::check report.unmet_ratio_crossed fault {
    tclsh tcl/report/damage.tcl reports/carry.md $ZC_RUN/carry.md cell_ratio cell=zocarry__mfa_even_1,corner=tt_025C_1v80 cross ratio || exit 2
    tclsh tcl/report/check.tcl unmet $ZC_RUN/carry.md UNMET.md
}
