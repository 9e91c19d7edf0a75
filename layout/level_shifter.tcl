# level_shifter: 1.8 V logic (A, DVDD) to AVDD, true Y and complement Y_B, drawn in Magic from nothing
# (schematic xschem/level_shifter.sch). make build/layout/level_shifter.gds runs this in build/layout.
#
# Floor plan (x to the right, y up; um), mirror-symmetric about x = 0 above the lower channel:
#   P row (AVDD n-well, one well)   MPY  | MP1  MP2 | MPYB      AVDD rail (met1) along the top
#   channel                         qb and q lines (met1), every vertical on met2; Y leaves at the
#                                   left edge, Y_B at the right edge (met2)
#   N row (p-substrate, AVSS rings) MNY  | MN1  MN2 | MNYB
#   lower channel                   AVSS rail (met1); A and a_b rise on met2 to MN1's and MN2's gates
#   D row (DVDD domain)                  MNI   MPI              DVSS (met2) left, DVDD (met1) right
# MP1/MP2 and MN1/MN2 sit side by side, each pair mirrored about x = 0, so that the two halves of the
# latch see the same devices, wells and wiring: the pair's match sets how far the Y and Y_B edges
# differ. The output inverters sit at the outer ends beside their own pins, loading q and qb alike.
# The input inverter has a row of its own under the core: its n-well on DVDD stays clear of the
# AVDD well, and A and a_b rise from the middle of the cell to the two pull-downs.
# Bodies: every nfet sits in the one p-substrate (no deep n-well), so all their tap rings are one net,
# AVSS; MNI's source alone is on DVSS (the schematic gives MNI's body AVSS for that reason).
# Port order (the schematic's .subckt): A Y Y_B DVDD DVSS AVDD AVSS.

# ---- sizes, um: the schematic's W, L and nf (LVS compares them within 1 %); w is per finger ----
set mn_size  {w 4 l 0.5 nf 2}   ;# MN1, MN2: W=8 nf=2, overpower the weak pfets with only DVDD on the gate
set mp_size  {w 1 l 2   nf 1}   ;# MP1, MP2: W/L 0.5, the weak cross-coupled pair
set ny_size  {w 2 l 0.5 nf 1}   ;# MNY, MNYB: output inverters' nfets
set py_size  {w 5 l 0.5 nf 1}   ;# MPY, MPYB: output inverters' pfets (2.5x)
set ni_size  {w 1 l 0.5 nf 1}   ;# MNI: DVDD inverter nfet
set pi_size  {w 3 l 0.5 nf 1}   ;# MPI: DVDD inverter pfet

# ---- placement, um ----
set xc   2.29    ;# core columns at -xc, +xc: the pfets' wells (half-width 2.29) abut at x = 0
set xo   6.20    ;# output inverters: their nfets keep 0.7 um of hvi spacing from MN1/MN2's
set yr   4.79    ;# P row: bottom edge of the pfets' tap rings, 1.4 um of channel above the N row
set ha   3.20    ;# qb line (met1, centre)
set hb   3.90    ;# q line (met1, centre)
set rail_y -3.65 ;# AVSS rail (met1, centre), under the N row
set yn  -6.10    ;# D row: MNI's diffusion centre, its hvi 1 um below the N row's
set gx   0.395   ;# gate vias of MN1/MN2 and MP1/MP2's inner offsets: on the inner finger pads

set cell level_shifter
snap internal
foreach f [glob -nocomplain ${cell}*.mag] { file delete $f }

proc u {x} { return [expr {round($x * 200.0)}] }      ;# um -> Magic internal units (5 nm)
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# square via1 at (x, y) with a 0.38 um pad on met1 and met2
proc via {x y} {
    foreach m {m1 m2} { rect $m [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}] }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc vwire {layer x y1 y2 {h 0.16}} { rect $layer [expr {$x - $h}] [expr {min($y1,$y2)}] [expr {$x + $h}] [expr {max($y1,$y2)}] }
