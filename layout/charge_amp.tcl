# charge_amp: the switched-capacitor charge amplifier with its five-transistor OTA
# (schematics xschem/charge_amp.sch and xschem/ota.sch; the .subckt port order is this cell's).
#
# Run from build/layout/ (make build/layout/charge_amp.gds):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/charge_amp.tcl
# Builds the cell from nothing, flattens it into one top cell and writes charge_amp.gds here.
#
# Floor plan (x to the right, y up; um):
#   left column   five switch rows, each a transmission gate, nfet then pfet: S1 (top), MG2 (C1x to
#                 c1l, x4), S2, MG1 (C1x to SUM, x2), S3 (bottom); their controls enter on metal2 at
#                 the left edge, above each row, away from SUM; G4 and G4_B join the mode rows on two
#                 metal1 lines down the left edge and run under the cell to the right
#   centre        C1 (4 units), C1x (4 units, the x4 bank) and C2 (2 units) in a 2 x 5 array, rows
#                 C1x C1 C2 C1 C1x in both, common centroid, inside a ring of 18 dummy units; CL
#                 (W=L=27) to its right, its bottom plate cll on its own metal3
#   below CL      MCL (cll to AVSS, x2) and MCX (cll to OUT, x4)
#   below         the OTA: input pair M1/M2 (16 fingers, ABBA in pairs), mirror M3/M4 beside it
#                 (8 fingers, ABBA), tail M5 (50 fingers) under both
# SUM is the MIMs' top plate (capm, contacted from metal4): the plate far from the substrate sits on
# the amplifier's summing node. SUM stays on metal4 from the array to S3 and MG1, the OTA's INN line
# and the cell's left edge (for the trim DAC), between AVSS metal4 (the dummies' plates and two
# shield strips). The bottom plates (metal3) of each array column's two units are joined by a narrow
# neck across a channel between the unit rows, where they meet the c1x and c1l buses (metal2). OUT's
# column (C2) goes straight down on metal1 under its own plate and the dummies to the OTA's output
# line, which takes OUT to S3, CL and the pin: no OUT bus passes under C1x's plates (SUM in x2).

# --- device sizes: the schematic's, not to be changed here ----------------------------------------
set CU    11.0    ;# C1/C2 unit MIM side (W=L=11: 0.249 pF)
set CLW   27.0    ;# CL side (W=L=27: 1.47 pF)
set PAIR  {w 10 l 2 nf 16}   ;# M1 + M2: each W=80 L=2 nf=8 (fingers of 10 um)
set MIRR  {w 10 l 4 nf 8}    ;# M3 + M4: each W=40 L=4 nf=4
set TAIL  {w 2 l 1 nf 50}    ;# M5: W=100 L=1 nf=50
# switches: name, nfet W, pfet W (all L=0.5, nf=1), and the nets on the rows' left / right contacts
set SWITCHES {
    S1  4 8 B     c1l
    MG2 4 4 c1x   c1l
    S2  6 6 VBIAS c1l
    MG1 2 2 c1x   SUM
    S3  6 6 SUM   OUT
}
set MCL {w 10 l 0.5 nf 2}    ;# CL's plate to AVSS: W=20 L=0.5 nf=2
set MCX 2                    ;# MCX nfet and pfet W (L=0.5, nf=1)
set LSW   0.5

