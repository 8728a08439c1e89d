# block_check.tcl: placement/power check of a finished block, read from its final DEF.
# openroad -no_init -exit scripts/block_check.tcl   (env: BLOCK_RUN, BLOCK_TREE, BLOCK_ROOT)
# Checks for every instance of our cells (me_*):
#   - it survived P&R: all hand-instantiated me_* instances of blocks/<tree>/*.v are in
#     the final DEF with the same master, every signal pin connected;
#   - its master LEF: SITE me_site, height 2 kit rows, VSS rails on both outer edges,
#     VDD in the middle (full-width Metal1 boxes);
#   - it is placed on the site grid, with its bottom on an even kit row (a VSS rail);
#   - the PDN Metal1 follow-pins line up: VSS at its bottom and top edge, VDD at its
#     middle, over its full width, and its VDD/VSS pins are on nets VDD/VSS;
#   - check_power_grid finds VDD and VSS connected.
# Prints one PASS/FAIL line; exit status 1 on failure.
set run  $::env(BLOCK_RUN)
set tree $::env(BLOCK_TREE)
set root $::env(BLOCK_ROOT)
set plat $::env(FLOW_HOME)/platforms/ihp-sg13g2
set errs {}
proc err {msg} { global errs; lappend errs $msg; puts "ERROR $msg" }

