# spec/targets.tcl -- the figures the ripple-chain report is judged by (issue 5, from
# the physics of ../shared/notes/sizing-facts.md: no single sizing holds one cell's
# rise/fall within +-5 % at both corners, so the tight window is on the pair a
# ripple sees, the wide one on each cell in each data state).
#   pair_ratio_*   carry rise / carry fall over an even+odd pair, tt and ss
#   cell_ratio_*   each cell's own carry output rise/fall, tt and ss, every data
#                  state that propagates
#   delay_vs_*     settled mean per-bit carry delay at tt, at most this times the
#                  kit chain's (same run)
#   area_vs_fa1    area of each mirror cell, at most this times fa_1's
#   section_vs_*   the Manchester section's settled carry-in to carry-out mean at
#                  tt (issue 7), at most this times four settled stages of the kit
#                  chain (4 x its settled per-bit mean, same run)
#   section_ratio_*  the section's carry-out rise/fall (CI_N -> CO), tt and ss
#   stages         measured stages of every chain (plus one load stage)
#   settled_from   first stage that counts: the means run over stages
#                  settled_from .. stages (stages 1-2 shape the ideal ramp)
namespace eval zc {
    variable targets {
        pair_ratio_min 0.97  pair_ratio_max 1.03
        cell_ratio_min 0.90  cell_ratio_max 1.10
        delay_vs_fa1 0.40  delay_vs_fahc_pair 0.85
        area_vs_fa1 1.25
        section_vs_fa1 0.40  section_vs_fahc_pair 0.80
        section_ratio_min 0.90  section_ratio_max 1.10
        bench_slew_ns 0.050 stages 6 settled_from 3
    }
}