# --- units and painting ---------------------------------------------------------------------------
proc um {v} { return [expr {round($v * 200.0)}] }          ;# Magic's internal grid is 5 nm
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc vbox {x y h} { box values [um [expr {$x-$h}]] [um [expr {$y-$h}]] [um [expr {$x+$h}]] [um [expr {$y+$h}]] }
proc via1 {x y} { vbox $x $y 0.15; sky130::via1_draw }
proc via2 {x y} { vbox $x $y 0.16; sky130::via2_draw }
proc via3 {x y} { vbox $x $y 0.20; sky130::via3_draw }
# metal2 up to metal4 at one point, with a metal3 landing large enough for its minimum area
proc via23 {x y} { via2 $x $y; via3 $x $y; rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}] }
# a tap ring's local interconnect up to metal1 (and further, to metal2 / metal3)
proc licon_up {x y top} {
    rect li [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    vbox $x $y 0.1; sky130::mcon_draw
    rect m1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    if {$top >= 2} { via1 $x $y }
    if {$top >= 3} { via2 $x $y }
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# --- a MOS row from the kit's generator, with its tap ring ---------------------------------------
# The generator centres the row on (cx, cy): contact k (k = 0..nf) sits at x = cx + (k - nf/2) p with
# p = L + 0.29; the gate contacts are on top. Returns a dict of the positions used for wiring.
proc mos {type cx cy params} {
    set n [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 {*}$params \
        guard 1 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    getcell $n child 0 0
    set w [dict get $params w]; set l [dict get $params l]; set nf [dict get $params nf]
    if {$type eq "nfet"} {set off 0.155; set gpc 0.275; set gy 0.81} else {set off 0.18; set gpc 0.32; set gy 0.835}
    set p [expr {$l + 0.29}]
    set glo [expr {$cy - $w/2.0 - $off}]
    set ghi [expr {$cy + $w/2.0 - $off}]
    return [dict create cx $cx cy $cy p $p nf $nf l $l glo $glo ghi $ghi yg [expr {$ghi + $gpc}] \
        rx [expr {$nf*$p/2.0 + 0.67}] ry [expr {$w/2.0 + $gy}]]
}
proc cx {d k} { expr {[dict get $d cx] + ($k - [dict get $d nf]/2.0) * [dict get $d p]} }        ;# contact k
proc gx {d j} { expr {[dict get $d cx] + ($j + 0.5 - [dict get $d nf]/2.0) * [dict get $d p]} }  ;# gate j
# source contact k strapped on local interconnect to the ring's bottom side (the body net)
proc src_to_ring {d k} {
    set x [cx $d $k]
    rect li [expr {$x-0.085}] [expr {[dict get $d cy] - [dict get $d ry] - 0.085}] \
            [expr {$x+0.085}] [expr {[dict get $d glo] + 0.3}]
}
# gate j's contact up to a metal2 line at y (metal1 stub, via1)
proc gate_to {d j y} {
    set x [gx $d $j]
    rect m1 [expr {$x-0.2}] [expr {[dict get $d yg] - 0.1}] [expr {$x+0.2}] [expr {$y+0.2}]
    via1 $x $y
}
# a horizontal metal2 line
proc hline {x1 x2 y {w 0.5}} { rect m2 $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }

# --- one MIM unit: bottom plate metal3, capm, its contact and metal4 on the top plate -------------
# (x, y) is the lower-left corner of the capm square; the caller draws the metal3 under it, 0.2
# beyond the capm on every side (capm.3 needs 0.14).
# The top plate is contacted along a 2 um strip through its middle, not over its whole area: Magic
# counts metal4-to-metal3 overlap through the capm (which screens it in silicon), and a full contact
# would book ~9 fF of false SUM-to-plate capacitance per unit.
set CCW 2.0
proc mim {x y side} {
    global CCW
    rect mimcap $x $y [expr {$x+$side}] [expr {$y+$side}]
    set y1 [expr {$y + $side/2.0 - $CCW/2.0}]
    set y2 [expr {$y + $side/2.0 + $CCW/2.0}]
    rect mimcc [expr {$x+0.2}] $y1 [expr {$x+$side-0.2}] $y2
    rect m4 [expr {$x+0.2}] $y1 [expr {$x+$side-0.2}] $y2
}

# --- one transmission-gate switch row: nfet at x 8, pfet at x 12.5, centred on yc ----------------
# Left contacts -> net on line yc+0.6, right contacts -> line yc-0.6 (metal2); the gates go up to the
# control lines above the row (nfet's, then pfet's), which run to the left edge (a port there unless
# the row's controls are the static G4 pair, joined below). The nfet's ring goes to AVSS (metal3 at
# x 2.2; tapped low, or high on a ring too short to clear the pfet's tap: that row's lines then start
# at x 7.4), the pfet's ring and well to AVDD (metal3 at x 1.0).
proc switch_row {yc wn wp ctl ctlb {pins 1}} {
    global LSW
    set dn [mos nfet 8.0 $yc [list w $wn l $LSW nf 1]]
    set dp [mos pfet 12.5 $yc [list w $wp l $LSW nf 1]]
    set wm [expr {max($wn, $wp)}]
    set yc1 [expr {$yc + $wm/2.0 + 1.5}]
    set yc2 [expr {$yc1 + 0.9}]
    foreach d [list $dn $dp] {
        via1 [cx $d 0] [expr {$yc + 0.6}]
        via1 [cx $d 1] [expr {$yc - 0.6}]
    }
    gate_to $dn 0 $yc1
    gate_to $dp 0 $yc2
    hline 0 [expr {[gx $dn 0] + 0.2}] $yc1
    hline 0 [expr {[gx $dp 0] + 0.2}] $yc2
    if {$pins} {
        pin $ctl m2 0 [expr {$yc1-0.25}] 0.5 [expr {$yc1+0.25}]
        pin $ctlb m2 0 [expr {$yc2-0.25}] 0.5 [expr {$yc2+0.25}]
    }
    # bodies: nfet ring (left side) -> AVSS, pfet ring (bottom side) -> AVDD, both on metal2 stubs
    set xr [expr {8.0 - [dict get $dn rx]}]
    set yt [expr {$wn >= 4 ? $yc - 1.6 : $yc + 0.9}]
    licon_up $xr $yt 2
    hline 2.0 $xr $yt 0.4
    via2 2.2 $yt
    set yr [expr {$yc - [dict get $dp ry]}]
    licon_up 12.5 $yr 2
    hline 0.8 12.5 $yr 0.4
    via2 1.0 $yr
    return [list [expr {$yc + 0.6}] [expr {$yc - 0.6}]]
}

# ==================================================================================================
load charge_amp_h
snap internal            ;# box values below are in internal units (5 nm), as proc um gives

# --- capacitor array ------------------------------------------------------------------------------
set AX 19.0             ;# array's lower-left corner (metal3 of the dummy ring)
set AY 0.0
set G  1.2              ;# metal3 gap between plates of different nets: capm to unrelated metal3 is
                        ;#   0.2 + 1.2 = 1.4 um (capm.11 asks 1.34)
set CH 4.2              ;# capm gap inside a column strip (channel for the c1x, c1l and OUT buses)
set P  [expr {$CU + 0.4 + $G}]                     ;# column pitch 12.6
set NC 6                ;# columns 0..NC, the outer two dummies
# capm lower-left corners: columns 0..6 (0 and 6 dummies), rows 0..3 (0 and 3 dummies)
for {set c 0} {$c <= $NC} {incr c} { set capx($c) [expr {$AX + 0.2 + $c*$P}] }
set capy(0) [expr {$AY + 0.2}]
set capy(1) [expr {$capy(0) + $P}]
set capy(2) [expr {$capy(1) + $CU + $CH}]
set capy(3) [expr {$capy(2) + $P}]
set AX2 [expr {$capx($NC) + $CU + 0.2}]            ;# right edge of the array's metal3
set AY2 [expr {$capy(3) + $CU + 0.2}]              ;# top edge
set ych0 [expr {$capy(1) + $CU}]                   ;# channel: from the top of row 1's capm
set YC1X [expr {$ych0 + 0.9}]                      ;# c1x bus (metal2)
set YOUT [expr {$ych0 + 2.1}]                      ;# OUT's column leaves the channel here
set YC1L [expr {$ych0 + 3.3}]                      ;# c1l bus (metal2), 1.8 from c1x's

# the pattern table: inner columns 1..5 carry C1x C1 C2 C1 C1x in both unit rows, so C1, C1x, their
# sum and C2 share one centroid; OUT's column has C1's on both sides (its couplings stay off SUM)
set PATTERN {1 c1x 2 c1l 3 OUT 4 c1l 5 c1x}
foreach {c net} $PATTERN {
    # each unit's bottom plate (metal3), the column's two joined by a 0.6 um neck across the channel:
    # the buses pass under the other columns' necks only, not under their plates
    set xm [expr {$capx($c) + $CU/2.0}]
    foreach r {1 2} {
        rect m3 [expr {$capx($c)-0.2}] [expr {$capy($r)-0.2}] [expr {$capx($c)+$CU+0.2}] [expr {$capy($r)+$CU+0.2}]
        mim $capx($c) $capy($r) $CU
    }
    rect m3 [expr {$xm - 0.3}] $ych0 [expr {$xm + 0.3}] $capy(2)
    via2 $xm [dict get [dict create c1x $YC1X c1l $YC1L OUT $YOUT] $net]
    if {$net eq "OUT"} { set XOC $xm }
}
# SUM: one metal4 strap along each unit row over the top-plate contacts, joined by one strap up the
# gap between columns 1 and 2 (no metal3 under it), which also leaves the array downward
set SUMX [expr {$capx(2) - 0.8}]                     ;# centre of that gap
foreach r {1 2} {
    set yr [expr {$capy($r) + $CU/2.0}]
    rect m4 [expr {$capx(1) + 0.2}] [expr {$yr - $CCW/2.0}] [expr {$capx([expr {$NC-1}]) + $CU - 0.2}] [expr {$yr + $CCW/2.0}]
}
set SY1 [expr {$capy(1) + $CU/2.0 - $CCW/2.0}]
rect m4 [expr {$SUMX - 0.4}] $SY1 [expr {$SUMX + 0.4}] [expr {$capy(2) + $CU/2.0}]

# dummy ring: 18 units on one metal3 ring (AVSS), their top plates tied to it through via3 in the gaps
rect m3 $AX $AY $AX2 [expr {$capy(1) - 0.2 - $G}]
rect m3 $AX [expr {$capy(2) + $CU + 0.2 + $G}] $AX2 $AY2
rect m3 $AX $AY [expr {$capx(1) - 0.2 - $G}] $AY2
rect m3 [expr {$capx([expr {$NC-1}]) + $CU + 0.2 + $G}] $AY $AX2 $AY2
set dummies {}
for {set c 0} {$c <= $NC} {incr c} {
    for {set r 0} {$r < 4} {incr r} {
        if {$c == 0 || $c == $NC || $r == 0 || $r == 3} { lappend dummies [list $c $r] }
    }
}
foreach cr $dummies {
    lassign $cr c r
    mim $capx($c) $capy($r) $CU
}
# the dummies' metal4: one ring over their contacts, cut where SUM leaves downward (between the
# bottom dummies of columns 1 and 2)
set RX1 [expr {$capx(0) + 0.2}]; set RX2 [expr {$capx($NC) + $CU - 0.2}]
set RY1 [expr {$capy(0) + 0.2}]; set RY2 [expr {$capy(3) + $CU - 0.2}]
set IX1 [expr {$capx(0) + $CU - 0.2}]; set IX2 [expr {$capx($NC) + 0.2}]
set IY1 [expr {$capy(0) + $CU - 0.2}]; set IY2 [expr {$capy(3) + 0.2}]
rect m4 $RX1 $RY1 [expr {$SUMX - 1.0}] $IY1
rect m4 [expr {$SUMX + 1.0}] $RY1 $RX2 $IY1
rect m4 $RX1 $IY2 $RX2 $RY2
rect m4 $RX1 $RY1 $IX1 $RY2
rect m4 $IX2 $RY1 $RX2 $RY2
# via3 ties in the ring's gaps: along the bottom and top rows, and beside the inner rows
for {set c 0} {$c < $NC} {incr c} {
    set xg [expr {$capx($c) + $CU + $G/2.0 + 0.2}]
    if {abs($xg - $SUMX) > 1.0} { via3 $xg [expr {$capy(0) + $CU/2.0}] }
    via3 $xg [expr {$capy(3) + $CU/2.0}]
}
foreach c [list 0 $NC] {
    set xg [expr {$capx($c) + $CU/2.0}]
    foreach yg [list [expr {$capy(0) + $CU + $G/2.0 + 0.2}] [expr {$ych0 + $CH/2.0}] \
                     [expr {$capy(2) + $CU + $G/2.0 + 0.2}]] { via3 $xg $yg }
}

# CL beside the array: its bottom plate cll on its own metal3 (to AVSS through MCL in x2, to OUT
# through MCX in x4), its top plate OUT
set CLX [expr {$AX2 + 1.2 + 0.2}]
set CLY [expr {($AY + $AY2)/2.0 - $CLW/2.0}]
rect m3 [expr {$CLX - 0.2}] [expr {$CLY - 0.2}] [expr {$CLX + $CLW + 0.2}] [expr {$CLY + $CLW + 0.2}]
mim $CLX $CLY $CLW
set XOUT [expr {$CLX + $CLW + 0.2 + 1.2 + 0.5}]     ;# OUT's metal3 riser on the right edge
rect m3 [expr {$XOUT - 0.5}] -11.0 [expr {$XOUT + 0.5}] [expr {$YOUT + 0.5}]
rect m4 [expr {$CLX + $CLW - 1.0}] [expr {$CLY + $CLW/2.0 - 1.0}] [expr {$XOUT + 0.3}] [expr {$CLY + $CLW/2.0 + 1.0}]
via3 $XOUT [expr {$CLY + $CLW/2.0}]

# buses in the channel: c1l to the left (S2, MG2, S1), c1x to the left (MG1, MG2)
set XC1L 15.3           ;# c1l riser (metal3) up to MG2 and S1
set XC1X 17.45          ;# c1x riser (metal3) down to MG1, up to MG2 (1.4 from the dummies' capm)
set XOUTL 17.2          ;# OUT riser (metal3) from the OTA's output line up to S3
hline 7.0 [expr {$capx(4) + $CU/2.0 + 0.3}] $YC1L 0.6
hline [expr {$XC1X - 0.3}] [expr {$capx(5) + $CU/2.0 + 0.3}] $YC1X 0.6
via2 $XC1L $YC1L
via2 $XC1X $YC1X
# OUT's column: metal1 from the channel down to y -6, then metal2 to the OTA's output line
via1 $XOC $YOUT
rect m1 [expr {$XOC - 0.15}] -6.0 [expr {$XOC + 0.15}] $YOUT
via1 $XOC -6.0

# --- switches: S2 in line with the c1l bus (its right line is the bus), MG2 and S1 above, MG1 and S3
# below; the mode rows' controls: MG2 nfet G4 / pfet G4_B, MG1 nfet G4_B / pfet G4 ----------------
set ysw(S1) 48.1                ;# rows 2 um apart in their HV n-wells (nwell.8)
set ysw(MG2) 37.4
set ysw(S2) [expr {$YC1L + 0.6}]
set ysw(MG1) 16.9
set ysw(S3) 8.0
set ctls(MG2) {G4 G4_B}
set ctls(MG1) {G4_B G4}
foreach {s wn wp left right} $SWITCHES {
    set wmax($s) [expr {max($wn, $wp)}]
    if {[info exists ctls($s)]} {
        set lines($s) [switch_row $ysw($s) $wn $wp {*}$ctls($s) 0]
    } else {
        set lines($s) [switch_row $ysw($s) $wn $wp $s ${s}_B]   ;# {left line y, right line y}
    }
}
set l1 $lines(S1); set l2 $lines(S2); set l3 $lines(S3); set lg2 $lines(MG2); set lg1 $lines(MG1)
set ysw1 $ysw(S1)
# S1: B to the left edge, c1l to its riser
hline 0 12.4 [lindex $l1 0]
pin B m2 0 [expr {[lindex $l1 0]-0.25}] 0.5 [expr {[lindex $l1 0]+0.25}]
hline 7.0 [expr {$XC1L + 0.3}] [lindex $l1 1]
rect m3 [expr {$XC1L - 0.3}] $YC1L [expr {$XC1L + 0.3}] [lindex $l1 1]
via2 $XC1L [lindex $l1 1]
# S2: VBIAS to the left edge and down to the OTA's INP line (metal3 at x 3.5)
hline 0 12.4 [lindex $l2 0]
pin VBIAS m2 0 [expr {[lindex $l2 0]-0.25}] 0.5 [expr {[lindex $l2 0]+0.25}]
# S3: OUT from its riser, SUM to its metal4 drop
hline 7.0 [expr {$XOUTL + 0.3}] [lindex $l3 1]
via2 $XOUTL [lindex $l3 1]
hline 7.0 15.6 [lindex $l3 0]
via23 15.3 [lindex $l3 0]
# MG2: c1x (left line) to its riser, c1l (right line) to the c1l riser
hline 7.4 [expr {$XC1X + 0.3}] [lindex $lg2 0]
via2 $XC1X [lindex $lg2 0]
hline 7.4 [expr {$XC1L + 0.3}] [lindex $lg2 1]
via2 $XC1L [lindex $lg2 1]
# MG1: c1x (left line) to its riser, SUM (right line) to SUM's metal4 drop
hline 7.4 [expr {$XC1X + 0.3}] [lindex $lg1 0]
rect m3 [expr {$XC1X - 0.3}] [lindex $lg1 0] [expr {$XC1X + 0.3}] [lindex $lg2 0]
via2 $XC1X [lindex $lg1 0]
hline 7.4 15.6 [lindex $lg1 1]
via23 15.3 [lindex $lg1 1]

# --- SUM on metal4: out of the array, to S3, to the left edge and down to the OTA -----------------
set YSUM -1.4           ;# SUM's horizontal run (metal4, 1.2 wide)
set YINN -4.2           ;# OTA's INN line (metal2)
set YINP -5.2           ;# OTA's INP line (metal2)
rect m4 [expr {$SUMX - 0.6}] [expr {$YINN - 0.3}] [expr {$SUMX + 0.6}] [expr {$capy(1) - 0.6}]
rect m4 [expr {$SUMX - 0.4}] [expr {$capy(1) - 0.6}] [expr {$SUMX + 0.4}] [expr {$SY1 + 0.1}]
rect m4 0 [expr {$YSUM - 0.6}] [expr {$SUMX + 0.6}] [expr {$YSUM + 0.6}]
rect m4 14.7 [expr {$YSUM - 0.6}] 15.9 [expr {[lindex $lg1 1] + 0.3}]
pin SUM m4 0 [expr {$YSUM - 0.6}] 1.0 [expr {$YSUM + 0.6}]
via23 $SUMX $YINN
# AVSS metal4 beside it: above (joined to the dummies' ring) and below
rect m4 0 0.0 14.1 0.6
rect m4 16.5 0.0 [expr {$RX1 + 0.4}] 0.6
rect m4 0 -3.4 [expr {$SUMX - 1.2}] -2.6
via3 2.2 0.3
via3 2.2 -3.0
via3 [expr {$AX + 1.0}] -3.0

# --- OTA ----------------------------------------------------------------------------------------------
set XP [expr {$AX + 20.0}]   ;# input pair's centre
set YP -12.0
set dpair [mos nfet $XP $YP $PAIR]
set XM [expr {$XP + [dict get $dpair rx] + 0.3 + 3.0 + 18.3}]
set dmir [mos pfet $XM $YP $MIRR]
set XT [expr {$XP + 19.0}]
set YT [expr {$YP - 9.0}]
set dtail [mos nfet $XT $YT $TAIL]

set YTL [expr {$YP - 3.5}]   ;# tail (pair sources)
set YD1 [expr {$YP - 1.0}]   ;# d1 (M1 and M3 drains, mirror gates)
set YO  [expr {$YP + 1.5}]   ;# OUT (M2 and M4 drains)
# input pair: drains in pairs by the pattern A B B A A B B A (A = M1 -> d1, B = M2 -> OUT),
# so the fingers run AABBBBAAAABBBBAA: common centroid; the tap ring closes both ends
set PPAT {A B B A A B B A}
for {set k 0} {$k <= 16} {incr k} {
    if {$k % 2 == 0} { via1 [cx $dpair $k] $YTL } else {
        if {[lindex $PPAT [expr {($k-1)/2}]] eq "A"} { via1 [cx $dpair $k] $YD1 } else { via1 [cx $dpair $k] $YO }
    }
}
for {set j 0} {$j < 16} {incr j} {
    if {[lindex $PPAT [expr {$j/2}]] eq "A"} { gate_to $dpair $j $YINP } else { gate_to $dpair $j $YINN }
}
hline [expr {[cx $dpair 0] - 0.2}] [expr {[cx $dpair 16] + 0.2}] $YTL
hline 3.2 [expr {[gx $dpair 15] + 0.2}] $YINP
hline [expr {[gx $dpair 2] - 0.2}] [expr {[gx $dpair 13] + 0.2}] $YINN
# VBIAS riser (metal3) from S2's line down to INP
rect m3 3.2 [expr {$YINP - 0.3}] 3.8 [lindex $l2 0]
via2 3.5 [lindex $l2 0]
via2 3.5 $YINP
# mirror: drains A B B A (A = M3 -> d1, B = M4 -> OUT), fingers AABBBBAA; sources to the n-tap
# ring (AVDD)
set MPAT {A B B A}
for {set k 0} {$k <= 8} {incr k} {
    if {$k % 2 == 0} { src_to_ring $dmir $k } else {
        if {[lindex $MPAT [expr {($k-1)/2}]] eq "A"} { via1 [cx $dmir $k] $YD1 } else { via1 [cx $dmir $k] $YO }
    }
}
# mirror gates: one metal1 bar, down to d1 on metal3
set yg [dict get $dmir yg]
rect m1 [expr {[gx $dmir 0] - 0.2}] [expr {$yg - 0.115}] [expr {[gx $dmir 7] + 0.2}] [expr {$yg + 0.115}]
set xg [gx $dmir 0]
via1 $xg $yg
via2 $xg $yg
rect m3 [expr {$xg - 0.3}] $YD1 [expr {$xg + 0.3}] $yg
via2 $xg $YD1
hline [expr {[cx $dpair 1] - 0.2}] [expr {[cx $dmir 7] + 0.2}] $YD1
hline [expr {$XOUTL - 0.3}] [expr {$XOUT + 0.3}] $YO
via2 $XOUT $YO
rect m2 [expr {$XOC - 0.25}] $YO [expr {$XOC + 0.25}] -6.0
# OUT up to S3 (its right line) on a metal3 riser
rect m3 [expr {$XOUTL - 0.3}] $YO [expr {$XOUTL + 0.3}] [lindex $l3 1]
via2 $XOUTL $YO
# tail: sources to the p-tap ring (AVSS), drains to the tail line, gates on one metal1 bar (VBN_OTA)
set YTT [expr {$YT - 0.3}]
for {set k 0} {$k <= 50} {incr k} {
    if {$k % 2 == 0} { src_to_ring $dtail $k } else { via1 [cx $dtail $k] $YTT }
}
hline [expr {[cx $dtail 1] - 0.2}] [expr {[cx $dtail 49] + 0.2}] $YTT
set yg [dict get $dtail yg]
rect m1 1.6 [expr {$yg - 0.115}] [expr {[gx $dtail 49] + 0.2}] [expr {$yg + 0.115}]
pin VBN_OTA m1 1.6 [expr {$yg - 0.115}] 2.1 [expr {$yg + 0.115}]
# pair sources down to the tail line (metal2)
set xl [expr {[cx $dtail 1]}]
rect m2 [expr {$xl - 0.25}] $YTT [expr {$xl + 0.25}] $YTL
# AVSS: the pair's and the tail's rings joined on local interconnect, the pair's ring up to the array
set xr [expr {$XP - [dict get $dpair rx]}]
rect li [expr {$XP - 2.0}] [expr {$YT + [dict get $dtail ry] - 0.1}] [expr {$XP - 1.0}] [expr {$YP - [dict get $dpair ry] + 0.1}]
licon_up $xr [expr {$YP + [dict get $dpair ry]}] 3
rect m3 [expr {$xr - 0.4}] [expr {$YP + [dict get $dpair ry]}] [expr {$xr + 0.4}] [expr {$AY + 1.0}]
# AVDD: a metal3 rail under the OTA, up the left edge to the switch pfets, and to the mirror's ring
set YVDD [expr {$YT - 3.5}]
set xmr [expr {$XM + [dict get $dmir rx]}]
rect m3 0.6 [expr {$YVDD - 0.5}] [expr {$xmr + 0.4}] [expr {$YVDD + 0.5}]
rect m3 0.6 [expr {$YVDD - 0.5}] 1.4 [expr {$ysw1 + 0.2}]
licon_up $xmr $YP 3
rect m3 [expr {$xmr - 0.4}] $YVDD [expr {$xmr + 0.4}] [expr {$YP + 4.0}]
pin AVDD m3 0.6 [expr {$YVDD - 0.5}] 2.0 [expr {$YVDD + 0.5}]
# AVSS: metal3 up the left edge (switch nfets' rings, the shields), the array's ring
rect m3 1.9 -3.4 2.5 [expr {$ysw1 - 1.3}]
pin AVSS m3 $AX [expr {$AY2 - 1.0}] [expr {$AX + 1.0}] $AY2

# --- CL's switches below CL: MCL (cll to AVSS, gate G4_B), MCX (cll to OUT, nfet G4, pfet G4_B) ----
set XL [expr {$CLX + 6.6}]; set YL 3.0       ;# MCL
set XN [expr {$XL + 7.0}];  set YX 5.0       ;# MCX nfet, its pfet 4.5 to the right
set dcl [mos nfet $XL $YL $MCL]
set dxn [mos nfet $XN $YX [list w $MCX l $LSW nf 1]]
set dxp [mos pfet [expr {$XN + 4.5}] $YX [list w $MCX l $LSW nf 1]]
set YG4 [expr {$YX + $MCX/2.0 + 1.5}]        ;# G4 and G4_B lines (metal2) above the switches
set YG4B [expr {$YG4 + 0.9}]
# MCL: sources to its ring, drain up a metal3 riser to CL's plate
src_to_ring $dcl 0
src_to_ring $dcl 2
via1 $XL $YL
via2 $XL $YL
rect m3 [expr {$XL - 0.3}] [expr {$YL - 0.3}] [expr {$XL + 0.3}] $CLY
# MCX: left contacts cll (from the riser), right contacts OUT (to OUT's riser on the right edge)
foreach d [list $dxn $dxp] {
    via1 [cx $d 0] [expr {$YX + 0.6}]
    via1 [cx $d 1] [expr {$YX - 0.6}]
}
hline $XL [expr {[cx $dxp 0] + 0.2}] [expr {$YX + 0.6}]
via2 $XL [expr {$YX + 0.6}]
hline [expr {[cx $dxn 1] - 0.2}] [expr {$XOUT + 0.3}] [expr {$YX - 0.6}]
via2 $XOUT [expr {$YX - 0.6}]
# gates: MCL's two and MCX's pfet on G4_B, MCX's nfet on G4
gate_to $dcl 0 $YG4B
gate_to $dcl 1 $YG4B
gate_to $dxp 0 $YG4B
gate_to $dxn 0 $YG4
set XG4 [expr {$XOUT - 5.3}]; set XG4B [expr {$XOUT - 4.1}]   ;# their risers (metal3)
hline [expr {[gx $dxn 0] - 0.2}] [expr {$XG4 + 0.3}] $YG4
hline [expr {[gx $dcl 0] - 0.2}] [expr {$XG4B + 0.3}] $YG4B
# bodies: MCL's ring on a metal3 bar from the dummy ring (AVSS), MCX's nfet ring to MCL's on local
# interconnect, MCX's pfet ring to AVDD on metal2 from the mirror's riser
set xl [expr {$XL - [dict get $dcl rx]}]
licon_up $xl 1.0 3
rect m3 [expr {$AX2 - 1.0}] 0.6 [expr {$xl + 0.2}] 1.4
rect li [expr {$XL + [dict get $dcl rx] - 0.1}] 3.8 [expr {$XN - [dict get $dxn rx] + 0.1}] 4.2
set xp [expr {$XN + 4.5}]; set yr [expr {$YX - [dict get $dxp ry]}]
licon_up $xp $yr 2
rect m2 [expr {$xp - 0.2}] [expr {$YP + 3.8}] [expr {$xp + 0.2}] $yr
hline $xmr [expr {$xp + 0.2}] [expr {$YP + 4.0}] 0.4
via2 $xmr [expr {$YP + 4.0}]

# --- G4 and G4_B: the mode rows' control lines joined on two metal1 lines down the left edge, then
# metal2 under the cell to two metal3 risers up to CL's switches ---------------------------------
set YG4L [expr {$YVDD - 2.0}]; set YG4BL [expr {$YVDD - 3.0}]
foreach {xv net ybot} [list 0.25 G4 $YG4L 0.95 G4_B $YG4BL] {
    set ys {}
    foreach s {MG2 MG1} {
        set k [lsearch $ctls($s) $net]
        lappend ys [expr {$ysw($s) + $wmax($s)/2.0 + 1.5 + 0.9*$k}]      ;# as switch_row draws them
    }
    foreach y $ys { via1 $xv $y }
    rect m1 [expr {$xv - 0.15}] $ybot [expr {$xv + 0.15}] [lindex $ys 0]
    via1 $xv $ybot
}
hline 0.05 [expr {$XG4 + 0.3}] $YG4L
hline 0.75 [expr {$XG4B + 0.3}] $YG4BL
foreach {x yb yt} [list $XG4 $YG4L $YG4 $XG4B $YG4BL $YG4B] {
    via2 $x $yb
    via2 $x $yt
    rect m3 [expr {$x - 0.3}] [expr {$yb - 0.3}] [expr {$x + 0.3}] [expr {$yt + 0.3}]
}
pin G4 m2 0.05 [expr {$YG4L - 0.25}] 0.55 [expr {$YG4L + 0.25}]
pin G4_B m2 0.75 [expr {$YG4BL - 0.25}] 1.25 [expr {$YG4BL + 0.25}]
pin OUT m3 [expr {$XOUT - 0.5}] [expr {$YOUT + 0.5 - 1.0}] [expr {$XOUT + 0.5}] [expr {$YOUT + 0.5}]

# --- flatten into the one top cell and write the GDS ---------------------------------------------
select top cell
flatten charge_amp
load charge_amp
catch {cellname delete charge_amp_h}
# move everything up so that the cell's lower-left corner is the origin
select top cell
set bb [box values]
select area
move n [expr {-[lindex $bb 1]}]i
select clear
select top cell
puts "charge_amp: [box values] (internal units of 5 nm)"
gds write charge_amp.gds
quit -noprompt
