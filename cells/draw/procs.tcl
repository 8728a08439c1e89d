# Small Magic drawing procs for the hand-placed cells of merit-carry (Magic 8.3, kit tech
# ihp-sg13g2).  Every coordinate is in microns, in the cell's frame; the caller chooses
# every position.  Nothing here places or routes by itself.
#
# Half rows: a double-height cell is two kit rows.  Coordinates handed to these procs are
# "local": y = 0 on the outer VSS rail, y = 3.78 on the VDD rail.  mc::half 0 draws them
# as given (bottom half row), mc::half 1 mirrors them about y = 3.78 (top half row,
# y -> 7.56 - y), so one placement serves both half rows.
#
# Sizes that the procs use (kit rules, tech/params.tcl and the kit's Magic DRC deck):
#   Cont 0.16 (Cnt.a), Activ around it 0.07 (Cnt.c), Cont to gate 0.11 (Cnt.f),
#   Metal1 around Cont or poly contact 0.05 on two opposite sides (M1.c1),
#   GatPoly around a poly contact 0.07, Via1 drawn 0.20 with 0.045 Metal1/Metal2 on two
#   opposite sides (V1.a + the Magic deck's own margin), GatPoly endcap 0.18 (Gat.c),
#   Activ extension past a gate 0.23 (Act.c), GatPoly to Activ 0.07 (Gat.d).
namespace eval mc {
    variable H 0
    variable cellh 7.56
    variable cont 0.16
    variable cenc 0.07
    variable m1enc 0.05
    variable gcsp 0.11
    variable vsz 0.20
    variable venc 0.045
    variable endcap 0.18
    variable actc 0.23
    variable gatd 0.07
}

proc mc::half {h} { variable H; set H $h }

# local y -> cell y
proc mc::Y {y} {
    variable H; variable cellh
    if {$H} { return [expr {$cellh - $y}] }
    return $y
}

proc mc::um {v} { return [format %.3fum $v] }

# paint one layer over a rectangle (local coordinates)
proc mc::R {layer x0 y0 x1 y1} {
    set ya [Y $y0]; set yb [Y $y1]
    if {$ya > $yb} { lassign [list $ya $yb] yb ya }
    if {$x0 > $x1} { lassign [list $x0 $x1] x1 x0 }
    box values [um $x0] [um $ya] [um $x1] [um $yb]
    paint $layer
}

proc mc::E {layer x0 y0 x1 y1} {
    set ya [Y $y0]; set yb [Y $y1]
    if {$ya > $yb} { lassign [list $ya $yb] yb ya }
    box values [um $x0] [um $ya] [um $x1] [um $yb]
    erase $layer
}

# Metal1 wire: a horizontal (y fixed) or vertical (x fixed) run of width w between two
# points, the ends flush with the points' extent
proc mc::hw {x0 x1 yc {w 0.16} {layer metal1}} { R $layer $x0 [expr {$yc-$w/2}] $x1 [expr {$yc+$w/2}] }
proc mc::vw {xc y0 y1 {w 0.16} {layer metal1}} { R $layer [expr {$xc-$w/2}] $y0 [expr {$xc+$w/2}] $y1 }

# a diffusion contact of type ctype centred at (xc, yc), with its Metal1 pad (enclosure
# vertical: the pad runs 0.05 past the cut above and below)
proc mc::dcont {ctype xc yc} {
    variable cont; variable m1enc
    set h [expr {$cont/2}]
    R $ctype [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]
    R metal1 [expr {$xc-$h}] [expr {$yc-$h-$m1enc}] [expr {$xc+$h}] [expr {$yc+$h+$m1enc}]
}

# a poly contact centred at (xc, yc): poly pad 0.30, Metal1 pad 0.26 x 0.16 (enclosure
# along x) or, with via, a 0.29 x 0.20 pad that also holds a Via1
proc mc::pcont {xc yc {m1 h}} {
    variable cont; variable cenc; variable m1enc
    set h [expr {$cont/2}]
    set p [expr {$h+$cenc}]
    R poly [expr {$xc-$p}] [expr {$yc-$p}] [expr {$xc+$p}] [expr {$yc+$p}]
    R polycont [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]
    switch -- $m1 {
        h { R metal1 [expr {$xc-$h-$m1enc}] [expr {$yc-$h}] [expr {$xc+$h+$m1enc}] [expr {$yc+$h}] }
        v { R metal1 [expr {$xc-$h}] [expr {$yc-$h-$m1enc}] [expr {$xc+$h}] [expr {$yc+$h+$m1enc}] }
        via { R metal1 [expr {$xc-0.145}] [expr {$yc-0.105}] [expr {$xc+0.145}] [expr {$yc+0.105}] }
    }
}

