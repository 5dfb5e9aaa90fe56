# 10_drc -- Magic and KLayout DRC of our cells between taps and in abutment arrays,
# and damaged copies (made in $ZC_RUN from the built .mag) that each engine must catch.
namespace eval zso {
    variable E zocarry__mfa_even_1
    variable O zocarry__mfa_odd_1
    # bash: the build folder's cells
    variable B {B=${ZC_BUILD:-$PWD/build}/cells}
}
# bash that runs CMD and passes on a fault (exit 1) only if its output matches the
# extended regexp RULE: a damaged copy must be caught for the damage, not for another reason
proc zso::caught {cmd rule} {
    return "out=\$($cmd 2>&1); rc=\$?; echo \"\$out\"
    \[ \$rc -eq 1 \] || exit \$rc
    grep -Eq -- '$rule' <<<\"\$out\" || { echo 'fault found, but not $rule'; exit 2; }
    exit 1"
}

# every cell with a layout (zc::layouts), between taps and in the abutment array
zt::check drc.magic.cells pass "$zso::B; tclsh tcl/signoff/drc_magic.tcl \$ZC_RUN [join [lmap c [zc::layouts] {string cat {$B/} $c .mag}]]"
zt::check drc.klayout.cells pass "$zso::B; tclsh tcl/signoff/drc_klayout.tcl \$ZC_RUN [join [lmap c [zc::layouts] {string cat {$B/} $c .gds}]]"
# control: the copy + Magic GDS path the damaged copies take adds no finding by itself
zt::check drc.klayout.copy_path_clean pass "$zso::B
    tclsh tests/cases/signoff/damage.tcl none \$B/$zso::E.mag \$ZC_RUN/dmg -gds || exit 2
    cp \$B/$zso::O.mag \$B/$zso::O.gds \$ZC_RUN/dmg/
    tclsh tcl/signoff/drc_klayout.tcl \$ZC_RUN \$ZC_RUN/dmg/$zso::E.gds \$ZC_RUN/dmg/$zso::O.gds"

# li1 painted 0.12 um from the li1 of SUM (li.3: 0.17 um)
zt::check drc.magic.li_spacing.$zso::E fault "$zso::B
    tclsh tests/cases/signoff/damage.tcl li_near \$B/$zso::E.mag \$ZC_RUN/dmg SUM || exit 2
    [zso::caught "tclsh tcl/signoff/drc_magic.tcl \$ZC_RUN \$ZC_RUN/dmg/$zso::E.mag \$B/$zso::O.mag" {\(li\.3\)}]"
zt::check drc.klayout.li_spacing.$zso::E fault "$zso::B
    tclsh tests/cases/signoff/damage.tcl li_near \$B/$zso::E.mag \$ZC_RUN/dmg SUM -gds || exit 2
    cp \$B/$zso::O.mag \$B/$zso::O.gds \$ZC_RUN/dmg/
    [zso::caught "tclsh tcl/signoff/drc_klayout.tcl \$ZC_RUN \$ZC_RUN/dmg/$zso::E.gds \$ZC_RUN/dmg/$zso::O.gds" {^  li\.3 in }]"

# met1 0.05 um inside the cell edge: clean between taps, 0.10 um from its mirror
# image where two copies abut (met1.2: 0.14 um); only the array may find it
zt::check drc.magic.abutment_spacing.$zso::O fault "$zso::B
    tclsh tests/cases/signoff/damage.tcl edge_met1 \$B/$zso::O.mag \$ZC_RUN/dmg || exit 2
    out=\$(tclsh tcl/signoff/drc_magic.tcl \$ZC_RUN/alone \$ZC_RUN/dmg/$zso::O.mag 2>&1); echo \"\$out\"
    grep -Eq '^  single_$zso::O +0 errors' <<<\"\$out\" || { echo 'the damage is not abutment-only'; exit 2; }
    [zso::caught "tclsh tcl/signoff/drc_magic.tcl \$ZC_RUN \$B/$zso::E.mag \$ZC_RUN/dmg/$zso::O.mag" {\(met1\.2\)}]"
zt::check drc.klayout.abutment_spacing.$zso::O fault "$zso::B
    tclsh tests/cases/signoff/damage.tcl edge_met1 \$B/$zso::O.mag \$ZC_RUN/dmg -gds || exit 2
    cp \$B/$zso::E.mag \$B/$zso::E.gds \$ZC_RUN/dmg/
    [zso::caught "tclsh tcl/signoff/drc_klayout.tcl \$ZC_RUN \$ZC_RUN/dmg/$zso::E.gds \$ZC_RUN/dmg/$zso::O.gds" {^  m1\.2 in drc_all \(drc_array\)}]"

# the Manchester section: li1 painted 0.12 um from the li1 of CO (li.3), caught by each engine
zt::check drc.magic.li_spacing.zocarry__mcc4_1 fault "$zso::B
    tclsh tests/cases/signoff/damage.tcl li_near \$B/zocarry__mcc4_1.mag \$ZC_RUN/dmg CO || exit 2
    [zso::caught "tclsh tcl/signoff/drc_magic.tcl \$ZC_RUN \$ZC_RUN/dmg/zocarry__mcc4_1.mag" {\(li\.3\)}]"
zt::check drc.klayout.li_spacing.zocarry__mcc4_1 fault "$zso::B
    tclsh tests/cases/signoff/damage.tcl li_near \$B/zocarry__mcc4_1.mag \$ZC_RUN/dmg CO -gds || exit 2
    [zso::caught "tclsh tcl/signoff/drc_klayout.tcl \$ZC_RUN \$ZC_RUN/dmg/zocarry__mcc4_1.gds" {^  li\.3 in }]"

zt::check drc.magic.nokit nokit "PDK=nokit tclsh tcl/signoff/drc_magic.tcl \$ZC_RUN x.mag"
zt::check drc.klayout.nokit nokit "PDK=nokit tclsh tcl/signoff/drc_klayout.tcl \$ZC_RUN x.gds"
