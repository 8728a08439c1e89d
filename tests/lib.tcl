# Shared by the tests: paths, the library, verdict helpers.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl
set nfail 0
proc ok {msg} { puts "ok   $msg" }
proc bad {msg} { incr ::nfail; puts "FAIL $msg" }
proc finish {what} {
    if {$::nfail} { puts "FAIL $what: $::nfail failed"; exit 1 }
    puts "PASS $what"; exit 0
}
# run a command; return {rc output}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $rc $out]
}
proc lastline {s} { lindex [split [string trim $s] \n] end }
set CELLS [lib_cells]
# the cells whose Liberty is released; the others are pending, each on an UNMET.md row that
# names it (scripts/common.tcl pending_row), and a test that leaves one out says so
set RELEASED [released_cells]
# the table points the suite takes cell c through: all, or spec (MC(test_full_inputs))
proc test_points {c} {
    expr {[llength [dict get [cell_info $c] inputs]] <= $::MC(test_full_inputs) ? "all" : "spec"}
}
# how t2 characterises cell c (and so what t3 compares with the committed Liberty): the
# full run, or for a cell of more than MC(test_full_inputs) data inputs -points replay:
# every point of every table again, each on the member the committed record of worst
# members (lib/CELL_<corner>.worst) names (char/README.md, "-points replay")
proc test_char_points {c} { expr {[test_points $c] eq "all" ? "all" : "replay"} }
proc pending {c what} { puts "pending $c: $what (its Liberty waits for UNMET.md row [pending_row $c])" }
# a case file of tests/cases/: "# comment" lines, then a Tcl dict (one key and value a line)
proc read_case {f} {
    set s {}
    foreach l [split [read_file $f] \n] { if {![string match #* [string trim $l]]} { append s $l \n } }
    if {[catch {dict size $s}]} { error "$f is not a case file (a Tcl dict after # comments)" }
    return $s
}
# a scratch copy of the tree in DIR: the files git tracks plus the new ones it does not
# ignore (a tracked file deleted in the work tree is not there to copy)
proc scratch_tree {dir} {
    file delete -force $dir
    file mkdir $dir
    foreach f [split [exec git -C $::top ls-files -c -o --exclude-standard] \n] {
        if {![file isfile $::top/$f]} continue
        file mkdir [file dirname $dir/$f]
        file copy $::top/$f $dir/$f
    }
}

# the rows of a case table: tests/fixtures/WHAT/cases.tsv, then OWN (the project's own
# rows, when given), then ../shared/cases/WHAT/cases.tsv when it is there; a header line
# naming the columns, then one row a line (tab-separated; # lines and empty lines
# skipped); a row identical to one before it runs once
proc case_rows {what {own ""}} {
    global top
    set files [list $top/tests/fixtures/$what/cases.tsv]
    if {$own ne ""} { lappend files $own }
    set sh [file normalize $top/../shared/cases/$what/cases.tsv]
    if {[file exists $sh]} { lappend files $sh } else { puts "note: no $sh: the rows of tests/fixtures/$what/cases.tsv stand for it" }
    set rows {}
    foreach f $files {
        if {![file exists $f]} { bad "no case file $f"; continue }
        set lines [lsearch -all -inline -not -regexp [split [read_file $f] \n] {^\s*(#|$)}]
        set head [split [lindex $lines 0] \t]
        foreach l [lrange $lines 1 end] {
            set v [split $l \t]
            if {[llength $v] != [llength $head]} { bad "$f: a row of [llength $v] fields against [llength $head] columns: $l"; continue }
            set r {}
            foreach k $head x $v { dict set r $k $x }
            if {$r ni $rows} { lappend rows $r }
        }
    }
    return $rows
}
# one text edit: FROM replaced by TO in TEXT, when it occurs there exactly once.  Returns
# {count text line}: how often FROM occurs, the edited text (TEXT itself unless once) and
# the line (from 1) where the edit starts (0 unless once)
proc edit_once {text from to} {
    set n [regexp -all ***=$from $text]
    if {$n != 1} { return [list $n $text 0] }
    set k [string first $from $text]
    set line [llength [split [string range $text 0 $k] \n]]
    list 1 "[string range $text 0 [expr {$k - 1}]]$to[string range $text [expr {$k + [string length $from]}] end]" $line
}