proc hwire {layer x1 x2 y {h 0.16}} { rect $layer [expr {min($x1,$x2)}] [expr {$y - $h}] [expr {max($x1,$x2)}] [expr {$y + $h}] }
proc pin {name layer x1 y1 x2 y2 idx} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# A kit device as its own subcell, drawn by the kit's generator with one row of gate contacts, on
# side gs (-1 bottom, 1 top), and placed so that its diffusion's centre is at (x, y). Its geometry,
# from that generator (um, from the diffusion's centre): source/drain strips (met1 over li) at
# x = (k - nf/2)(l + 0.29), k = 0..nf, over |y| <= w/2; the gate pads (met1) over each finger at
# w/2 + 0.16 .. + 0.39 (0.205 .. 0.435 for the pfet) on side gs; the tap ring's li centre line at
# w/2 + 0.965 (pfet 1.015) on the contact side, w/2 + 0.655 on the other, x(nf) + 0.67 on the sides.
# The generator centres the cell on its box, which the one-sided contacts shift by 0.155 (pfet 0.18).
proc device {name type x y size gs ring} {
    set gen sky130_fd_pr__${type}_g5v0d10v5
    load $name -silent
    set p [dict merge [sky130::${gen}_defaults] $size {guard 1}]
    dict set p topc [expr {$gs > 0}]
    dict set p botc [expr {$gs < 0}]
    foreach s {l r t b} { dict set p viag$s [expr {$s in $ring ? 100 : 0}] }
    sky130::${gen}_draw $p
    load $::cell -silent
    set off [expr {$type eq "nfet" ? 0.155 : 0.18}]
    box values 0 0 0 0
    getcell $name child 0 0 parent [u $x] [u [expr {$y + $gs * $off}]]
    set w [dict get $size w]
    set pc [expr {$type eq "nfet" ? 0.16 : 0.205}]
    set rc [expr {$type eq "nfet" ? 0.965 : 1.015}]
    return [dict create x $x y $y w $w nf [dict get $size nf] p [expr {[dict get $size l] + 0.29}] \
        gs $gs gy [expr {$y + $gs * ($w / 2.0 + $pc + 0.115)}] \
        rg [expr {$y + $gs * ($w / 2.0 + $rc)}] ro [expr {$y - $gs * ($w / 2.0 + 0.655)}]]
}
proc sx {d k} { expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * [dict get $d p]} }   ;# strip k
# strip k tied on li to the tap ring on the side without gate contacts (source = body)
proc src_to_ring {d k} {
    set x [sx $d $k]
    set y0 [expr {[dict get $d y] - [dict get $d gs] * ([dict get $d w] / 2.0 - 0.1)}]
    set y1 [expr {[dict get $d ro] - [dict get $d gs] * 0.05}]
    rect li [expr {$x - 0.085}] [expr {min($y0,$y1)}] [expr {$x + 0.085}] [expr {max($y0,$y1)}]
}
# a via1 on gate pad(s): the pad's met1 grown away from the diffusion to hold it
proc gate_via {d x} {
    set gs [dict get $d gs]
    set yv [expr {[dict get $d gy] + $gs * 0.075}]
    via $x $yv
    return $yv
}

load $cell -silent

# ---- N row: the pull-downs MN1 (A) and MN2 (a_b), gates from below; the output nfets outside ----
# MN1/MN2's rings are strapped on their outer sides, the output nfets' on their bottom sides, to the
# AVSS rail; sources tie to their rings on li on the side away from the gate contacts.
set mn1 [device ${cell}_mn1 nfet [expr {-$xc}] 0 $mn_size -1 {l}]
set mn2 [device ${cell}_mn2 nfet $xc 0 $mn_size -1 {r}]
set ybot [expr {-[dict get $mn_size w] / 2.0 - 1.05}]              ;# the N row's ring bottoms
set yny  [expr {$ybot + [dict get $ny_size w] / 2.0 + 0.74}]
set mny  [device ${cell}_mny nfet [expr {-$xo}] $yny $ny_size 1 {b}]
set mnyb [device ${cell}_mnyb nfet $xo $yny $ny_size 1 {b}]
foreach d [list $mn1 $mn2] { src_to_ring $d 0; src_to_ring $d 2 }
src_to_ring $mny 1
src_to_ring $mnyb 0
# gate pads of both fingers on one met1 bar, a via1 on the inner pad
foreach d [list $mn1 $mn2] {
    set gy [dict get $d gy]
    rect m1 [expr {[dict get $d x] - 0.625}] [expr {$gy - 0.115}] [expr {[dict get $d x] + 0.625}] [expr {$gy + 0.115}]
}
set yga [gate_via $mn1 [expr {-$xc + $gx}]]
set ygb [gate_via $mn2 [expr {$xc - $gx}]]

