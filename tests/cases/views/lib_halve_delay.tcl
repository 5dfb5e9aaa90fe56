# one delay table halved (cell_rise of an arc the independent bench checks)
lib_edit_table $in $out $cell $pin $related cell_rise scale 0.5
