# PRE_PDN_TCL hook: global_connect skips dont_touch instances, so clear the flag for the PDN
source [file join [file dirname [info script]] dont_touch.tcl]
zc_block_dont_touch 0
