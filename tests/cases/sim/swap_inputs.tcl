# gate 3 damaged copy: two input pins swapped where that changes the function
# (odd cell: A and CIN; CIN is inverted inside, A is not)
swap_ports $in $out $cell $p1 $p2
