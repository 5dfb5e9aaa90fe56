# tcl/liberty/liberty.tcl -- a small Liberty (.lib) reader, writer and table lookup.
# Plain Tcl 8.6, no packages.  Written for zocarry's view checks and report.
#
# Reading
#   set lib [liberty::read FILE]       parse a file; returns the node of its library group
#   set lib [liberty::parse TEXT]      the same from a string
#   liberty::free NODE                 forget a parsed tree
# Nodes (groups)
#   liberty::type NODE                 group type: library, cell, pin, timing, cell_rise ...
#   liberty::name NODE                 first group argument, unquoted ("" if none)
#   liberty::args NODE                 all group arguments, unquoted
#   liberty::groups NODE ?TYPE? ?NAME? child groups, optionally of one type / name
#   liberty::group NODE TYPE ?NAME?    exactly one child group (error if none or several)
#   liberty::parent NODE               enclosing group ("" for the library)
#   liberty::path NODE                 readable key path from the library, e.g.
#       cell(X)/pin(SUM)/timing[related_pin=A,timing_sense=non_unate]/cell_rise
# Attributes (simple "name : value;" and complex "name (a, b);")
#   liberty::attr NODE NAME ?DEFAULT?  simple attribute, unquoted (DEFAULT, or error, if absent)
#   liberty::has NODE NAME             1 if the simple or complex attribute is present
#   liberty::complex NODE NAME         arguments of a complex attribute, unquoted
#   liberty::attrs NODE                list of {NAME KIND VALUE}: KIND simple|complex, VALUE raw text
#   liberty::set_attr NODE NAME VALUE ?quote?   set (or add) a simple attribute
#   liberty::unset_attr NODE NAME      remove a simple attribute (error if absent)
# Convenience
#   liberty::cell LIB NAME ; liberty::pin CELL NAME
#   liberty::timings PIN ?RELATED? ?SENSE?     timing groups of an output pin
# Tables (NLDM lookup tables and power tables)
#   liberty::table NODE                dict: variable_1 variable_2 index_1 index_2 values
#                                      (values: list of rows, one row per index_1 entry;
#                                      axes from the group or, if absent, from its template)
#   liberty::set_values NODE ROWS      replace a table's values (list of rows)
#   liberty::lookup TABLE X ?Y?        interpolate as OpenSTA does: bilinear inside the grid,
#                                      linear extrapolation from the end segment outside it;
#                                      X on index_1, Y on index_2
#   liberty::lookup_at TABLE SLEW LOAD  the same, placing SLEW and LOAD on the axes by the
#                                      template's variable names (input_net_transition,
#                                      total_output_net_capacitance)
# Walking and writing
#   liberty::numbers NODE              every number below NODE as a flat list of
#                                      {KEY VALUE} (tables element by element)
#   liberty::write NODE ?FILE?         Liberty text of NODE (to FILE if given)
# Keys of unnamed groups (timing, internal_power, leakage_power) carry their identifying
# attributes (related_pin, timing_sense, timing_type, when, ...), so that two files can be
# compared group by group whatever the order.

namespace eval liberty {
    variable N          ;# N(id) -> dict {type args attrs groups parent}
    array set N {}
    variable next 0
    # attributes that tell unnamed sibling groups apart
    variable key_attrs {related_pin timing_sense timing_type when related_pg_pin sdf_cond}
}

proc liberty::read {file} {
    set f [open $file r]
    set text [::read $f]
    close $f
    return [parse $text]
}

