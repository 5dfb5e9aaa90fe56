# tcl/block/drc_klayout.tcl -- the kit's KLayout deck (sky130A_mr.drc, FEOL + BEOL + off-grid)
# on a merged block GDS (gate 6).
#   tclsh tcl/block/drc_klayout.tcl ?GDS? ?OUTDIR?
# Defaults: the flow's 6_final.gds, $flow/signoff/klayout_drc.  The flow's GDS carries
# pins on datatype 16 only, so the deck runs on a copy with the pins also on datatype
# 20 (python/klayout/block_pins.py).  Zero items are required.
# Exit 0 clean, 1 violations, 2 tool error, 3 nokit.
source [file join [file dirname [info script]] common.tcl]
zc::require_kit
lassign $argv gds out
if {$gds eq ""} { set gds $zb::results/6_final.gds }
if {$out eq ""} { set out [file join $zb::signoff klayout_drc] }
set deck [zc::kit libs.tech klayout drc ${zc::pdk}_mr.drc]
zb::need $gds $deck
set gds [file normalize $gds]; set out [file normalize $out]
file mkdir $out
set python [zb::env_or PYTHON_EXE python3]
set threads [zb::env_or ZC_DRC_THREADS 1]
set pins [file join $out $zb::design.pins.gds]
set lyrdb [file join $out $zb::design.lyrdb]
file delete $lyrdb
set t0 [clock milliseconds]
if {[catch {exec $python [file join $zc::root python klayout block_pins.py] $gds $pins 2>@1} msg]} {
    puts stderr "error: pin copy failed: $msg"
    exit $zc::EXIT_FAULT
}
puts $msg
if {[catch {exec klayout -b -zz -r $deck -rd input=$pins -rd top_cell=$zb::design -rd report=$lyrdb \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=$threads > $out/klayout.log 2>@1} err] \
        || ![file exists $lyrdb]} {
    puts stderr "error: klayout failed ($err), see $out/klayout.log"
    exit $zc::EXIT_FAULT
}
# count items per rule (category) of the report database
set db [zb::slurp $lyrdb]
set n 0
set rules {}
foreach {- cat} [regexp -all -inline {<item>\s*(?:<tags/>|<tags>[^<]*</tags>)\s*<category>'?([^<']*)'?</category>} $db] {
    dict incr rules $cat; incr n
}
set items [regexp -all {<item>} $db]
if {$items != $n} { puts stderr "error: $items items but $n categories read from $lyrdb"; exit $zc::EXIT_FAULT }
puts "klayout drc: [file tail $gds] top $zb::design: $n items ([expr {([clock milliseconds] - $t0) / 1000.0}] s)"
dict for {r c} $rules { puts "  $c x $r" }
if {$n > 0} { puts "FAIL: KLayout DRC"; exit 1 }
puts "PASS: KLayout DRC clean"
exit 0
