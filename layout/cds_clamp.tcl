# cds_clamp: clamp CDS of the arclume column, drawn in Magic from nothing.
# make build/layout/cds_clamp.gds runs this in build/layout; it writes cds_clamp.gds there.
#
#   Cc  two stacks of two 32 x 32 um MIMs: cap_mim_m3_1 (XC1, XC2: capm over met3) under
#       cap_mim_m3_2 (XC3, XC4: capm2 over met4) on the same footprint. B is the middle plate (capm
#       -> via3 -> met4 -> bottom of capm2), COL the outer ones (met3 below, met5 above): the sampled
#       node sits shielded between the driven column's plates, and met3's substrate capacitance
#       hangs on COL, which the column's follower drives.
#   M1, M2  clamp TG (B to its far side vc) in a column at B's right edge; CLAMP and CLAMP_B leave it
#       on the far side of the gates, outward, never alongside B.
#   MV2, MV4  the gain's static mode gates (vc to VCDS in x2, to VCDS4 in x4) in a second column to
#       the right: their junctions sit on vc and the references, none on B.
#   M3  column sink beside COL's via stack, at the array's left edge.
# Port order (the schematic's .subckt): COL B VCDS VCDS4 CLAMP CLAMP_B G4 G4_B VBN_COL AVDD AVSS.

# ---- sizes, um: the schematic's W, L and nf (LVS compares them within 1 %) ----
set cc_side   32.0   ;# one MIM of Cc; 4 of them give 8.3 pF
set cc_gap     2.0   ;# between stacks: capm and capm2 spacing (1.2 um) with margin
set m1_size  {w 2  l 0.5 nf 1}   ;# clamp nfet: Ron ~5 kohm, tau 45 ns on 9.3 pF
set m2_size  {w 4  l 0.5 nf 1}   ;# clamp pfet: twice M1, its charge offsets part of M1's
set mv_size  {w 8  l 0.5 nf 1}   ;# mode gates MV2, MV4: ~1.2 kohm in series with the clamp TG
set sink_w   20.0                ;# column sink, total W (may change)
set sink_l    2.0
set sink_nf   2

# ---- placement, um ----
set sw_x    72.0     ;# TG column: 5 um right of the array's plates
set mv_x    80.0     ;# mode-gate column
set sink_gap 1.0     ;# column sink's tap ring to COL's met3 spine (left of the array)
set rail_y  -2.5     ;# AVSS rail (met2) under the block

set cell cds_clamp
snap internal
foreach f [glob -nocomplain ${cell}*.mag] { file delete $f }

proc u {x} { return [expr {round($x * 200.0)}] }      ;# um -> Magic internal units (5 nm)
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# square via of side s at (x, y) with a pad on each metal it joins: 0.06 um margin, at least
# 0.5 um on met3/met4 (their 0.24 um2 minimum area), 1.6 um on met5 (its minimum width)
proc via {v x y} {
    lassign [dict get {via1 {0.26 m1 m2} via2 {0.28 m2 m3} via3 {0.32 m3 m4} via4 {1.2 m4 m5}} $v] s lo hi
    set h [expr {$s / 2.0}]
    foreach m [list $lo $hi] {
        set p [expr {$m eq "m5" ? 0.8 : $h + 0.06}]
        if {$m in {m3 m4} && $p < 0.25} { set p 0.25 }
        rect $m [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    rect $v [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc stack {x y vias} { foreach v $vias { via $v $x $y } }
proc pin {name layer x1 y1 x2 y2 idx} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $idx
}

# A kit device as its own subcell, drawn by the kit's generator about its centre.
# Its geometry, from that generator (um, device frame): diffusion strips' m1 at
# x = (k - nf/2)(l + 0.29), k = 0..nf, over |y| <= w/2; gate contacts (m1) over each finger at
# |y| = w/2 + 0.275 (0.32 for the pfet); the guard ring's contacts at |x| = x(nf) + 0.67.
proc device {name gen params} {
    load $name -silent
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] {guard 1} $params]
    load $::cell -silent
}
proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [u $x] [u $y]
}
proc sd_x {p k} { expr {($k - [dict get $p nf] / 2.0) * ([dict get $p l] + 0.29)} }