# ---- P row: the cross-coupled pair MP1 (gate q, drain qb) and MP2, the output pfets outside ----
set py0 [expr {$yr + 0.5 + 1.1}]
set py1 [expr {$yr + [dict get $py_size w] / 2.0 + 1.1}]
set mp1  [device ${cell}_mp1 pfet [expr {-$xc}] $py0 $mp_size -1 {t}]
set mp2  [device ${cell}_mp2 pfet $xc $py0 $mp_size -1 {t}]
set mpy  [device ${cell}_mpy pfet [expr {-$xo}] $py1 $py_size -1 {t}]
set mpyb [device ${cell}_mpyb pfet $xo $py1 $py_size -1 {t}]
# one n-well over the whole row (AVDD): the devices' own wells leave 0.08 um gaps, and wells of
# one net closer than 1.27 um must be one (nwell.2a)
rect nwell [expr {-$xo - 1.54}] [expr {$yr - 0.39}] [expr {$xo + 1.54}] [expr {[dict get $mpy ro] + 0.475}]
# sources: the pair's inner strips, the output pfets' inner strips, tied to the n-tap rings (AVDD)
src_to_ring $mp1 1
src_to_ring $mp2 0
src_to_ring $mpy 1
src_to_ring $mpyb 0

# ---- channel: qb line at ha, q line at hb (met1); each half's verticals on met2 ----
# qb: MN1's drain, MP1's outer drain, MP2's gate, the Y inverter's gates. q mirrors it. The pfets'
# gate vias sit gx inward of the pad's centre, clear of the pull-downs' drains below them.
set gp1 [gate_via $mp1 [expr {-$xc + 0.6}]]
set gp2 [gate_via $mp2 [expr {$xc - 0.6}]]
foreach {s h dn dp gp yg} [list -1 $ha $mn1 $mp1 $mp2 $gp2  1 $hb $mn2 $mp2 $mp1 $gp1] {
    set xd [expr {$s * $xc}]
    via $xd 0
    vwire m2 $xd 0 $h
    via $xd $h
    set xpd [sx $dp [expr {$s < 0 ? 0 : 1}]]
    via $xpd $py0
    vwire m2 $xpd $py0 $h
    via $xpd $h
    set xg [expr {-$s * ($xc - 0.6)}]
    vwire m2 $xg $yg $h
    via $xg $h
    # the line, from the output inverter's gates on this side to the other pfet's gate via
    hwire m1 [expr {$s * ($xo + 0.15)}] [expr {$xg - $s * 0.19}] $h 0.2
}
# output inverters: gates on met1 stubs from their pads to their side's line; drains joined on met2
foreach {s h dn dp} [list -1 $ha $mny $mpy  1 $hb $mnyb $mpyb] {
    set x [expr {$s * $xo}]
    vwire m1 $x [dict get $dn gy] $h 0.15
    vwire m1 $x [dict get $dp gy] $h 0.15
    set xd [sx $dn [expr {$s < 0 ? 0 : 1}]]
    via $xd $yny
    via $xd $py1
    vwire m2 $xd $yny $py1
    # out to the cell's edge between the two lines
    hwire m2 $xd [expr {$s * ($xo + 1.54)}] [expr {($ha + $hb) / 2.0}]
}

