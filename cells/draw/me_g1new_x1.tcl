# me_g1new_x1 (CDL Group1_new): every device placed by hand at the coordinates below.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         cells/draw/me_g1new_x1.tcl            (env TOP: the tree; OUT: where to save, default cells/)
#
# Plan (local coordinates of a half row, y = 0 on its VSS rail; the top half row is the
# mirror image, see procs.tcl).  Cell 12.48 x 7.56 (26 sites of 0.48).
#   bottom half row: bits 1,0 (stacks ~P10 and ~G10), their precharge PMOS, GP = NOR2
#   top half row:    bits 3,2 (stacks ~P32 and ~G32), their precharge PMOS, GG = AOI21
# x from left to right in each half row:
#   zone L   x 0.12 .. 3.76  static gate (NOR2 bottom at 0.63, AOI21 top at 0.12), the
#                            precharge pair [np] CLK [VDD] CLK [ng] at 2.16, the CLK riser
#   stack    x 3.83 .. 12.37 P1 [np] A_hi [a] B_hi [np]          (the ~P pair of bit hi)
#                            P2 [b] A_lo [a] B_lo [b] CLK [VSS]  (the ~P pair of bit lo, foot)
#                            the ~G foot, W 1.01: one finger turned on its side (gate
#                               horizontal): 1.01 does not fit the 0.96 a vertical NMOS
#                               gate has between the pSD bands (pSD.j 0.30 from y 0.18 and
#                               from y 1.76)
#                            G2 [d] B_lo [c] A_lo [a] A_hi [b] B_hi [d]   (C/D branches)
#                            G1 [ng] B_hi [a] A_hi [ng]         (the ~G pair of bit hi)
#   Strapped nodes: a (P1-P2, G2-G1) by Metal1 under the strips (y 0.74..0.90);
#   np, b, d, ng by Metal1 just above the strips (y 1.60..1.76, "U1").  np leaves to the
#   left on U1, ng on the lane y 3.18..3.34.  The inputs reach their gates in GatPoly:
#   each gate's poly rises from the strip to a horizontal run ("arch") of its signal:
#   L1 B_lo y 2.10, L2 A_lo y 2.52, L3 B_hi y 2.92 (hopping over the A_hi riser in Metal1:
#   the hop is the B_hi pin), L4 A_hi y 3.36; CLK runs in GatPoly under the strips
#   (y 0.43..0.56), and in the bottom half row ng10 too, under the NOR2.
#   Between the half rows (across the VDD rail and its tap strip) three Metal2 jumpers:
#   CLK, np32 (top -> NOR2 bottom, and on to the AOI21 top), ng10 (bottom -> AOI21 top).
set top [expr {[info exists env(TOP)] ? $env(TOP) : [file dirname [file dirname [file dirname [file normalize [info script]]]]]}]
set out [expr {[info exists env(OUT)] ? $env(OUT) : "$top/cells"}]
source $top/tech/params.tcl
source $top/cells/draw/procs.tcl

