# tests/cases/issue7_targets.tcl -- the Manchester section's targets as issue 7 states them,
# typed from the issue (not read from the project's files): "carry-in to carry-out mean at
# tt at most 0.40 x four fa_1 stages and at most 0.80 x four fahcon_1/fahcin_1 stages; its
# rise/fall 0.90-1.10 at tt and ss".  tcl/report/targets_check.tcl -spec compares
# spec/targets.tcl against these values.
namespace eval issue7 {
    variable targets {
        section_vs_fa1        0.40
        section_vs_fahc_pair  0.80
        section_ratio_min     0.90
        section_ratio_max     1.10
    }
}