# Unit of Cc: one stack of the two MIMs on a side x side footprint at (x, y). Each plate metal runs
# half the gap past the footprint, so stacks side by side join all three plates by abutment.
proc cc_unit {x y} {
    set s $::cc_side
    set g [expr {$::cc_gap / 2.0}]
    foreach m {m3 m4 m5} { rect $m [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $s + $g}] [expr {$y + $s + $g}] }
    foreach {cap cont} {mimcap mimcc mimcap2 mim2cc} {
        rect $cap  $x $y [expr {$x + $s}] [expr {$y + $s}]
        rect $cont [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $s - 0.2}] [expr {$y + $s - 0.2}]
    }
}

# Row (here a column) of switches at x: each entry {subcell generator size y side}, side -1 or 1.
# Left diffusion to the B bus, right diffusion to the VCDS bus (met2), gate contact led outward
# on met1 towards side, away from the other device; tap ring tied on its right side.
proc switch_row {x bus_x entries} {
    foreach e $entries {
        lassign $e name gen size y side
        device $name $gen [dict merge $size {viagr 100}]
        place $name $x $y
        set w [dict get $size w]
        set xl [expr {$x + [sd_x $size 0]}]
        set xr [expr {$x + [sd_x $size 1]}]
        rect m1 $bus_x [expr {$y - 0.15}] [expr {$xl + 0.115}] [expr {$y + 0.15}]  ;# to B
        via via1 $xr $y                                                          ;# to VCDS
        set gy [expr {$w / 2.0 + ($gen eq "sky130_fd_pr__pfet_g5v0d10v5" ? 0.32 : 0.275)}]
        set tip [expr {$y + $side * ($gy + 4.0)}]
        rect m1 [expr {$x - 0.15}] [expr {$y + $side * $gy}] [expr {$x + 0.15}] $tip
        lappend ::gate_tips [list $x $tip]
        lappend ::ring_x [expr {$x + [sd_x $size 1] + 0.67}]
    }
}

load $cell -silent

# ---- Cc: pattern table of stacks (column, row); each is one XC1..2 under one XC3..4 ----
foreach {c r} {0 0  1 0} {
    cc_unit [expr {$c * ($cc_side + $cc_gap)}] [expr {$r * ($cc_side + $cc_gap)}]
}
set ax2 [expr {2 * $cc_side + 1.5 * $cc_gap}]   ;# right edge of the plates
set ay  [expr {$cc_side / 2.0}]                 ;# B and COL leave the array at mid-height
# COL's met3 runs 2 um past B's met4 (1 um on the TG's side) and takes part of the fringe of B's plate edge
# to the substrate (B to AVSS, extracted: 8.8 fF without it, 7.2 fF with it).
set ay2 [expr {$cc_side + $cc_gap}]
rect m3 [expr {-1.5 * $cc_gap}] [expr {-1.5 * $cc_gap}] [expr {$ax2 + $cc_gap / 2.0}] [expr {$ay2 + $cc_gap / 2.0}]

# COL: met3 spine left of the array, one via3 and one via4 on a met4 island 1.8 um clear of the
# capm2 edge (cap2m.11), joining the met3 and met5 plates.
rect m3 -4.2 -1.0 -1.0 [expr {$cc_side + 1.0}]
rect m4 -3.8 [expr {$ay - 3.0}] -1.8 [expr {$ay + 2.0}]
rect m5 -3.8 [expr {$ay - 1.0}] 0.0 [expr {$ay + 1.0}]
via via4 -2.8 $ay
via via3 -2.8 [expr {$ay - 2.2}]

# ---- clamp TG at B's right edge: M2 (pfet, n-well) above, M1 (nfet) below ----
set bus_x [expr {$sw_x - 2.0}]
set gate_tips {}
set ring_x {}
switch_row $sw_x $bus_x [list \
    [list ${cell}_m1 sky130_fd_pr__nfet_g5v0d10v5 $m1_size [expr {$ay - 5.0}] -1] \
    [list ${cell}_m2 sky130_fd_pr__pfet_g5v0d10v5 $m2_size [expr {$ay + 5.0}]  1] ]
