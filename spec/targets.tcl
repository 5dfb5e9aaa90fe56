# spec/targets.tcl -- the figures the ripple-chain report is judged by (issue 2)
namespace eval zc {
    variable targets {
        ratio_min 0.95  ratio_max 1.05
        delay_vs_fa1 0.5  delay_vs_fahc_pair 0.5
        area_vs_fa1 1.0
        bench_slew_ns 0.050 stages 4
    }
}
