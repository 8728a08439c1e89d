# Magic batch: every view of one cell from its hand-placed .mag.
#   magic -dnull -noconsole -rcfile <kit magicrc> scripts/views.tcl   (env: CELL, RUNDIR, TOP)
# (env MAGDIR: folder of the .mag, default cells/)
# Writes into RUNDIR: CELL.magic.gds (raw; scripts/add_psd.py adds the pSD bands),
# CELL.lef, CELL.lvs.spice (ext2spice lvs), CELL.rcx.spice (R+C via extresist),
# CELL.cap.spice (C only) and the .ext files under RUNDIR/ext.
set cell   $env(CELL)
set rundir [file normalize $env(RUNDIR)]
set top    [file normalize $env(TOP)]
source $top/tech/params.tcl

proc die {msg} { puts "error: $msg"; quit -noprompt }

# MAGDIR: where the .mag lives (cells/; the planted-fault tests point it at a copy)
set magdir [expr {[info exists env(MAGDIR)] ? [file normalize $env(MAGDIR)] : "$top/cells"}]
set mag $magdir/$cell.mag
if {![file exists $mag]} { die "no layout for $cell: $mag" }
file mkdir $rundir/ext
addpath $magdir
load $cell -silent
if {[cellname list self] ne $cell} { die "could not load $mag" }
select top cell

# frame checks that the later steps rely on
set bb [property FIXED_BBOX]
if {$bb eq ""} { die "$cell.mag has no FIXED_BBOX" }
lassign $bb x0 y0 x1 y1
# Magic 8.3 reports FIXED_BBOX in microns
set w [expr {$x1-$x0}]
set h [expr {$y1-$y0}]
if {abs($h-$MC(cell_h)) > 1e-6} { die "$cell height $h is not $MC(cell_h)" }
if {abs($w/$MC(site_w) - round($w/$MC(site_w))) > 1e-6} { die "$cell width $w is not a multiple of $MC(site_w)" }

# Magic DRC first: a cell that Magic flags is not written out.  Only the planted-fault
# tests turn this gate off (MC_FAULT_NO_MAGIC_DRC=1), to reach the check under test.
drc euclidean on
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
if {$n != 0 && ![info exists env(MC_FAULT_NO_MAGIC_DRC)]} {
    puts "error: Magic DRC finds $n errors in $cell"
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes]" }
    quit -noprompt
}

# GDS (Magic's own layers; the pSD bands are added afterwards)
gds library $cell
gds write $rundir/$cell.magic.gds

# LEF: abstract with pins, obstruction on Metal1, our site
lef write $rundir/$cell.lef -nomaster

# one extraction (Magic's default options: devices, capacitance, coupling, adjust)
cd $rundir/ext
extract path $rundir/ext
extract style ngspice()
extract all
# LVS netlist: devices and connectivity only
ext2spice lvs
ext2spice -p $rundir/ext -o $rundir/$cell.lvs.spice
# the same with every parasitic capacitance
ext2spice cthresh 0
ext2spice -p $rundir/ext -o $rundir/$cell.cap.spice

# R + C: extresist on the same extraction
ext2sim labels on
ext2sim -p $rundir/ext -o $rundir/ext/$cell.sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p $rundir/ext -o $rundir/$cell.rcx.spice
puts "views: $cell done"
quit -noprompt