# B: met4 tab from the middle plate to the TG, down to a short met1 bus on the switches' left
rect m4 [expr {$ax2 - 0.5}] [expr {$ay - 1.0}] [expr {$bus_x + 0.4}] [expr {$ay + 1.0}]
stack $bus_x $ay {via3 via2 via1}
rect m1 [expr {$bus_x - 0.15}] [expr {$ay - 5.15}] [expr {$bus_x + 0.15}] [expr {$ay + 5.15}]
# vc: met2 over the switches' right diffusions, out to the mode gates' met1 bus
set mv_bus [expr {$mv_x - 2.0}]
set xr [expr {$sw_x + [sd_x $m1_size 1]}]
rect m2 [expr {$xr - 0.16}] [expr {$ay - 5.16}] [expr {$xr + 0.16}] [expr {$ay + 5.16}]
rect m2 [expr {$xr - 0.16}] [expr {$ay - 0.3}] [expr {$mv_bus + 0.16}] [expr {$ay + 0.3}]
set tg_tips $gate_tips
set tg_rings $ring_x
# taps: the nfet's ring to AVSS (down to the rail), the pfet's ring to AVDD (out to the right)
lassign $tg_rings rn rp
rect m1 [expr {$rn - 0.115}] [expr {$ay - 5.3}] [expr {$sw_x + 2.8}] [expr {$ay - 4.7}]
rect m1 [expr {$sw_x + 2.2}] $rail_y [expr {$sw_x + 2.8}] [expr {$ay - 4.7}]
via via1 [expr {$sw_x + 2.5}] $rail_y
rect m1 [expr {$rp - 0.115}] [expr {$ay + 4.7}] [expr {$sw_x + 4.0}] [expr {$ay + 5.3}]

# ---- mode gates: MV2 (x2, G4_B) below, MV4 (x4, G4) above; vc on their left (met1 bus), the
# references on their right (met2 out to the right edge), gates led outward like the clamp's ----
set gate_tips {}
set ring_x {}
set ymv2 [expr {$ay - 5.5}]
set ymv4 [expr {$ay + 5.5}]
switch_row $mv_x $mv_bus [list \
    [list ${cell}_mv2 sky130_fd_pr__nfet_g5v0d10v5 $mv_size $ymv2 -1] \
    [list ${cell}_mv4 sky130_fd_pr__nfet_g5v0d10v5 $mv_size $ymv4  1] ]
via via1 $mv_bus $ay
rect m1 [expr {$mv_bus - 0.15}] [expr {$ymv2 - 0.15}] [expr {$mv_bus + 0.15}] [expr {$ymv4 + 0.15}]
set xrv [expr {$mv_x + [sd_x $mv_size 1]}]
foreach y [list $ymv2 $ymv4] { rect m2 [expr {$xrv - 0.16}] [expr {$y - 0.3}] [expr {$mv_x + 4.0}] [expr {$y + 0.3}] }
# both rings (AVSS) joined on their right side and down to the rail
set rv [lindex $ring_x 0]
rect m1 [expr {$rv - 0.115}] $rail_y [expr {$rv + 0.115}] $ymv4
via via1 $rv $rail_y