# ---- AVDD: the pfets' ring tops to one met1 rail along the top ----
set ytop [dict get $mpy ro]
hwire m1 [expr {-$xo - 1.54}] [expr {$xo + 1.54}] $ytop 0.25
foreach d [list $mp1 $mp2] { vwire m1 [dict get $d x] [dict get $d ro] $ytop 0.3 }

# ---- AVSS: the N row's rings to the rail under it ----
hwire m1 [expr {-$xo - 1.54}] [expr {$xo + 1.54}] $rail_y 0.25
foreach d [list $mny $mnyb] { vwire m1 [dict get $d x] [dict get $d ro] $rail_y 0.4 }
foreach {d s} [list $mn1 -1 $mn2 1] {
    vwire m1 [expr {[dict get $d x] + $s * ([sx $d 2] - [dict get $d x] + 0.67)}] [expr {$ybot + 0.6}] $rail_y 0.115
}

# ---- D row: MNI (left) and MPI (right), gates from above on one A bar ----
# MPI's gate pads are level with MNI's; MNI's ring is AVSS (the substrate), strapped up to the rail;
# its source alone goes to DVSS, on met2 down to the left edge.
set mni [device ${cell}_mni nfet [expr {-$xc + $gx}] $yn $ni_size 1 {t}]
set ypi [expr {$yn - 1.045}]
set mpi [device ${cell}_mpi pfet $xc $ypi $pi_size 1 {b}]
src_to_ring $mpi 1
vwire m1 [dict get $mni x] [dict get $mni rg] $rail_y 0.4
# A: the bar through both gate pads, from the left edge; up on met2 from MNI's pad to MN1's gate
set ya [dict get $mni gy]
hwire m1 [expr {-$xo - 1.54}] [expr {$xc + 0.23}] $ya 0.115
set yva [gate_via $mni [dict get $mni x]]
vwire m2 [dict get $mni x] $yva $yga
# a_b: MNI's and MPI's inner drains on met2 at yn, up to MN2's gate
set xab [expr {$xc - $gx}]
via [sx $mni 1] $yn
via $xab $yn
hwire m2 [sx $mni 1] $xab $yn
vwire m2 $xab $yn $ygb
# DVSS: MNI's outer strip down to the bottom and out to the left edge (met2)
set ybb [expr {[dict get $mpi ro] - 0.05}]
via [sx $mni 0] $yn
vwire m2 [sx $mni 0] $yn $ybb
hwire m2 [expr {-$xo - 1.54}] [sx $mni 0] $ybb
# DVDD: MPI's ring bottom (its source on it) out to the right edge (met1)
hwire m1 [expr {$xc - 1.2}] [expr {$xo + 1.54}] $ybb 0.2

# ---- ports, on metal, in the schematic's order ----
set xl [expr {-$xo - 1.54}]
set xr [expr {$xo + 1.54}]
set ym [expr {($ha + $hb) / 2.0}]
pin A    m1 $xl [expr {$ya - 0.115}] [expr {$xl + 0.6}] [expr {$ya + 0.115}] 1
pin Y    m2 $xl [expr {$ym - 0.16}] [expr {$xl + 0.6}] [expr {$ym + 0.16}] 2
pin Y_B  m2 [expr {$xr - 0.6}] [expr {$ym - 0.16}] $xr [expr {$ym + 0.16}] 3
pin DVDD m1 [expr {$xr - 0.6}] [expr {$ybb - 0.2}] $xr [expr {$ybb + 0.2}] 4
pin DVSS m2 $xl [expr {$ybb - 0.16}] [expr {$xl + 0.6}] [expr {$ybb + 0.16}] 5
pin AVDD m1 $xl [expr {$ytop - 0.25}] [expr {$xl + 0.6}] [expr {$ytop + 0.25}] 6
pin AVSS m1 $xl [expr {$rail_y - 0.25}] [expr {$xl + 0.6}] [expr {$rail_y + 0.25}] 7

select top cell
puts "level_shifter: [box values] (internal units of 5 nm)"
drc check
drc catchup
foreach {why boxes} [drc listall why] { puts "Magic DRC: $why at [lindex $boxes 0] ([llength $boxes])" }
gds write $cell
quit -noprompt