proc liberty::parse {text} {
    variable N; variable next
    # comments and line continuations carry no data
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set toks [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^\s(){}:;,"]+|[(){}:;,]} $text]
    set n [llength $toks]
    set i 0
    set root ""
    set stack {}
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "\}"} {
            set stack [lrange $stack 0 end-1]
            incr i
            if {[lindex $toks $i] eq ";"} { incr i }
            continue
        }
        if {$t eq ";"} { incr i; continue }
        set word $t
        set nx [lindex $toks [expr {$i + 1}]]
        if {$nx eq ":"} {
            # simple attribute: one value token, optional ';'
            set val [lindex $toks [expr {$i + 2}]]
            incr i 3
            if {[lindex $toks $i] eq ";"} { incr i }
            set cur [lindex $stack end]
            if {$cur eq ""} { error "liberty: attribute $word outside any group" }
            dict lappend N($cur) attrs [list $word simple $val]
            continue
        }
        if {$nx ne "("} { error "liberty: unexpected '$nx' after '$word' (token $i)" }
        # argument list up to ')'
        set args {}
        set j [expr {$i + 2}]
        while {$j < $n && [set a [lindex $toks $j]] ne ")"} {
            if {$a ne ","} { lappend args $a }
            incr j
        }
        incr j
        if {[lindex $toks $j] eq "\{"} {
            set id [incr next]
            set parent [lindex $stack end]
            set N($id) [dict create type $word args $args attrs {} groups {} parent $parent]
            if {$parent eq ""} {
                if {$root ne ""} { error "liberty: more than one top-level group" }
                set root $id
            } else {
                dict lappend N($parent) groups $id
            }
            lappend stack $id
            set i [expr {$j + 1}]
        } else {
            set cur [lindex $stack end]
            if {$cur ne ""} { dict lappend N($cur) attrs [list $word complex $args] }
            set i $j
            if {[lindex $toks $i] eq ";"} { incr i }
        }
    }
    if {$root eq ""} { error "liberty: no group found" }
    if {[llength $stack]} { error "liberty: unbalanced braces ([llength $stack] group(s) left open)" }
    return $root
}

proc liberty::free {node} {
    variable N
    foreach g [dict get $N($node) groups] { free $g }
    unset N($node)
}

proc liberty::unquote {s} {
    if {[string index $s 0] eq "\"" && [string index $s end] eq "\""} {
        return [string range $s 1 end-1]
    }
    return $s
}

proc liberty::type {node} { variable N; dict get $N($node) type }
proc liberty::args {node} {
    variable N
    lmap a [dict get $N($node) args] { unquote $a }
}
proc liberty::name {node} { lindex [args $node] 0 }
proc liberty::parent {node} { variable N; dict get $N($node) parent }
proc liberty::attrs {node} { variable N; dict get $N($node) attrs }

proc liberty::groups {node {type ""} {name ""}} {
    variable N
    set out {}
    foreach g [dict get $N($node) groups] {
        if {$type ne "" && [type $g] ne $type} continue
        if {$name ne "" && [name $g] ne $name} continue
        lappend out $g
    }
    return $out
}

proc liberty::group {node type {name ""}} {
    set gs [groups $node $type $name]
    if {[llength $gs] != 1} {
        error "liberty: [llength $gs] groups $type($name) in [path $node], expected 1"
    }
    return [lindex $gs 0]
}

proc liberty::attr {node aname args} {
    foreach a [attrs $node] {
        lassign $a nm kind val
        if {$nm eq $aname && $kind eq "simple"} { return [unquote $val] }
    }
    if {[llength $args]} { return [lindex $args 0] }
    error "liberty: no attribute $aname in [path $node]"
}

proc liberty::has {node aname} {
    foreach a [attrs $node] { if {[lindex $a 0] eq $aname} { return 1 } }
    return 0
}

proc liberty::complex {node aname} {
    foreach a [attrs $node] {
        lassign $a nm kind val
        if {$nm eq $aname && $kind eq "complex"} { return [lmap v $val { unquote $v }] }
    }
    error "liberty: no complex attribute $aname in [path $node]"
}

proc liberty::set_attr {node aname value {quote 0}} {
    variable N
    set raw [expr {$quote ? "\"$value\"" : $value}]
    set out {}; set done 0
    foreach a [dict get $N($node) attrs] {
        if {!$done && [lindex $a 0] eq $aname && [lindex $a 1] eq "simple"} {
            lappend out [list $aname simple $raw]; set done 1
        } else { lappend out $a }
    }
    if {!$done} { lappend out [list $aname simple $raw] }
    dict set N($node) attrs $out
}

