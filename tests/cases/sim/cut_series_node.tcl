# gate 3 damaged copy: one inner series node of the extracted netlist is cut (one device
# terminal moved onto a new floating node); the cell no longer computes its function
cut_series_node $in $out $cell
