# tcl/block/dont_touch.tcl -- dont_touch on every instance of the masters in $DONT_TOUCH
# (OpenROAD, sourced by the flow's step hooks).  The flag lives in the odb and so
# holds through every later stage.
proc zc_block_dont_touch {on} {
    set masters [expr {[info exists ::env(DONT_TOUCH)] ? $::env(DONT_TOUCH) : {}}]
    set n 0
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] in $masters} {
            if {$on} { set_dont_touch [get_cells [$inst getName]] } else { unset_dont_touch [get_cells [$inst getName]] }
            incr n
        }
    }
    puts "zocarry: dont_touch [expr {$on ? {set} : {cleared}}] on $n instances of $masters"
}
