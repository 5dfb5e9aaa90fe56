# PRE_FLOORPLAN_TCL / POST_PDN_TCL hook: keep our adders from the resizer
source [file join [file dirname [info script]] dont_touch.tcl]
zc_block_dont_touch 1
