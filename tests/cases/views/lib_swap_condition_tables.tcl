# the tables of two conditional groups of one arc (states `when` and `other`) swapped
lib_swap_condition_tables $in $out $cell $pin $related $other
