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