proc liberty::unset_attr {node aname} {
    variable N
    set out [lmap a [dict get $N($node) attrs] { if {[lindex $a 0] eq $aname && [lindex $a 1] eq "simple"} continue; set a }]
    if {[llength $out] == [llength [dict get $N($node) attrs]]} { error "liberty: no attribute $aname in [path $node]" }
    dict set N($node) attrs $out
}

# --- convenience -------------------------------------------------------------

proc liberty::cell {lib name} { group $lib cell $name }
proc liberty::pin {cell name} { group $cell pin $name }

proc liberty::timings {pin {related ""} {sense ""}} {
    set out {}
    foreach t [groups $pin timing] {
        if {$related ne "" && [attr $t related_pin ""] ne $related} continue
        if {$sense ne "" && [attr $t timing_sense ""] ne $sense} continue
        lappend out $t
    }
    return $out
}

# --- keys and paths ----------------------------------------------------------

# Key of one group among its siblings: type(args) plus identifying attributes.
proc liberty::key {node} {
    variable key_attrs
    set k [type $node]
    set a [args $node]
    if {[llength $a]} { append k ([join $a ,]) }
    set ids {}
    foreach an $key_attrs {
        set v [attr $node $an ""]
        if {$v ne ""} { lappend ids $an=$v }
    }
    if {[llength $ids]} { append k "\[[join $ids ,]\]" }
    return $k
}

proc liberty::path {node} {
    set parts {}
    while {$node ne "" && [parent $node] ne ""} {
        set parts [linsert $parts 0 [key $node]]
        set node [parent $node]
    }
    return [join $parts /]
}

# --- tables ------------------------------------------------------------------

proc liberty::numlist {s} {
    set out {}
    foreach v [split [string map {"\n" " " "\t" " "} $s] ", "] {
        if {$v ne ""} { lappend out [expr {double($v)}] }
    }
    return $out
}

# the template a table group names, searched from the library
proc liberty::template {node} {
    set tname [name $node]
    if {$tname eq "" || $tname eq "scalar"} { return "" }
    set lib $node
    while {[parent $lib] ne ""} { set lib [parent $lib] }
    foreach ttype {lu_table_template power_lut_template} {
        set t [groups $lib $ttype $tname]
        if {[llength $t]} { return [lindex $t 0] }
    }
    return ""
}

proc liberty::table {node} {
    set tpl [template $node]
    set tab [dict create variable_1 "" variable_2 "" index_1 {} index_2 {}]
    foreach v {variable_1 variable_2} {
        if {$tpl ne ""} { dict set tab $v [attr $tpl $v ""] }
    }
    foreach ix {index_1 index_2} {
        if {[has $node $ix]} {
            dict set tab $ix [numlist [join [complex $node $ix] ,]]
        } elseif {$tpl ne "" && [has $tpl $ix]} {
            dict set tab $ix [numlist [join [complex $tpl $ix] ,]]
        }
    }
    set rows [lmap r [complex $node values] { numlist $r }]
    # a 1-D table is written as one row
    if {[llength [dict get $tab index_2]] == 0 && [llength $rows] == 1} {
        set rows [lmap v [lindex $rows 0] { list $v }]
    }
    dict set tab values $rows
    return $tab
}

proc liberty::set_values {node rows} {
    variable N
    set raw [lmap r $rows { format {"%s"} [join [lmap v $r { format %.10f $v }] ", "] }]
    set out {}
    foreach a [dict get $N($node) attrs] {
        if {[lindex $a 0] eq "values"} { lappend out [list values complex $raw] } else { lappend out $a }
    }
    dict set N($node) attrs $out
}

# segment of AXIS used for X: the interval that holds it, the end one outside
proc liberty::segment {axis x} {
    set n [llength $axis]
    if {$n < 2} { return 0 }
    for {set i 0} {$i < $n - 2} {incr i} {
        if {$x < [lindex $axis [expr {$i + 1}]]} { return $i }
    }
    return [expr {$n - 2}]
}

