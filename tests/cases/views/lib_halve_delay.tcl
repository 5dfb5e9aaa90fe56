# one delay table halved (the arc the independent bench checks)
lib_edit_table $in $out $cell $pin $related cell_rise scale 0.5
