# 50_xor -- none of our cells may be a kit cell (diff, poly, li1, met1 XOR against
# every cell of sky130_fd_sc_hd.gds, as drawn and mirrored); a kit cell renamed as
# ours in a scratch GDS in $ZC_RUN must be caught.
namespace eval zso {
    variable E zocarry__mfa_even_1
    variable O zocarry__mfa_odd_1
    variable B {B=${ZC_BUILD:-$PWD/build}/cells}
    variable kitgds {K=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds}
    variable py {PY=${PYTHON_EXE:-python3}}
}
zt::check xor.cells pass "$zso::B; tclsh tcl/signoff/xor_kit.tcl \$ZC_RUN [join [lmap c [zc::layouts] {string cat {$B/} $c .gds}]]"
zt::check xor.kit_copy fault "$zso::B; $zso::kitgds; $zso::py
    \$PY tests/cases/signoff/kit_copy_gds.py \$K sky130_fd_sc_hd__fa_1 $zso::E \$ZC_RUN/$zso::E.gds || exit 2
    tclsh tcl/signoff/xor_kit.tcl \$ZC_RUN \$ZC_RUN/$zso::E.gds \$B/$zso::O.gds"
zt::check xor.kit_copy_mirrored fault "$zso::B; $zso::kitgds; $zso::py
    \$PY tests/cases/signoff/kit_copy_gds.py \$K sky130_fd_sc_hd__maj3_1 $zso::O \$ZC_RUN/$zso::O.gds mirror || exit 2
    tclsh tcl/signoff/xor_kit.tcl \$ZC_RUN \$B/$zso::E.gds \$ZC_RUN/$zso::O.gds"
zt::check xor.nokit nokit "PDK=nokit tclsh tcl/signoff/xor_kit.tcl \$ZC_RUN x.gds"