read_lef $plat/lef/sg13g2_tech.lef
read_lef $plat/lef/sg13g2_stdcell.lef
foreach f [glob $run/views/*.lef] { if {[file tail $f] eq "me_site.lef"} { read_lef $f } }
foreach f [glob $run/views/*.lef] { if {[file tail $f] ne "me_site.lef"} { read_lef $f } }
read_def $run/results/6_final.def
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set um [expr {double($dbu)}]

# kit row pitch and the core origin from the CoreSite rows
set kit_h ""; set y0 ""
foreach row [$block getRows] {
  set s [$row getSite]
  if {[$s getName] eq "CoreSite"} {
    set kit_h [$s getHeight]
    set y [lindex [$row getOrigin] 1]
    if {$y0 eq "" || $y < $y0} { set y0 $y }
  }
}
puts "kit row height [expr {$kit_h/$um}] um, first core row at [expr {$y0/$um}] um"
# the me_site rows must all start on even kit rows
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "me_site"} {
    set k [expr {([lindex [$row getOrigin] 1] - $y0) / $kit_h}]
    if {$k % 2} { err "row [$row getName] (me_site) starts on odd kit row $k" }
  }
}

# hand-instantiated me_* instances in the block Verilog
set want {}
foreach v [glob $root/blocks/$tree/*.v] {
  set fh [open $v]; set txt [read $fh]; close $fh
  foreach {- m i} [regexp -all -inline {\m(me_\w+)\s+(\w+)\s*\(} $txt] { dict set want $i $m }
}
if {[dict size $want] == 0} { err "no me_* instance in blocks/$tree/*.v" }

# Metal1 power boxes of the PDN
proc m1boxes {net} {
  set out {}
  foreach sw [$net getSWires] {
    foreach b [$sw getWires] {
      if {![$b isVia] && [[$b getTechLayer] getName] eq "Metal1"} {
        lappend out [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
      }
    }
  }
  return $out
}
proc covers {boxes x0 x1 y} {
  foreach b $boxes {
    lassign $b bx0 by0 bx1 by1
    if {$bx0 <= $x0 && $bx1 >= $x1 && $by0 < $y && $by1 > $y} { return 1 }
  }
  return 0
}
set vdd [$block findNet VDD]; set vss [$block findNet VSS]
if {$vdd eq "NULL" || $vss eq "NULL"} { err "no VDD/VSS net"; set vddb {}; set vssb {} } else {
  set vddb [m1boxes $vdd]; set vssb [m1boxes $vss]
}

# master checks (once per master)
set seen {}
proc master_check {m} {
  global um kit_h
  set n [$m getName]
  if {[[$m getSite] getName] ne "me_site"} { err "$n: SITE [[$m getSite] getName], not me_site" }
  if {[$m getHeight] != 2*$kit_h} { err "$n: height [expr {[$m getHeight]/$um}] != 2 kit rows" }
  set w [$m getWidth]
  foreach {pin ys} [list VSS [list 0 [expr {2*$kit_h}]] VDD [list $kit_h]] {
    set mt [$m findMTerm $pin]
    if {$mt eq "NULL"} { err "$n: no pin $pin"; continue }
    set boxes {}
    foreach mp [$mt getMPins] { foreach g [$mp getGeometry] {
      if {[[$g getTechLayer] getName] eq "Metal1"} { lappend boxes [list [$g xMin] [$g yMin] [$g xMax] [$g yMax]] }
    } }
    foreach y $ys {
      # rail edge: the box must straddle the row edge (y) across the full width
      set ok 0
      foreach b $boxes { lassign $b x0 y0 x1 y1
        if {$x0 <= 0 && $x1 >= $w && $y0 < $y && $y1 > $y} { set ok 1 } }
      if {!$ok} { err "$n: LEF has no full-width Metal1 $pin rail across y=[expr {$y/$um}]" }
    }
  }
}

set n_ok 0
foreach {iname mname} $want {
  set inst [$block findInst $iname]
  if {$inst eq "NULL"} { err "instance $iname ($mname) missing in the final DEF"; continue }
  set m [$inst getMaster]
  if {[$m getName] ne $mname} { err "$iname is [$m getName], expected $mname"; continue }
  if {![dict exists $seen $mname]} { dict set seen $mname 1; master_check $m }
  if {![$inst isPlaced]} { err "$iname not placed"; continue }
  lassign [$inst getLocation] x y
  set bb [$inst getBBox]
  set bx0 [$bb xMin]; set by0 [$bb yMin]; set bx1 [$bb xMax]; set by1 [$bb yMax]
  set k [expr {double($by0 - $y0) / $kit_h}]
  if {$k != int($k) || int($k) % 2} { err "$iname: bottom y=[expr {$by0/$um}] on kit row $k (must be an even row)" }
  # pins connected; power pins on the right nets
  foreach it [$inst getITerms] {
    set p [[$it getMTerm] getName]; set net [$it getNet]
    if {$net eq "NULL"} { err "$iname/$p unconnected"; continue }
    if {$p eq "VDD" && [$net getName] ne "VDD"} { err "$iname/VDD on [$net getName]" }
    if {$p eq "VSS" && [$net getName] ne "VSS"} { err "$iname/VSS on [$net getName]" }
  }
  # rails line up with the PDN follow-pins over the full cell width
  foreach {boxes y what} [list $vssb $by0 "VSS at bottom" $vddb [expr {$by0+$kit_h}] "VDD in the middle" $vssb $by1 "VSS at top"] {
    if {![covers $boxes $bx0 $bx1 $y]} { err "$iname: no PDN Metal1 $what (y=[expr {$y/$um}])" }
  }
  puts [format "  %-8s %-12s at (%.2f, %.2f) %-3s kit row %d: rails VSS/VDD/VSS ok" $iname $mname [expr {$bx0/$um}] [expr {$by0/$um}] [$inst getOrient] [expr {int($k)}]]
  incr n_ok
}

# site grid (x) for every me_ instance: against the me_site rows
foreach row [$block getRows] {
  if {[[$row getSite] getName] ne "me_site"} continue
  set rx [lindex [$row getOrigin] 0]; set ry [lindex [$row getOrigin] 1]
  foreach {iname mname} $want {
    set inst [$block findInst $iname]
    if {$inst eq "NULL"} continue
    if {[[$inst getBBox] yMin] == $ry && ([[$inst getBBox] xMin] - $rx) % 480} { err "$iname off the site grid" }
  }
}

# power grid connectivity (psm)
foreach net {VDD VSS} {
  if {[catch {check_power_grid -net $net} msg]} { err "check_power_grid $net: $msg" }
}

if {[llength $errs] == 0} {
  puts "PASS block_check $tree: $n_ok/[dict size $want] me_* instances kept, on even kit rows, rails line up with the PDN, power grid connected"
  exit 0
}
puts "FAIL block_check $tree: [llength $errs] problem(s): [lindex $errs 0]"
exit 1
