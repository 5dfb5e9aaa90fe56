# gate 4.2 boundary case: one table entry of the real file changed by $kind $amount
# (rel: factor on a value where 1 % > 0.5 ps; abs: ns added where 0.5 ps > 1 %)
lib_bump $in $out $kind $amount
