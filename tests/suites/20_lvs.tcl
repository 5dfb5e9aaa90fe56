# 20_lvs -- extraction and netgen LVS of our cells against their hand schematics, and
# damaged copies (made in $ZC_RUN from the built .mag, each verified to extract to a
# different netlist before LVS is asked) that LVS must reject.
namespace eval zso {
    variable E zocarry__mfa_even_1
    variable O zocarry__mfa_odd_1
    variable B {B=${ZC_BUILD:-$PWD/build}/cells}
    variable hd {H=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/mag}
}

# rc extraction: the R+C netlist's total capacitance agrees with the C-only one
foreach c [zc::layouts] {
    zt::check extract.$c.rc pass "$zso::B; tclsh tcl/signoff/extract.tcl rc \$B/$c.mag $c \$ZC_RUN"
}
# the ripple bench extracts kit cells with the same driver (from copies of their .mag)
zt::check extract.kit_fa_1.rc pass "$zso::hd; tclsh tcl/signoff/extract.tcl rc \$H/sky130_fd_sc_hd__fa_1.mag sky130_fd_sc_hd__fa_1 \$ZC_RUN"
zt::check extract.kit_fa_1.lvs pass "$zso::hd; tclsh tcl/signoff/lvs.tcl \$H/sky130_fd_sc_hd__fa_1.mag sky130_fd_sc_hd__fa_1 \$ZC_RUN"

foreach c [zc::layouts] {
    zt::check lvs.$c pass "$zso::B; tclsh tcl/signoff/lvs.tcl \$B/$c.mag $c \$ZC_RUN"
}
# the pin labels A and CI swapped: the mirror core treats them differently
zt::check lvs.$zso::E.swap_a_ci fault "$zso::B
    tclsh tests/cases/signoff/damage.tcl swap_labels \$B/$zso::E.mag \$ZC_RUN/dmg A CI -verify || exit 2
    tclsh tcl/signoff/lvs.tcl \$ZC_RUN/dmg/$zso::E.mag $zso::E \$ZC_RUN/lvs"
# the only poly contact of a gate node removed: an input pin's gate in the even
# cell, an inner gate node (no label on its li1) in the odd cell and the Manchester section
foreach {c which} [list $zso::E "" $zso::O inner zocarry__mcc4_1 inner] {
    zt::check lvs.$c.only_contact fault "$zso::B
        tclsh tests/cases/signoff/damage.tcl only_contact \$B/$c.mag \$ZC_RUN/dmg $which -verify || exit 2
        tclsh tcl/signoff/lvs.tcl \$ZC_RUN/dmg/$c.mag $c \$ZC_RUN/lvs"
}
# an inner node cut: the li1 strap joining its diffusion contacts erased
zt::check lvs.$zso::E.cut_strap fault "$zso::B
    tclsh tests/cases/signoff/damage.tcl cut_strap \$B/$zso::E.mag \$ZC_RUN/dmg -verify || exit 2
    tclsh tcl/signoff/lvs.tcl \$ZC_RUN/dmg/$zso::E.mag $zso::E \$ZC_RUN/lvs"

zt::check extract.nokit nokit "PDK=nokit tclsh tcl/signoff/extract.tcl rc x.mag x \$ZC_RUN"
zt::check lvs.nokit nokit "PDK=nokit tclsh tcl/signoff/lvs.tcl x.mag x \$ZC_RUN"
