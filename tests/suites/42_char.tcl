# 42_char -- the committed characterization results (cells/<cell>/<cell>__{maxcap,<corner>}.char.tcl)
# that `make views` copies instead of re-simulating (tcl/char/reuse.tcl): each is current,
# i.e. its `sources` hash is that of the files it was made from (zc::char::sources_files),
# and an edit of any of those files, or a copied file of another hash, is refused.
namespace eval zch {
    variable corners {maxcap tt_025C_1v80 ss_100C_1v60}
    # a scratch copy of what the hash reads, in which a test edits one file
    variable tree {mkdir -p $ZC_RUN/tree/cells && cp -r tcl spec $ZC_RUN/tree/ && cp -r cells/CELL $ZC_RUN/tree/cells/ || exit 2}
}
set zch::reuse [exec tclsh << "source [file join $zc::root tcl char charlib.tcl]; puts \[zc::char::reuse_cells\]"]
set n [expr {[llength $zch::reuse] * [llength $zch::corners]}]
# every committed file of every reuse cell is current: one "reuses" line each
set cmd ""
foreach c $zch::reuse {
    foreach k $zch::corners {
        append cmd "tclsh tcl/char/reuse.tcl $c cells/$c/${c}__$k.char.tcl \$ZC_RUN/$c.$k.tcl >> \$ZC_RUN/out.log || { cat \$ZC_RUN/out.log; exit 1; }\n"
    }
}
zt::check char.committed_current pass "$cmd
    cat \$ZC_RUN/out.log
    \[ \$(grep -c ' reuses cells/' \$ZC_RUN/out.log) = $n \] || { echo 'not $n committed files'; exit 2; }"

set c zocarry__mcc4_1
set f cells/$c/${c}__tt_025C_1v80.char.tcl
set tree [string map [list CELL $c] $zch::tree]
# a committed file whose hash is not the current one (as after an unrefreshed edit)
zt::check char.stale_sources fault "
    sed -E 's/^sources \[0-9a-f\]+\$/sources 0000000000000000000000000000000000000000/' $f > \$ZC_RUN/stale.tcl
    ! cmp -s $f \$ZC_RUN/stale.tcl || exit 2
    tclsh tcl/char/reuse.tcl $c \$ZC_RUN/stale.tcl \$ZC_RUN/out.tcl 2> \$ZC_RUN/err.log; rc=\$?; cat \$ZC_RUN/err.log
    \[ \$rc = 1 \] || exit \$rc
    \[ ! -e \$ZC_RUN/out.tcl \] || { echo 'a stale file was copied'; exit 2; }
    grep -q 'are stale (sources 0000000000000000000000000000000000000000, now ' \$ZC_RUN/err.log || exit 2
    exit 1"
# the layout script edited (one line added): the committed results no longer describe it
zt::check char.layout_edit_stale fault "$tree
    echo '# edited' >> \$ZC_RUN/tree/cells/$c/layout.tcl
    tclsh \$ZC_RUN/tree/tcl/char/reuse.tcl $c \$ZC_RUN/tree/$f \$ZC_RUN/out.tcl 2> \$ZC_RUN/err.log; rc=\$?; cat \$ZC_RUN/err.log
    \[ \$rc = 1 \] || exit \$rc
    grep -q 'are stale' \$ZC_RUN/err.log || exit 2
    exit 1"
# the cell's description changed where characterization reads it (CI_N's max_transition)
zt::check char.cell_edit_stale fault "$tree
    sed -i 's/^pins {CI_N {max_transition 0.75}}/pins {CI_N {max_transition 0.8}}/' \$ZC_RUN/tree/cells/$c/cell.tcl
    ! cmp -s cells/$c/cell.tcl \$ZC_RUN/tree/cells/$c/cell.tcl || exit 2
    tclsh \$ZC_RUN/tree/tcl/char/reuse.tcl $c \$ZC_RUN/tree/$f \$ZC_RUN/out.tcl 2> \$ZC_RUN/err.log; rc=\$?; cat \$ZC_RUN/err.log
    \[ \$rc = 1 \] || exit \$rc
    grep -q 'are stale' \$ZC_RUN/err.log || exit 2
    exit 1"
# ... but not where it is the independent bench's (its `bench` entry, never read by the
# characterization): the results stay current
zt::check char.bench_edit_current pass "$tree
    sed -i 's/^    keep_max 2\$/    keep_max 3/' \$ZC_RUN/tree/cells/$c/cell.tcl
    ! cmp -s cells/$c/cell.tcl \$ZC_RUN/tree/cells/$c/cell.tcl || exit 2
    tclsh \$ZC_RUN/tree/tcl/char/reuse.tcl $c \$ZC_RUN/tree/$f \$ZC_RUN/out.tcl || exit 1
    test -s \$ZC_RUN/out.tcl"
