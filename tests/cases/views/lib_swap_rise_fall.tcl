# cell_rise and cell_fall swapped in one arc
lib_swap_tables $in $out $cell $pin $related cell_rise cell_fall
