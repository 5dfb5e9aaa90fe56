# the condition of the first conditional specify path removed: "if (...) (A -=> SUM)"
# becomes "(A -=> SUM)"
proc drop {m} { return "" }
text_edit $in $out {if \([^()]*\) (?=\()} drop
