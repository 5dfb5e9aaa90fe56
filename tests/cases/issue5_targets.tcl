# tests/cases/issue5_targets.tcl -- the carry targets as issue 5 states them, typed from
# the issue (not read from the project's files).  tcl/report/targets_check.tcl compares
# spec/targets.tcl against these values.
namespace eval issue5 {
    variable targets {
        pair_ratio_min      0.97
        pair_ratio_max      1.03
        cell_ratio_min      0.90
        cell_ratio_max      1.10
        delay_vs_fa1        0.40
        delay_vs_fahc_pair  0.85
        area_vs_fa1         1.25
        stages              6
        settled_from        3
    }
}
