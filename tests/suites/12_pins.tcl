# 12_pins -- signal pins on li1 where a router lands an mcon clear of the cell's own met1
# (the user's ask): tcl/check/li1access.py on the layout.  The Manchester section was
# drawn for it; the mirror pair's A and B lie under its met1 buses until issue 12
# re-pins it (the li1_pins row of UNMET.md), so it is not checked here yet.
namespace eval zpin {
    variable B {B=${ZC_BUILD:-$PWD/build}/cells}
    variable py {PY=${PYTHON_EXE:-python3}}
}
zt::check pins.zocarry__mcc4_1.li1_access pass "$zpin::B; $zpin::py
    \$PY tcl/check/li1access.py \$B/zocarry__mcc4_1.gds > \$ZC_RUN/out.log; rc=\$?
    cat \$ZC_RUN/out.log; \[ \$rc = 0 \] || exit \$rc
    grep -q '^li1access: 13 pin(s) checked, 0 without' \$ZC_RUN/out.log || { echo 'not every pin checked'; exit 2; }"
# met1 over the whole li1 of CO in a copy: CO, and no other pin, has no site
zt::check pins.zocarry__mcc4_1.met1_over_pin fault "$zpin::B; $zpin::py
    \$PY tests/cases/signoff/met1_over_pin.py \$B/zocarry__mcc4_1.gds CO \$ZC_RUN/dmg.gds || exit 2
    \$PY tcl/check/li1access.py \$ZC_RUN/dmg.gds > \$ZC_RUN/out.log; rc=\$?
    cat \$ZC_RUN/out.log; \[ \$rc = 1 \] || exit \$rc
    grep -q '^FAULT: zocarry__mcc4_1/CO: no mcon site' \$ZC_RUN/out.log || { echo 'CO not caught'; exit 2; }
    \[ \$(grep -c '^FAULT' \$ZC_RUN/out.log) = 1 \] || { echo 'more than the planted fault'; exit 2; }
    exit 1"
# a layout without any signal pin (the kit's tap cell under a scratch name) fails
zt::check pins.no_pin fault "$zpin::py
    K=\${PDK_ROOT:-/opt/pdk}/\${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
    \$PY tests/cases/signoff/kit_copy_gds.py \$K sky130_fd_sc_hd__tapvpwrvgnd_1 scratch \$ZC_RUN/tap.gds || exit 2
    \$PY tcl/check/li1access.py \$ZC_RUN/tap.gds > \$ZC_RUN/out.log; rc=\$?
    cat \$ZC_RUN/out.log; \[ \$rc = 1 \] || exit \$rc
    grep -q 'no signal pin label on li1' \$ZC_RUN/out.log || exit 2
    exit 1"
