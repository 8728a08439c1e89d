# A small Liberty reader for the tests: the file as a tree of groups.
#   lib_parse TEXT  -> list of nodes; a node is {group NAME ARGS CHILDREN} or {attr NAME VALUE}
proc lib_parse {txt} {
    regsub -all {/\*.*?\*/} $txt {} txt
    regsub -all {\\\n} $txt { } txt
    set pos 0
    return [lib__group_body $txt pos]
}
set lib__open [format %c 123]
set lib__close [format %c 125]
set lib__re_group "\\A(\[A-Za-z_\]\[\\w.\]*)\\s*\\((\[^)\]*)\\)\\s*(\[\\${lib__open};\])"
proc lib__group_body {txt posvar} {
    upvar $posvar pos
    set out {}
    set n [string length $txt]
    while {$pos < $n} {
        if {![regexp -start $pos -indices {\S} $txt m]} { set pos $n; break }
        set pos [lindex $m 0]
        if {[string index $txt $pos] eq $::lib__close} { incr pos; return $out }
        # name ( args ) { ... }   |   name : value ;   |   name ( args ) ;
        if {[regexp -indices {\A([A-Za-z_][\w.]*)\s*:\s*("(?:[^"\\]|\\.)*"|[^;]*?)\s*;} [string range $txt $pos end] all nm val]} {
            set name [string range $txt [expr {$pos+[lindex $nm 0]}] [expr {$pos+[lindex $nm 1]}]]
            set value [string range $txt [expr {$pos+[lindex $val 0]}] [expr {$pos+[lindex $val 1]}]]
            lappend out [list attr $name [string trim $value \"]]
            incr pos [expr {[lindex $all 1] + 1}]
        } elseif {[regexp -indices $::lib__re_group [string range $txt $pos end] all nm ar br]} {
            set s [string range $txt $pos end]
            set name [string range $s [lindex $nm 0] [lindex $nm 1]]
            set args [string trim [string range $s [lindex $ar 0] [lindex $ar 1]]]
            set brace [string range $s [lindex $br 0] [lindex $br 1]]
            incr pos [expr {[lindex $all 1] + 1}]
            if {$brace eq $::lib__open} {
                lappend out [list group $name $args [lib__group_body $txt pos]]
            } else {
                lappend out [list attr $name $args]
            }
        } else {
            error "liberty: cannot read near: [string range $txt $pos [expr {$pos+60}]]"
        }
    }
    return $out
}
# flatten to a list of {path value} with numbers kept as lists of numbers
proc lib_flat {nodes {path {}}} {
    set out {}
    set idx 0
    foreach nd $nodes {
        if {[lindex $nd 0] eq "group"} {
            lassign $nd - name args kids
            lappend out {*}[lib_flat $kids [concat $path [list "$name\($args\)#$idx"]]]
        } else {
            lassign $nd - name value
            lappend out [list [concat $path [list $name]] $value]
        }
        incr idx
    }
    return $out
}
# numbers of a value: "0.1, 0.2", "0.1, 0.2", ... -> {0.1 0.2 ...}
proc lib_numbers {value} {
    regexp -all -inline {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $value
}
# a timing table of pin PIN related to REL with timing_type TYPE: {index1 index2 values}
proc lib_table {nodes cell pin rel type table} {
    foreach c $nodes {
        if {[lindex $c 0] ne "group"} continue
        if {[lindex $c 1] eq "library"} { return [lib_table [lindex $c 3] $cell $pin $rel $type $table] }
        if {[lindex $c 1] ne "cell" || [lindex $c 2] ne $cell} continue
        foreach p [lindex $c 3] {
            if {[lindex $p 0] ne "group" || [lindex $p 1] ne "pin" || [lindex $p 2] ne $pin} continue
            foreach t [lindex $p 3] {
                if {[lindex $t 0] ne "group" || [lindex $t 1] ne "timing"} continue
                set a [dict create]
                foreach x [lindex $t 3] { if {[lindex $x 0] eq "attr"} { dict set a [lindex $x 1] [lindex $x 2] } }
                if {![dict exists $a timing_type]} { dict set a timing_type combinational }
                if {![dict exists $a related_pin] || [dict get $a related_pin] ne $rel || [dict get $a timing_type] ne $type} continue
                foreach x [lindex $t 3] {
                    if {[lindex $x 0] eq "group" && [lindex $x 1] eq $table} {
                        set d [dict create]
                        foreach y [lindex $x 3] { dict set d [lindex $y 1] [lib_numbers [lindex $y 2]] }
                        return [list [dict get $d index_1] [dict get $d index_2] [dict get $d values]]
                    }
                }
            }
        }
    }
    error "no $table of $cell/$pin related to $rel ($type)"
}
# the value of a 2-D table at (x, y), which must be index points
proc lib_at {tbl x y} {
    lassign $tbl i1 i2 vals
    set r -1; set c -1
    for {set k 0} {$k < [llength $i1]} {incr k} { if {abs([lindex $i1 $k]-$x) < 1e-9} { set r $k } }
    for {set k 0} {$k < [llength $i2]} {incr k} { if {abs([lindex $i2 $k]-$y) < 1e-9} { set c $k } }
    if {$r < 0 || $c < 0} { error "($x, $y) is not an index point" }
    return [lindex $vals [expr {$r * [llength $i2] + $c}]]
}
# write a tree from lib_parse back as Liberty text (comments are not kept).  Attributes
# written in the complex form name (args); are the ones below; a simple value is quoted
# unless it is a plain word or number.
set lib__complex {index_1 index_2 index_3 values capacitive_load_unit voltage_map library_features define}
proc lib_write {nodes {ind ""}} {
    set out ""
    foreach nd $nodes {
        if {[lindex $nd 0] eq "group"} {
            lassign $nd - name args kids
            append out "$ind$name ($args) \{\n[lib_write $kids "$ind  "]$ind\}\n"
        } elseif {[lindex $nd 1] in $::lib__complex} {
            lassign $nd - name value
            if {$name eq "values"} {
                set rows [regexp -all -inline {"[^"]*"} $value]
                if {[llength $rows] > 1} { set value " \\\n$ind  [join $rows ", \\\n$ind  "] \\\n$ind" }
            }
            append out "$ind$name ($value);\n"
        } else {
            lassign $nd - name value
            if {![regexp {^[A-Za-z0-9_.+-]+$} $value]} { set value "\"$value\"" }
            append out "$ind$name : $value;\n"
        }
    }
    return $out
}
