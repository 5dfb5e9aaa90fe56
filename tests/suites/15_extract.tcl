# 15_extract -- the rc extraction's capacitance gate: the R+C netlist's total
# capacitance must agree with the C-only extraction within 2 % (so::cap_tol,
# tcl/signoff/common.tcl), run alone on two netlists by `extract.tcl check`.
# The gate has a relative limit only (no absolute floor: a cell's total is ~11 fF),
# so its bounds are relative: the rc netlist of `make extract` with every capacitor
# scaled just past 2 % (x1.021, x0.979) must fail, just inside (x1.019, x0.981) pass.
# Reads build/ext from `make extract`; a pair older than its layout is a stale build
# (exit 2), not a fault of the gate.
namespace eval zx {
    variable E zocarry__mfa_even_1
    # pair of CELL: shell variables C (c-only) and R (rc), both newer than the layout
    proc pair {cell} {
        format {D=${ZC_BUILD:-build}; C=$D/ext/%1$s/%1$s.c.spice; R=$D/ext/%1$s/%1$s.rc.spice
            for f in $C $R; do [ "$f" -nt $D/cells/%1$s.mag ] || { echo "stale or missing: $f (make extract)"; exit 2; }; done} $cell
    }
}

foreach c [zc::layouts] {
    zt::check extract.cap_agree.$c pass "[zx::pair $c]
        tclsh tcl/signoff/extract.tcl check \$C \$R"
}
foreach {name factor expect} {past_up 1.021 fault past_down 0.979 fault inside_up 1.019 pass inside_down 0.981 pass} {
    zt::check extract.cap_$name $expect [format {%s
        tclsh tests/cases/extract/scale_caps.tcl $R $ZC_RUN/rc.spice %s || exit 2
        tclsh tcl/signoff/extract.tcl check $C $ZC_RUN/rc.spice > $ZC_RUN/out.log; rc=$?
        cat $ZC_RUN/out.log
        [ $rc = 1 ] && { grep -q '^FAIL: rc total capacitance' $ZC_RUN/out.log || { echo "no FAIL line"; exit 2; }; }
        exit $rc} [zx::pair $zx::E] $factor]
}
