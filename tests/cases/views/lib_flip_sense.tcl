# a timing_sense flipped (non_unate becomes positive_unate)
lib_flip_sense $in $out $cell $pin $related
