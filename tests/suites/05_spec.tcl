# 05_spec -- the block's SDC, derates, limits, corner/RC pairs and flow settings are
# issue 2's (tests/cases/issue2_spec.tcl, typed from the issue); damaged copies must differ.
zt::check spec.issue2 pass {tclsh tcl/block/spec_check.tcl}
# one value changed in a copy of the SDC: period 4.0 -> 4.1
zt::check spec.issue2_period_changed fault {
    sed 's/-period 4\.0 /-period 4.1 /' blocks/rca4/constraint.sdc > $ZC_RUN/constraint.sdc
    ! cmp -s blocks/rca4/constraint.sdc $ZC_RUN/constraint.sdc || exit 2
    tclsh tcl/block/spec_check.tcl -sdc $ZC_RUN/constraint.sdc
}
# the ss corner's supply changed in a copy of the corner table (1.60 V -> 1.62 V)
zt::check spec.issue2_vdd_changed fault {
    sed 's/models ss vdd 1\.60 /models ss vdd 1.62 /' spec/corners.tcl > $ZC_RUN/corners.tcl
    ! cmp -s spec/corners.tcl $ZC_RUN/corners.tcl || exit 2
    tclsh tcl/block/spec_check.tcl -corners $ZC_RUN/corners.tcl
}
# the RC rule files of the two corners swapped in a copy of the corner table
zt::check spec.issue2_rc_swapped fault {
    sed -e 's/nom\.calibre/@RC@/; s/max\.calibre/nom.calibre/; s/@RC@/max.calibre/' spec/corners.tcl > $ZC_RUN/corners.tcl
    ! cmp -s spec/corners.tcl $ZC_RUN/corners.tcl || exit 2
    tclsh tcl/block/spec_check.tcl -corners $ZC_RUN/corners.tcl
}
# the carry report's targets (spec/targets.tcl) are issue 5's; a copy with one changed
# (the pair's upper bound 1.03 -> 1.04) must differ
zt::check spec.issue5_targets pass {tclsh tcl/report/targets_check.tcl}
zt::check spec.issue5_target_changed fault {
    sed 's/pair_ratio_max 1\.03$/pair_ratio_max 1.04/' spec/targets.tcl > $ZC_RUN/targets.tcl
    ! cmp -s spec/targets.tcl $ZC_RUN/targets.tcl || exit 2
    tclsh tcl/report/targets_check.tcl -targets $ZC_RUN/targets.tcl > $ZC_RUN/out.log; rc=$?
    cat $ZC_RUN/out.log; [ $rc = 1 ] || exit $rc
    grep -q '^DIFF pair_ratio_max' $ZC_RUN/out.log || exit 2
    exit 1
}
# the Manchester section's targets are issue 7's (tests/cases/issue7_targets.tcl); a copy
# with one changed (the bound against the fahcon_1/fahcin_1 pair 0.80 -> 0.85) must differ
zt::check spec.issue7_targets pass {tclsh tcl/report/targets_check.tcl -spec tests/cases/issue7_targets.tcl}
zt::check spec.issue7_target_changed fault {
    sed 's/section_vs_fahc_pair 0\.80$/section_vs_fahc_pair 0.85/' spec/targets.tcl > $ZC_RUN/targets.tcl
    ! cmp -s spec/targets.tcl $ZC_RUN/targets.tcl || exit 2
    tclsh tcl/report/targets_check.tcl -targets $ZC_RUN/targets.tcl -spec tests/cases/issue7_targets.tcl > $ZC_RUN/out.log; rc=$?
    cat $ZC_RUN/out.log; [ $rc = 1 ] || exit $rc
    grep -q '^DIFF section_vs_fahc_pair' $ZC_RUN/out.log || exit 2
    exit 1
}
