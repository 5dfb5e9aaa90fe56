# 00_kit -- the kit gate: the default kit is accepted; an unknown or missing kit is "nokit"
zt::check kit.default pass {tclsh tcl/kitcheck.tcl}
zt::check kit.unknown_is_nokit nokit {PDK=nokit tclsh tcl/kitcheck.tcl}
zt::check kit.missing_is_nokit nokit {PDK_ROOT=$ZC_RUN/empty tclsh tcl/kitcheck.tcl}
# make stops (non-zero) and says nokit: the check maps that to 3
zt::check kit.make_unknown_is_nokit nokit {
    out=$(make --no-print-directory PDK=nokit all 2>&1) && exit 0
    echo "$out"; grep -q '^nokit: ' <<<"$out" && exit 3 || exit 2
}
