# a conditional timing group (the state `when`) loses its when and sdf_cond
lib_drop_condition $in $out $cell $pin $related
