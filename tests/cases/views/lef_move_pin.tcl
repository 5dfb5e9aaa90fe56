# a LEF with one pin's first RECT moved off its shape by DX DY um
lef_move_pin $in $out $macro $pin $dx $dy