# a Via1 centred at (xc, yc) with its Metal1 pad (0.29 x 0.21: V1.c 0.005 all round) and
# Metal2 pad (0.29 wide in x, 0.20 in y;
# with dir v the Metal2 pad runs along y instead; with vv both pads do)
proc mc::via {xc yc {m2dir h}} {
    variable vsz; variable venc
    set h [expr {$vsz/2}]
    R via1 [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]
    if {$m2dir eq "vv"} {
        # narrow: both pads run along y (Metal1 0.21 x 0.29)
        R metal1 [expr {$xc-$h-0.005}] [expr {$yc-$h-$venc}] [expr {$xc+$h+0.005}] [expr {$yc+$h+$venc}]
    } else {
        R metal1 [expr {$xc-$h-$venc}] [expr {$yc-$h-0.005}] [expr {$xc+$h+$venc}] [expr {$yc+$h+0.005}]
    }
    if {$m2dir eq "h"} {
        R metal2 [expr {$xc-$h-$venc}] [expr {$yc-$h}] [expr {$xc+$h+$venc}] [expr {$yc+$h}]
    } else {
        R metal2 [expr {$xc-$h}] [expr {$yc-$h-$venc}] [expr {$xc+$h}] [expr {$yc+$h+$venc}]
    }
}

# A strip of series devices in one Activ, top edge at ytop (local), vertical gates.
#   dtype/ftype/ctype: ndiff nmos ndiffc  or  pdiff pmos pdiffc
#   x: left Activ edge; items alternate region and gate, starting and ending with a region:
#     region {len c|n}   (c: a contact, n: none)
#     gate   {W}
# Each gate's Activ is exactly W high (L = 0.13); a region between gates of different
# widths steps 0.07 past the narrow gate (poly endcap to Activ, Gat.d) and so leaves the
# wide gate at least len - 0.07 >= 0.23 (Act.c).  Contacts sit 0.07 below ytop, 0.11 from
# the gates (0.07 from an Activ end).  Returns {gates contacts}: the left x of every gate
# and {xc yc} of every region contact (or {} for a region without one).
proc mc::strip {dtype ftype ctype x ytop items} {
    variable cont; variable cenc; variable gatd
    set L 0.13
    set n [llength $items]
    set gx {}; set cs {}
    # widths of the gates, indexed by item
    set pos $x
    set geo {}
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {$i % 2 == 0} {
            lassign $it len c
            lappend geo [list r $pos [expr {$pos+$len}] $c]
            set pos [expr {$pos+$len}]
        } else {
            lassign $it W
            lappend geo [list g $pos [expr {$pos+$L}] $W]
            lappend gx $pos
            set pos [expr {$pos+$L}]
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        set g [lindex $geo $i]
        if {[lindex $g 0] eq "g"} {
            lassign $g - x0 x1 W
            R $ftype $x0 [expr {$ytop-$W}] $x1 $ytop
            continue
        }
        lassign $g - x0 x1 c
        set wl [expr {$i > 0 ? [lindex $geo $i-1 3] : 0}]
        set wr [expr {$i < $n-1 ? [lindex $geo $i+1 3] : 0}]
        if {$wl == 0} { set wl $wr }
        if {$wr == 0} { set wr $wl }
        set lo [expr {min($wl,$wr)}]; set hi [expr {max($wl,$wr)}]
        R $dtype $x0 [expr {$ytop-$lo}] $x1 $ytop
        if {$hi > $lo} {
            if {$wl < $wr} {
                R $dtype [expr {$x0+$gatd}] [expr {$ytop-$hi}] $x1 $ytop
            } else {
                R $dtype $x0 [expr {$ytop-$hi}] [expr {$x1-$gatd}] $ytop
            }
        }
        if {$c eq "c"} {
            set yc [expr {$ytop - $cenc - $cont/2}]
            if {$i == 0} {
                set xc [expr {$x0 + $cenc + $cont/2}]
            } elseif {$i == $n-1} {
                set xc [expr {$x1 - $cenc - $cont/2}]
            } else {
                set xc [expr {($x0+$x1)/2.0}]
            }
            dcont $ctype $xc $yc
            lappend cs [list $xc $yc]
        } else {
            lappend cs {}
        }
    }
    return [list $gx $cs]
}

# the frame of a double-height cell of width w: Metal1 rails (VSS at 0 and 7.56, VDD at
# 3.78), full-width tap strips with a contact every tap_cut_pitch, the NWell band
proc mc::frame {w} {
    global MC
    half 0
    set rw [expr {$MC(rail_w)/2}]
    set th [expr {$MC(tap_h)/2}]
    set cy $MC(cell_h)
    set vy [lindex $MC(vdd_y) 0]
    foreach {y tap tc} [list 0 psubdiff psubdiffcont $vy nsubdiff nsubdiffcont $cy psubdiff psubdiffcont] {
        R metal1 0 [expr {$y-$rw}] $w [expr {$y+$rw}]
        R $tap 0 [expr {$y-$th}] $w [expr {$y+$th}]
        for {set xc [expr {$MC(tap_cut_x0)+0.08}]} {$xc < $w} {set xc [expr {$xc+$MC(tap_cut_pitch)}]} {
            R $tc [expr {$xc-0.08}] [expr {$y-0.08}] [expr {$xc+0.08}] [expr {$y+0.08}]
        }
    }
    R nwell [expr {-$MC(nwell_ovx)}] $MC(nwell_y0) [expr {$w+$MC(nwell_ovx)}] $MC(nwell_y1)
}

# a port label on Metal1 over a rectangle (cell coordinates, microns)
proc mc::pin {name idx x0 y0 x1 y1 use class {shape ""}} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.16um 0 0 0 c metal1
    select clear
    select area label
    port make $idx
    port use $use
    port class $class
    if {$shape ne ""} { port shape $shape }
    select clear
}
