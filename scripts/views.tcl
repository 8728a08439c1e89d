# Magic batch: every view of one cell from its hand-placed .mag.
#   magic -dnull -noconsole -rcfile <kit magicrc> scripts/views.tcl   (env: CELL, RUNDIR, TOP)
# (env MAGDIR: folder of the .mag, default cells/; env MC_PINS: the pins that must be ports)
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
# the .mag as the error lines name it: relative to the tree when inside it
set magrel [expr {[string match $top/* $mag] ? [string range $mag [string length $top/] end] : $mag}]
file mkdir $rundir/ext
addpath $magdir
# Magic reports a broken .mag (a format error, a bad line, an unknown layer) on stdout and
# stderr while it reads the file and goes on with what it could read: catch those lines
# (a channel transform on both) and stop on them; they go on into the log as well.
namespace eval readmsg { variable text "" }
proc readmsg::t {cmd h args} {
    switch -- $cmd {
        initialize { return {initialize finalize write} }
        write      { append ::readmsg::text [lindex $args 0]; return "" }
        default    { return "" }
    }
}
chan push stdout readmsg::t
chan push stderr readmsg::t
set loaderr [catch {load $cell -silent} loadmsg]
chan pop stderr
chan pop stdout
set said [string trim $readmsg::text]
if {$said ne ""} { puts "magic: $said" }
if {$loaderr} { die "$magrel: Magic: $loadmsg" }
if {[cellname list self] ne $cell} { die "could not load $mag" }
# Magic's message as one line: its lines up to the format error when there is one; the
# "line N of the .tech file" prefix that Magic puts before an unknown layer of a .mag dropped
set lines {}
foreach l [split $said \n] {
    regsub {^\S+\.tech: line \d+: section \(none\):\s*} [string trim $l] {} l
    if {$l ne ""} { lappend lines $l }
    if {[string match "*contained format error*" $l]} { die "$magrel: Magic: [join $lines {; }]" }
}
set said [join $lines { }]
select top cell
# every pin of the schematic and of the registry (env MC_PINS, from make cell) must be a
# port (a label with a port line) of the layout, or the LEF and the LVS netlist lack it
if {[info exists env(MC_PINS)]} {
    set ports {}
    for {set i [port first]} {$i ne "" && $i >= 0} {set i [port $i next]} { lappend ports [port $i name] }
    set missing [lmap p $env(MC_PINS) { if {$p in $ports} continue; set p }]
    if {[llength $missing]} {
        die "$magrel: no port label for pin [join $missing {, }] of the schematic and cells/LIST (the layout's ports: [join $ports { }])[expr {$said ne "" ? "; Magic: $said" : ""}]"
    }
}
if {$said ne ""} { die "$magrel: Magic: $said" }

# frame checks that the later steps rely on
set bb [property FIXED_BBOX]
if {$bb eq ""} { die "$cell.mag has no FIXED_BBOX" }
lassign $bb x0 y0 x1 y1
# Magic 8.3 reports FIXED_BBOX in microns
set w [expr {$x1-$x0}]
set h [expr {$y1-$y0}]
if {abs($h-$MC(cell_h)) > 1e-6} { die "$cell height $h is not $MC(cell_h)" }
if {abs($w/$MC(site_w) - round($w/$MC(site_w))) > 1e-6} { die "$cell width $w is not a multiple of $MC(site_w)" }

# Magic DRC first: a cell that Magic flags is not written out.
drc euclidean on
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
if {$n != 0} {
    set rules [lsort -unique [lmap {rule boxes} [drc listall why] { set rule }]]
    puts "error: Magic DRC finds $n errors in $cell: [join $rules {; }]"
    quit -noprompt
}

# GDS (Magic's own layers; the pSD bands are added afterwards)
gds library $cell
gds write $rundir/$cell.magic.gds

# LEF: abstract with pins (each pin only its labelled shape: the rest of its net, e.g. a
# Metal2 jumper across a rail, goes into the obstruction), obstruction, our site
lef write $rundir/$cell.lef -nomaster -pinonly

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