proc liberty::lookup {tab x {y ""}} {
    set ax [dict get $tab index_1]
    set ay [dict get $tab index_2]
    set vals [dict get $tab values]
    if {[llength $ax] < 2} { set x 0.0; set ax {0.0} }
    if {$y eq "" || [llength $ay] < 2} {
        # 1-D (or a single column)
        if {[llength $ax] < 2} { return [lindex $vals 0 0] }
        set i [segment $ax $x]
        set x0 [lindex $ax $i]; set x1 [lindex $ax [expr {$i + 1}]]
        set v0 [lindex $vals $i 0]; set v1 [lindex $vals [expr {$i + 1}] 0]
        return [expr {$v0 + ($v1 - $v0) * ($x - $x0) / ($x1 - $x0)}]
    }
    set i [segment $ax $x]; set j [segment $ay $y]
    set x0 [lindex $ax $i]; set x1 [lindex $ax [expr {$i + 1}]]
    set y0 [lindex $ay $j]; set y1 [lindex $ay [expr {$j + 1}]]
    set tx [expr {($x - $x0) / ($x1 - $x0)}]
    set ty [expr {($y - $y0) / ($y1 - $y0)}]
    set v00 [lindex $vals $i $j];               set v01 [lindex $vals $i [expr {$j + 1}]]
    set v10 [lindex $vals [expr {$i + 1}] $j];  set v11 [lindex $vals [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $tx) * (1 - $ty) * $v00 + (1 - $tx) * $ty * $v01
                  + $tx * (1 - $ty) * $v10 + $tx * $ty * $v11}]
}

proc liberty::lookup_at {tab slew load} {
    set v1 [dict get $tab variable_1]
    set v2 [dict get $tab variable_2]
    if {[string match *capacitance* $v1] && ($v2 eq "" || [string match *transition* $v2])} {
        return [lookup $tab $load $slew]
    }
    return [lookup $tab $slew $load]
}

# --- walking -----------------------------------------------------------------

proc liberty::isnum {s} { string is double -strict $s }

proc liberty::numbers {node} {
    set out {}
    numbers_into $node "" out
    return $out
}

proc liberty::numbers_into {node prefix outVar} {
    upvar 1 $outVar out
    foreach a [attrs $node] {
        lassign $a nm kind val
        if {$kind eq "simple"} {
            set v [unquote $val]
            if {[isnum $v]} { lappend out [list $prefix$nm $v] }
        } elseif {$nm in {values index_1 index_2 index_3}} {
            set r 0
            foreach row $val {
                set c 0
                foreach v [numlist [unquote $row]] {
                    lappend out [list "$prefix$nm\[$r,$c\]" $v]
                    incr c
                }
                incr r
            }
        }
    }
    set seen [dict create]
    foreach g [groups $node] {
        set k [key $g]
        # identical keys (should not happen in a sane file) get an occurrence number
        if {[dict exists $seen $k]} {
            dict incr seen $k
            append k "#[dict get $seen $k]"
        } else { dict set seen $k 0 }
        numbers_into $g "$prefix$k/" out
    }
}

# --- writing -----------------------------------------------------------------

proc liberty::write {node {file ""}} {
    set text [write_group $node ""]
    if {$file eq ""} { return $text }
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    return $file
}

proc liberty::write_group {node indent} {
    variable N
    set s "$indent[type $node] ([join [dict get $N($node) args] {, }]) \{\n"
    set in2 "$indent    "
    foreach a [attrs $node] {
        lassign $a nm kind val
        if {$kind eq "simple"} {
            append s "$in2$nm : $val;\n"
        } else {
            append s "$in2$nm ([join $val ", \\\n$in2    "]);\n"
        }
    }
    foreach g [groups $node] { append s [write_group $g $in2] }
    append s "$indent\}\n"
    return $s
}
