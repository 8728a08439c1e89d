# Test 6: planted faults, each made on a copy by this script; each must make the check that
# should catch it FAIL.  A fault that passes fails the run.
#   m1space  Metal1 spacing below the rule           -> kit DRC
#   contact  the only contact of a node removed      -> LVS
#   inner    the series node between A and B cut     -> LVS and post-extraction function
#   lefpin   a LEF pin moved off its shape           -> LEF-versus-GDS pin check
#   libhalf  a Liberty delay halved                  -> Liberty re-simulation check
#   lvs cases  a width and a keeper length off by a property only, a device missing, A and
#              B swapped (tests/cases/lvs/) -> LVS; the good netlists (X- and M-form) pass
source [file join [file dirname [info script]] lib.tcl]
cd $top
set c [lindex $CELLS 0]
source $top/tests/cases/faults/$c.tcl
set base $top/run/faults
file delete -force $base
file mkdir $base
set rc_magic $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

proc caught {what check rc out} {
    if {$rc == 0} { bad "$what passed $check: [lastline $out]" } else { ok "$what caught by $check: [lastline $out]" }
}
# a copy of the cell's .mag with one box erased, and its views (Magic's own DRC gate off:
# the check under test must be the one that catches the fault)
proc mag_fault {name} {
    global c base top rc_magic FAULT env
    set d $base/$name
    file mkdir $d/mag $d/views
    file copy $top/cells/$c.mag $d/mag/$c.mag
    lassign [run env FAULT_DIR=$d/mag CELL=$c FAULT_BOX=$FAULT($name) \
        magic -dnull -noconsole -rcfile $rc_magic $top/tests/fault_mag.tcl] rc out
    if {![regexp {fault: erased} $out]} { bad "$name: could not plant the fault: [lastline $out]"; return "" }
    lassign [run env MAGDIR=$d/mag MC_FAULT_NO_MAGIC_DRC=1 CELL=$c RUNDIR=$d/views TOP=$top \
        magic -dnull -noconsole -rcfile $rc_magic $top/scripts/views.tcl] rc out
    if {![regexp "views: $c done" $out]} { bad "$name: no views of the faulty copy: [lastline $out]"; return "" }
    if {[file size $d/mag/$c.mag] == [file size $top/cells/$c.mag] && [read_file $d/mag/$c.mag] eq [read_file $top/cells/$c.mag]} {
        bad "$name: the copy is unchanged"; return ""
    }
    return $d/views
}

# m1space -> DRC
set d $base/m1space
file mkdir $d
lassign $FAULT(m1space) - x0 y0 x1 y1
lassign [run [python_exe] tests/fault_gds.py run/$c/$c.gds $d/$c.gds $c 8 0 $x0 $y0 $x1 $y1] rc out
if {$rc} { bad "m1space: could not plant: $out" } else {
    lassign [run tclsh scripts/drc.tcl $d/$c.gds $c $d/drc] rc out
    caught m1space DRC $rc $out
    if {$rc && ![regexp {M1\.b} $out]} { bad "m1space: DRC failed but not on M1.b: [lastline $out]" }
}

# contact -> LVS
set v [mag_fault contact]
if {$v ne ""} {
    lassign [run sh scripts/lvs.sh $v/$c.lvs.spice run/$c/$c.cdl $c $base/contact/lvs] rc out
    caught contact LVS $rc $out
}

# inner -> LVS and post-extraction function
set v [mag_fault inner]
if {$v ne ""} {
    lassign [run sh scripts/lvs.sh $v/$c.lvs.spice run/$c/$c.cdl $c $base/inner/lvs] rc out
    caught inner LVS $rc $out
    lassign [run tclsh char/run.tcl $c -corners tt -netlist $v/$c.rcx.spice -out $base/inner/char] rc out
    caught inner "post-extraction function" $rc $out
    if {$rc && ![regexp {FUNC FAIL} $out]} { bad "inner: char failed but not on function: [lastline $out]" }
}

# lefpin -> LEF-versus-GDS pin check
set d $base/lefpin
file mkdir $d
lassign $FAULT(lefpin) pin dx
set lef [read_file lef/$c.lef]
set in 0; set outl {}
foreach l [split $lef \n] {
    if {[regexp "^\\s*PIN $pin\\s*$" $l]} { set in 1 }
    if {[regexp "^\\s*END $pin\\s*$" $l]} { set in 0 }
    if {$in && [regexp {^(\s*RECT\s+)([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)(.*)$} $l - pre a b cc dd post]} {
        set l [format "%s%.3f %.3f %.3f %.3f%s" $pre [expr {$a+$dx}] $b [expr {$cc+$dx}] $dd $post]
    }
    lappend outl $l
}
write_file $d/$c.lef [join $outl \n]
if {[read_file $d/$c.lef] eq $lef} { bad "lefpin: could not plant" } else {
    lassign [run [python_exe] scripts/pincheck.py $d/$c.lef run/$c/$c.gds $c] rc out
    caught lefpin "pin check" $rc $out
}

# libhalf -> Liberty re-simulation
set d $base/libhalf
file mkdir $d
lassign [run tclsh tests/fault_lib.tcl lib/${c}_tt.lib $d/${c}_tt.lib] rc out
if {$rc} { bad "libhalf: could not plant: $out" } else {
    lassign [run tclsh char/resim.tcl $c tt $d/${c}_tt.lib -netlist run/$c/$c.rcx.spice -out $d/resim] rc out
    caught libhalf "Liberty re-simulation" $rc $out
}
# LVS verdicts on the written cases: a property error fails like a topology error
lassign [run bash tests/cases/lvs/run.sh $base/lvs_cases] rc out
if {$rc} { bad "lvs cases: [lastline $out]" } else { ok "lvs cases: [lastline $out]" }
finish "t6 every planted fault caught"
