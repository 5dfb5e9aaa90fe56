# one timing group's timing_sense set to SENSE (with `when`: that conditional group)
lib_set_attr $in $out $cell $pin $related timing_sense $sense