set cell me_g1new_x1
set W 12.48
# any Tcl error below: one error line, nothing saved
if {[catch {
drc off
# a fresh cell under a scratch name (an existing cells/me_g1new_x1.mag is not read)
load g1new_draw_scratch -silent
snap internal
mc::frame $W

set ytn 1.44    ;# NMOS strips: Activ top (local)
set ytp 3.30    ;# PMOS: Activ top (local)
set XS 3.83     ;# stack zone: left Activ edge
set XA 0.12     ;# zone L: left Activ edge of the static gate
set XP 2.16     ;# precharge pair: left Activ edge
set xclk 3.695  ;# CLK riser centre (0.365 right of the ng drain column)
set yU 1.68     ;# U1 straps (centre)
set yA 0.82     ;# a straps under the strips (centre)
set yLane 3.26  ;# ng lane (centre): 0.22 from the VDD rail (M1.e, the rail is wider than 0.3)
set yL {2.10 2.52 2.92 3.36}   ;# arches L1..L4 (centres)
set ybus 0.495  ;# GatPoly buses under the strips (centre; 0.13 wide)

# ---------------------------------------------------------------------------------
# one half row's stacks (positions 1..11 of the gates: see the plan); returns the pin
# rectangles of A_hi, B_hi, A_lo, B_lo (local coordinates)
proc stacks {} {
    global XS ytn yU yA yLane yL ybus
    set c {0.34 c}; set ci {0.38 c}
    # P1: [np] A_hi [a] B_hi [np]
    lassign [mc::strip ndiff nmos ndiffc $XS $ytn [list $c {0.30} $ci {0.30} $c]] g1 c1
    # P2: [b] A_lo [a] B_lo [b] CLK [VSS]
    set x2 [expr {$XS+1.53}]
    lassign [mc::strip ndiff nmos ndiffc $x2 $ytn [list $c {0.45} $ci {0.45} $ci {0.675} $c]] g2 c2
    # the foot's source region steps up 0.23 past its gate (Act.c), so that the turned
    # foot's gate endcap can pass 0.07 under it (Gat.d)
    mc::E ndiff [expr {$XS+3.25}] 0.70 [expr {$XS+3.36}] 0.90
    # ~G foot, turned: Activ x XS+3.57 .. +4.58 (1.01), gate y 0.70..0.83
    set xr0 [expr {$XS+3.57}]; set xr1 [expr {$xr0+1.01}]
    mc::R ndiff $xr0 0.36 $xr1 0.70
    mc::R nmos  $xr0 0.70 $xr1 0.83
    mc::R ndiff $xr0 0.83 $xr1 1.17
    mc::R poly [expr {$xr0-0.20}] 0.70 $xr0 0.83
    mc::R poly $xr1 0.70 [expr {$xr1+0.18}] 0.83
    mc::R poly [expr {$xr0-0.20}] [expr {$ybus-0.065}] [expr {$xr0-0.07}] 0.70
    set rc {}
    foreach k {0 1 2} {
        set xc [expr {$xr0+0.15+0.34*$k}]
        mc::dcont ndiffc $xc 0.51
        mc::dcont ndiffc $xc 1.02
        lappend rc $xc
    }
    # foot source pad to the rail, drain pad
    mc::R metal1 [expr {[lindex $rc 0]-0.08}] 0.0 [expr {[lindex $rc 2]+0.08}] 0.64
    mc::R metal1 [expr {[lindex $rc 0]-0.08}] 0.89 [expr {[lindex $rc 2]+0.08}] 1.15
    # G2: [d] B_lo [c] A_lo [a] A_hi [b] B_hi [d]
    set x3 [expr {$xr1+0.25}]
    lassign [mc::strip ndiff nmos ndiffc $x3 $ytn [list $c {0.675} {0.30 n} {0.45} $ci {0.45} {0.30 n} {0.675} $c]] g3 c3
    # G1: [ng] B_hi [a] A_hi [ng]
    set x4 [expr {$x3+2.18+0.21}]
    lassign [mc::strip ndiff nmos ndiffc $x4 $ytn [list $c {0.30} $ci {0.30} $c]] g4 c4

    set G [concat $g1 $g2 $g3 $g4]   ;# 1 A_hi, 2 B_hi, 3 A_lo, 4 B_lo, 5 CLK, 6 B_lo, 7 A_lo, 8 A_hi, 9 B_hi, 10 B_hi, 11 A_hi
    set cx {}
    foreach cc [list $c1 $c2 $c3 $c4] { foreach p $cc { lappend cx [lindex $p 0] } }
    # contacts: P1 np a np | P2 b a b VSS | G2 d - a - d | G1 ng a ng
    lassign $cx p1np0 p1a p1np1  p2b0 p2a p2b1 p2vss  g2d0 - g2a - g2d1  g1ng0 g1a g1ng1
    set yc [expr {$ytn-0.07-0.08}]
    set ypt [expr {$yc+0.13}]
    set ypb [expr {$yc-0.13}]
    # up to U1
    foreach x [list $p1np0 $p1np1 $p2b0 $p2b1 $g2d0 $g2d1 $g1ng0 $g1ng1] { mc::vw $x $ypt [expr {$yU+0.08}] }
    mc::hw [expr {$p1np0-0.08}] [expr {$p1np1+0.08}] $yU
    mc::hw [expr {$p2b0-0.08}] [expr {$p2b1+0.08}] $yU
    set xrd [lindex $rc 2]
    mc::vw $xrd 1.15 [expr {$yU+0.08}]
    mc::hw [expr {$xrd-0.08}] [expr {$g2d1+0.08}] $yU
    mc::hw [expr {$g1ng0-0.08}] [expr {$g1ng1+0.08}] $yU
    # down to the a straps
    foreach x [list $p1a $p2a $g2a $g1a] { mc::vw $x [expr {$yA-0.08}] $ypb }
    mc::hw [expr {$p1a-0.08}] [expr {$p2a+0.08}] $yA
    mc::hw [expr {$g2a-0.08}] [expr {$g1a+0.08}] $yA
    # P2 foot source to the rail
    mc::vw $p2vss 0.0 $ypb
    # ng up to the lane
    mc::vw $g1ng0 $yU [expr {$yLane+0.08}]

    # GatPoly: the CLK bus under the P strips, the P foot gate down to it
    set x5 [lindex $G 4]
    mc::R poly $x5 [expr {$ybus-0.065}] [expr {$x5+0.13}] [expr {$ytn-0.675}]
    mc::R poly [expr {$::xclk-0.065}] [expr {$ybus-0.065}] [expr {$xr0-0.07}] [expr {$ybus+0.065}]
    # endcaps and risers of the data gates: W of positions 1..11
    set Ws {0.30 0.30 0.45 0.45 0.675 0.675 0.45 0.45 0.675 0.30 0.30}
    set lev {4 3 2 1 0 1 2 4 3 3 4}
    foreach gx $G w $Ws l $lev {
        if {$l == 0} {
            # the P foot: top endcap only
            mc::R poly $gx $ytn [expr {$gx+0.13}] [expr {$ytn+0.18}]
            continue
        }
        mc::R poly $gx [expr {$ytn-$w-0.18}] [expr {$gx+0.13}] [expr {$ytn-$w}]
        set yt [expr {[lindex $yL $l-1]+0.065}]
        mc::R poly $gx $ytn [expr {$gx+0.13}] $yt
    }
    lassign $G x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11
    # arches
    lassign $yL L1 L2 L3 L4
    mc::R poly $x4 [expr {$L1-0.065}] [expr {$x6+0.13}] [expr {$L1+0.065}]
    mc::R poly $x3 [expr {$L2-0.065}] [expr {$x7+0.13}] [expr {$L2+0.065}]
    set xh0 [expr {$x8+0.065-0.40}]
    set xh1 [expr {$x9+0.065}]
    mc::R poly $x2 [expr {$L3-0.065}] $xh0 [expr {$L3+0.065}]
    mc::R poly $xh1 [expr {$L3-0.065}] [expr {$x10+0.13}] [expr {$L3+0.065}]
    mc::R poly $x1 [expr {$L4-0.065}] [expr {$x11+0.13}] [expr {$L4+0.065}]
    set pins {}
    # B_hi hops over the A_hi riser in Metal1
    mc::pcont $xh0 $L3
    mc::pcont $xh1 $L3
    # the hop is the B_hi pin as well: a pin net may hold only its one Metal1 shape
    # (scripts/pincheck.py).  A block 0.64 long reaches down to 2.40 to give a via room;
    # kept under 1.0 long, its run beside the ng lane 0.18 above stays out of M1.e
    # (the block stands over the A_hi riser and right of it: the planted fault of
    # tests/cases/faults lands its jumpers on the gates left of and under it)
    set xbk [expr {$x9+0.20}]
    mc::hw [expr {$xh0-0.13}] $xbk $L3
    mc::R metal1 [expr {$xbk-0.64}] 2.40 $xbk [expr {$L3+0.08}]
    dict set pins B_hi [list [expr {$xbk-0.64}] 2.40 $xbk [expr {$L3+0.08}]]
    # pin pads: A_hi on riser 1, A_lo on riser 3 at L1 height, B_lo on the L1 arch (B_hi:
    # the hop above); on each, a router's Via1 with its Metal1 pad fits over one point of
    # the pin grid: A_hi (4.32, 2.52), A_lo (5.76, 2.10), B_lo (7.20, 2.10), B_hi (10.08,
    # 2.52) in the bottom half row, the same x at y 7.56 - y in the top one
    set xa [expr {$x1+0.065}]; mc::pcont $xa 2.60 v
    mc::R metal1 [expr {$xa-0.08}] 2.40 [expr {$XS+1.12}] [expr {$L3+0.08}]
    dict set pins A_hi [list [expr {$xa-0.08}] 2.40 [expr {$XS+1.12}] [expr {$L3+0.08}]]
    set xc [expr {$x3+0.065}]; mc::pcont $xc $L1
    mc::R metal1 [expr {$xc-0.13}] 1.94 [expr {$xc+0.445}] 2.36
    dict set pins A_lo [list [expr {$xc-0.13}] 1.94 [expr {$xc+0.445}] 2.36]
    set xbl [expr {$XS+3.37}]
    mc::pcont $xbl $L1
    mc::R metal1 [expr {$xbl-0.28}] 1.94 [expr {$xbl+0.29}] 2.36
    dict set pins B_lo [list [expr {$xbl-0.28}] 1.94 [expr {$xbl+0.29}] 2.36]
    # the ng lane from G1 to zone L
    mc::hw [expr {$::XP+1.17-0.13}] [expr {$g1ng0+0.08}] $yLane
    # np on U1 from P1 to the precharge drain column
    mc::hw [expr {$::XP+0.15-0.08}] [expr {$p1np0+0.08}] $yU
    return $pins
}

# the precharge pair [np] CLK [VDD] CLK [ng] and the CLK riser; returns the np column x
proc pair {} {
    global XP ytp xclk yU yLane ybus
    set c {0.34 c}; set ci {0.38 c}
    lassign [mc::strip pdiff pmos pdiffc $XP $ytp [list $c {0.30} $ci {0.30} $c]] g cs
    lassign $g ga gb
    lassign [lmap p $cs {lindex $p 0}] xnp xvdd xng
    # gates: top endcaps, down to the bridge y 2.69..2.82
    foreach gx [list $ga $gb] {
        mc::R poly $gx $ytp [expr {$gx+0.13}] [expr {$ytp+0.18}]
        mc::R poly $gx 2.69 [expr {$gx+0.13}] [expr {$ytp-0.30}]
    }
    mc::R poly $ga 2.69 [expr {$xclk+0.065}] 2.82
    # CLK riser from the bus up to the bridge
    mc::R poly [expr {$xclk-0.065}] [expr {$ybus-0.065}] [expr {$xclk+0.065}] 2.82
    # VDD to the rail
    mc::vw $xvdd [expr {$ytp-0.28}] 3.78
    # np column from U1 up to its drain
    mc::vw $xnp [expr {$yU-0.08}] [expr {$ytp-0.28}]
    # ng drain onto the lane
    mc::R metal1 [expr {$xng-0.08}] [expr {$ytp-0.28}] [expr {$xng+0.08}] [expr {$yLane+0.08}]
    return [list $xnp $xng]
}

# ---------------------------------------------------------------------------------
# bottom half row: bits 1,0, NOR2 (GP)
mc::half 0
set pb [stacks]
lassign [pair] xnp xng
# NOR2: NMOS [VSS] np32 [GP] np10 [VSS] (0.30), PMOS [VDD] np32 [gpm] np10 [GP] (0.40)
set XN [expr {$XA+0.51}]
set c {0.34 c}; set ci {0.38 c}
lassign [mc::strip ndiff nmos ndiffc $XN $ytn [list $c {0.30} $ci {0.30} $c]] gn cn
lassign [mc::strip pdiff pmos pdiffc $XN $ytp [list $c {0.40} {0.38 n} {0.40} $c]] gp cp
lassign $gn n1 n2
foreach gx [list $n1 $n2] { mc::R poly $gx [expr {$ytn-0.30-0.18}] [expr {$gx+0.13}] [expr {$ytp+0.18}] }
lassign [lmap p $cn {lindex $p 0}] xs0 xgp xs1
lassign [lmap p $cp {lindex $p 0}] xvd - xgpp
mc::vw $xs0 0.0 1.42
mc::vw $xs1 0.0 1.42
mc::vw $xvd 3.02 3.78
# GP: NMOS middle up to U1 height, across to the PMOS right end column, up to it; the
# pin on that column, widened to x 2.05: a Via1 pad fits on the grid point (1.92, 2.52)
mc::vw $xgp 1.42 $yU
mc::hw [expr {$xgp-0.08}] [expr {$xgpp+0.08}] $yU
mc::vw $xgpp [expr {$yU-0.08}] 3.28
mc::R metal1 [expr {$xgpp-0.08}] 2.30 2.05 2.78
set GPpin [list [expr {$xgpp-0.08}] 2.30 2.05 2.78]
# np32 lands on c1 (x 1.035, under the Metal2 jumper), above GP's run on U1
set xj32 [expr {$XA+0.915}]
mc::pcont $xj32 2.10 via
mc::via $xj32 2.10 v
mc::R metal1 [expr {$xj32-0.145}] 1.94 [expr {$xj32+0.145}] 2.26
# np10 from its precharge column into c2 in GatPoly at y 2.20
mc::pcont $xnp 2.20 v
mc::R poly [expr {$n2}] 2.135 $xnp 2.265
# ng10: drop from the precharge drain to GatPoly, down to the bus y 0.43..0.56, left under
# the NOR2 to x 0.36, up to its jumper
set xd [expr {$xng-0.20}]
mc::pcont $xd 2.07 h
mc::R metal1 [expr {$xd-0.13}] 1.99 [expr {$xng+0.08}] 2.15
mc::vw $xng 1.99 3.02
mc::R poly [expr {$xd-0.065}] [expr {$ybus-0.065}] [expr {$xd+0.065}] 2.07
set xj10 [expr {$XA+0.20}]
mc::R poly [expr {$xj10-0.065}] [expr {$ybus-0.065}] [expr {$xd+0.065}] [expr {$ybus+0.065}]
mc::R poly [expr {$xj10-0.065}] [expr {$ybus-0.065}] [expr {$xj10+0.065}] 2.06
mc::pcont $xj10 2.06 via
mc::via $xj10 2.06 v
mc::R metal1 [expr {$xj10-0.145}] 1.90 [expr {$xj10+0.145}] 2.22
# CLK: poly contact on the riser, the CLK pin, the jumper
# (the via sits above the pin's grid point: a label over a via is cut back to bare Metal1;
# the pin reaches down to y 1.96 (M1.b from the wire at 1.76) so that a router's Via1 fits
# on the grid point (3.84, 2.10), clear of the CLK jumper's Metal2 from y 2.635: at
# (3.84, 2.52) alone the detailed router found no access point)
mc::pcont $xclk 2.54 v
mc::via $xclk 2.78 vv
mc::R metal1 [expr {$xclk-0.08}] 1.96 3.96 2.675
set CLKpin [list [expr {$xclk-0.08}] 1.96 3.96 2.675]

# ---------------------------------------------------------------------------------
# top half row: bits 3,2, AOI21 (GG)
mc::half 1
set pt [stacks]
lassign [pair] xnp xng
# AOI21: columns c1 ng10, c2 np32, c3 ng32
#   NMOS [ggn] ng10 [VSS] np32 [ggn] ng32 [GG]  (0.45)
#   PMOS [GG] ng10 [ggp] np32 [VDD] ng32 [GG]   (0.60 0.60 0.40)
lassign [mc::strip ndiff nmos ndiffc $XA $ytn [list $c {0.45} $ci {0.45} $ci {0.45} $c]] gn cn
lassign [mc::strip pdiff pmos pdiffc $XA $ytp [list $c {0.60} {0.38 n} {0.60} $ci {0.40} $c]] gp cp
lassign $gn a1 a2 a3
foreach gx [list $a1 $a2 $a3] { mc::R poly $gx [expr {$ytn-0.45-0.18}] [expr {$gx+0.13}] [expr {$ytp+0.18}] }
lassign [lmap p $cn {lindex $p 0}] xg0 xvs xg1 xgg
lassign [lmap p $cp {lindex $p 0}] xgl - xvd xgr
# ggn strap on U1
foreach x [list $xg0 $xg1] { mc::vw $x 1.42 [expr {$yU+0.08}] }
mc::hw [expr {$xg0-0.08}] [expr {$xg1+0.08}] $yU
mc::vw $xvs 0.0 1.16
mc::vw $xvd 3.02 3.78
# GG: strap under the PMOS (y 2.40..2.56), right column from the NMOS end to the PMOS end
mc::vw $xgl 2.40 3.02
mc::R metal1 [expr {$xgl-0.08}] 2.40 [expr {$xgr+0.08}] 2.70
mc::vw $xgr 1.16 3.28
# the GG pin: the right column widened to x 2.05, so that a router's Via1 fits on the grid
# point (1.92, 5.04), clear of the Metal2 jumpers at x 0.32 and 1.035
mc::R metal1 [expr {$xgr-0.08}] 2.36 2.05 2.76
set GGpin [list [expr {$xgr-0.08}] [mc::Y 2.76] 2.05 [mc::Y 2.36]]
# ng10 lands on c1 through a tab to the left (x 0.36)
mc::pcont $xj10 2.06 via
mc::R poly $xj10 1.99 [expr {$a1+0.13}] 2.13
mc::via $xj10 2.06 v
mc::R metal1 [expr {$xj10-0.225}] 1.955 [expr {$xj10+0.225}] 2.165
# np32 lands on c2 (x 1.075), and its jumper runs on to the np32 column of the pair
mc::pcont $xj32 2.06 via
mc::via $xj32 2.06 v
mc::R metal1 [expr {$xj32-0.225}] 1.955 [expr {$xj32+0.225}] 2.165
mc::via $xnp 2.06 v
mc::R metal2 [expr {$xj32-0.10}] 1.96 [expr {$xnp+0.10}] 2.16
# ng32: drop from the precharge drain to GatPoly, left into c3 at y 2.20
set xd [expr {$xng-0.20}]
mc::pcont $xd 2.20 h
mc::R metal1 [expr {$xd-0.13}] 2.12 [expr {$xng+0.08}] 2.28
mc::vw $xng 2.12 3.02
mc::R poly $a3 2.135 $xd 2.265
# CLK poly contact and jumper landing
mc::pcont $xclk 2.54 v
mc::via $xclk 2.78 vv
mc::R metal1 [expr {$xclk-0.08}] 2.32 [expr {$xclk+0.08}] 2.66

# ---------------------------------------------------------------------------------
# Metal2 jumpers across the VDD rail (cell coordinates)
mc::half 0
mc::R metal2 [expr {$xj10-0.10}] 2.06 [expr {$xj10+0.10}] [expr {7.56-2.06}]
mc::R metal2 [expr {$xj32-0.10}] 2.06 [expr {$xj32+0.10}] [expr {7.56-2.06}]
mc::R metal2 [expr {$xclk-0.10}] 2.78 [expr {$xclk+0.10}] [expr {7.56-2.78}]

# ---------------------------------------------------------------------------------
# ports (cell coordinates): schematic pin order
proc tb {r} { lassign $r x0 y0 x1 y1; return [list $x0 [expr {7.56-$y1}] $x1 [expr {7.56-$y0}]] }
set i 0
foreach {name r use class} [list \
    A0 [dict get $pb A_lo] signal input \
    A1 [dict get $pb A_hi] signal input \
    A2 [tb [dict get $pt A_lo]] signal input \
    A3 [tb [dict get $pt A_hi]] signal input \
    B0 [dict get $pb B_lo] signal input \
    B1 [dict get $pb B_hi] signal input \
    B2 [tb [dict get $pt B_lo]] signal input \
    B3 [tb [dict get $pt B_hi]] signal input \
    CLK $CLKpin clock input \
    GG $GGpin signal output \
    GP $GPpin signal output] {
    incr i
    mc::pin $name $i {*}$r $use $class
}
mc::pin VDD 12 0 3.56 $W 4.00 power bidirectional abutment
mc::pin VSS 13 0 -0.22 $W 0.22 ground bidirectional abutment
mc::pin VSS 13 0 7.34 $W 7.78 ground bidirectional abutment

box 0 0 [mc::um $W] [mc::um 7.56]
# Magic 8.3 takes (and reports) FIXED_BBOX in microns
property FIXED_BBOX "0 0 $W $MC(cell_h)"
property LEFclass CORE
property LEFsite me_site
property LEFsymmetry "X Y"
select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts "draw: Magic DRC [drc list count total] errors"
foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] [lrange [lindex $boxes 0] 0 3]" }
save $out/$cell.mag
puts "draw: saved $out/$cell.mag"
} err]} { puts "error: draw $cell: $err" }
quit -noprompt