# ---- column sink M3 beside COL: middle diffusion COL, outer ones AVSS, gate contacts on top ----
set sink [dict create w [expr {$sink_w / $sink_nf}] l $sink_l nf $sink_nf]
set sink_x [expr {-4.2 - $sink_gap - [sd_x $sink $sink_nf] - 0.815}]   ;# ring's outer edge at x(nf) + 0.815
device ${cell}_m3 sky130_fd_pr__nfet_g5v0d10v5 [dict merge $sink {viagl 100}]
place ${cell}_m3 $sink_x $ay
set sw2 [expr {$sink_w / $sink_nf / 2.0}]
set xg  [expr {$sink_x + [sd_x $sink $sink_nf] - 0.31}]   ;# inside the last finger's gate contact
# gate: join the fingers' top contacts, lead up to VBN_COL
rect m1 [expr {$sink_x - ($xg - $sink_x)}] [expr {$ay + $sw2 + 0.16}] $xg [expr {$ay + $sw2 + 0.39}]
rect m1 [expr {$sink_x - 0.15}] [expr {$ay + $sw2 + 0.16}] [expr {$sink_x + 0.15}] [expr {$cc_side + 3.0}]
# drain (COL): the middle strip and every second one from it, up to the met3 spine; sources the
# others (vias at +-2 um from the centre: fingers of 4.4 um or more)
for {set k 0} {$k <= $sink_nf} {incr k} {
    set x [expr {$sink_x + [sd_x $sink $k]}]
    if {($k - $sink_nf / 2) % 2 == 0} {
        stack $x [expr {$ay + 2.0}] {via1 via2}
    } else {
        via via1 $x [expr {$ay - 2.0}]
    }
}
rect m3 [expr {$sink_x + [sd_x $sink 0]}] [expr {$ay + 1.7}] -4.2 [expr {$ay + 2.3}]
# sources and the tap ring (AVSS): met2 strap at ay - 2, down to the rail
set xring [expr {$sink_x - [sd_x $sink $sink_nf] - 0.67}]
via via1 $xring [expr {$ay - 2.0}]
rect m2 [expr {$xring - 1.2}] [expr {$ay - 2.16}] [expr {$sink_x + [sd_x $sink $sink_nf] + 0.16}] [expr {$ay - 1.84}]
rect m2 [expr {$xring - 1.2}] [expr {$rail_y - 0.5}] [expr {$xring - 0.6}] [expr {$ay - 1.84}]
rect m2 [expr {$xring - 1.2}] [expr {$rail_y - 0.5}] [expr {$rv + 0.5}] [expr {$rail_y + 0.5}]

# ---- ports, on metal, in the schematic's order ----
lassign $tg_tips tn tp
lassign $gate_tips t2 t4
proc tip_pin {name t dir idx} {
    lassign $t x y
    pin $name m1 [expr {$x - 0.15}] [expr {min($y, $y + 0.6 * $dir)}] [expr {$x + 0.15}] [expr {max($y, $y + 0.6 * $dir)}] $idx
}
pin COL     m3 -4.2 $cc_side -1.0 [expr {$cc_side + 1.0}] 1
pin B       m4 [expr {$ax2 + 0.5}] [expr {$ay - 1.0}] [expr {$ax2 + 1.5}] [expr {$ay + 1.0}] 2
pin VCDS    m2 [expr {$mv_x + 3.4}] [expr {$ymv2 - 0.3}] [expr {$mv_x + 4.0}] [expr {$ymv2 + 0.3}] 3
pin VCDS4   m2 [expr {$mv_x + 3.4}] [expr {$ymv4 - 0.3}] [expr {$mv_x + 4.0}] [expr {$ymv4 + 0.3}] 4
tip_pin CLAMP   $tn  1 5
tip_pin CLAMP_B $tp -1 6
tip_pin G4      $t4 -1 7
tip_pin G4_B    $t2  1 8
pin VBN_COL m1 [expr {$sink_x - 0.15}] [expr {$cc_side + 2.4}] [expr {$sink_x + 0.15}] [expr {$cc_side + 3.0}] 9
pin AVDD    m1 [expr {$sw_x + 3.4}] [expr {$ay + 4.7}] [expr {$sw_x + 4.0}] [expr {$ay + 5.3}] 10
pin AVSS    m2 [expr {$xring - 1.2}] [expr {$rail_y - 0.5}] [expr {$xring}] [expr {$rail_y + 0.5}] 11

select top cell
drc check
drc catchup
foreach {why boxes} [drc listall why] { puts "Magic DRC: $why at [lindex $boxes 0] ([llength $boxes])" }
gds write $cell
quit -noprompt
