# trim_dac: the 6-bit binary trim-capacitor DAC on the charge amplifier's summing node SUM
# (schematic xschem/trim_dac.sch; its .subckt port order is this cell's port order).
#
# Run from build/layout/ (make build/layout/trim_dac.gds):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trim_dac.tcl
# Builds the cell from nothing and writes trim_dac.gds in the current folder.
#
# Floor plan, bottom to top:
#   gate pins T0_B T0 ... H_B H (metal1, at the bottom edge, farthest from SUM)
#   14 plate switches in one row, nfet_g5v0d10v5 W=1 L=0.5, each in its own p-tap ring (AVSS)
#   VSTEP and AVSS rails (metal3)
#   eight plate buses p0..p5, ph and AVSS (metal1), fed by the array's tracks and the switches' drains
#   10 x 10 unit positions: the 8 x 8 pattern of 63 units and the half unit, inside a ring of dummies
# The MIM's top plate (capm, contacted from metal4) is SUM on every unit: it is the plate farther
# from the substrate, and the bottom plate (metal3) with its wiring hangs on the driven plate nets.
# SUM runs on metal4 along each row (abutting units) and on one metal4 strap up the right-hand
# dummy column; the plate tracks run on metal2 under the metal3 plates, which shield them from
# SUM, and the switch controls stay at the far end.

# --- units and painting -------------------------------------------------------------------------
proc um {v} { return [expr {round($v * 200.0)}] }          ;# Magic's internal grid is 5 nm
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name c $layer
    port make
}

# --- array geometry (um) ------------------------------------------------------------------------
set CU  1.43          ;# unit MIM side (schematic W=L=1.43: Cu = 4.99 fF)
set CH  1.00          ;# half unit MIM side (kit's minimum MIM width)
set SWP 2.15          ;# switch pitch: the generator's tap rings overlap, and the devices' thick-oxide
                      ;#   implant (hvntm) stays 0.7 um apart (hvntm.2), which 2.13 does not give
set PX  [expr {2*$SWP}] ;# cell pitch in x = a switch pair's pitch, so the pairs line up with columns
set PY  3.60          ;# cell pitch in y: the plate of the row above starts 1.53 um above this MIM
                      ;#   (unrelated metal3 keeps 1.34 um from a MIM, capm.11)
set CAPY 0.89         ;# MIM bottom edge in the cell, above the plate's via2 row
set BAR0 0.25         ;# bottom plate (metal3), y from BAR0 to PLATE1 and across all eight tracks:
set BAR1 0.75         ;#   every unit has the same plate, only its via2 (between BAR0 and BAR1)
                      ;#   moves to its bit's track, and the plate shields the tracks from SUM
set PLATE1 [expr {$PY + $CAPY - 1.34}]   ;# as close to the next row's MIM as capm.11 allows
set STRAP0 1.405      ;# SUM strap on metal4 through the row, 0.4 um tall across the MIM's middle
set STRAP1 1.805
set SLOTP 0.42        ;# track pitch (0.28 um metal2 tracks, 0.14 um apart)
set SLOT0 [expr {$PX/2 - (8*$SLOTP - 0.14)/2}]
# Track slot of each plate net. Every unit's metal3 plate covers all eight slots, so a track meets
# SUM only by fringe at the plates' edges: in the 0.7 um gap between two rows' plates and where a
# row's strap bridges two columns. The small bits take the middle slots, farthest from the bridges
# (in the outer slots p0 picks up 8 aF more, about 0.15 % of its unit).
array set SLOT {5 0  4 1  0 2  1 3  H 4  2 5  3 6  D 7}

# Bit of each of the 64 positions, row 0 at the top. Each bit is symmetric about both axes and
# both diagonals of the array's centre, so a linear gradient cancels; their squared distances
# from the centre are chosen so that bit 5 matches bits 0..4 together (sum r^2: 336 against
# 335.5), which makes a quadratic gradient cancel at the major carry 31 -> 32. The LSB and the
# half unit sit at the centre with bit 1's pair.
set PATTERN {
    {5 5 4 3 3 4 5 5}
    {5 2 4 5 5 4 2 5}
    {4 4 5 5 5 5 4 4}
    {3 5 5 0 1 5 5 3}
    {3 5 5 1 H 5 5 3}
    {4 4 5 5 5 5 4 4}
    {5 2 4 5 5 4 2 5}
    {5 5 4 3 3 4 5 5}
}

# --- the unit cell --------------------------------------------------------------------------------
# One unit at the cell whose lower-left corner is (x, y): MIM of side $side centred over its metal3
# bottom plate (the same plate for every unit and the half unit), one via2 from the plate to track
# $slot, and the top plate's metal4. A live unit's metal4 runs the full cell width at STRAP0..STRAP1,
# so that SUM joins its row neighbours by abutment. A dummy ($dummy = 1) keeps the same MIM and
# plate (the edge units see the same neighbours) but ties its top plate to its bottom plate by a
# via3 below the MIM, and its bottom plate to the AVSS track: a shorted dummy on AVSS carries no
# charge, adds nothing to SUM, and LVS drops it. Its metal4 stays 1.4 um from the cell's sides,
# clear of the SUM straps that end there.
proc unit {x y side slot dummy} {
    global PX CAPY BAR0 PLATE1 STRAP0 STRAP1 SLOT0 SLOTP
    set cx [expr {$x + $PX/2}]
    set x1 [expr {$cx - $side/2}]
    set x2 [expr {$cx + $side/2}]
    set y1 [expr {$y + $CAPY}]
    set y2 [expr {$y1 + $side}]
    rect m3 [expr {$x + $SLOT0 - 0.07}] [expr {$y + $BAR0}] \
            [expr {$x + $SLOT0 + 7*$SLOTP + 0.35}] [expr {$y + $PLATE1}]
    rect mimcap $x1 $y1 $x2 $y2
    rect m4 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    if {$dummy} {
        rect m4 [expr {$cx - 0.165}] [expr {$y + $BAR0 + 0.085}] [expr {$cx + 0.165}] [expr {$y1 + 0.1}]
        rect via3 [expr {$cx - 0.16}] [expr {$y + $BAR0 + 0.09}] [expr {$cx + 0.16}] [expr {$y + $BAR0 + 0.41}]
    } else {
        rect m4 $x [expr {$y + $STRAP0}] [expr {$x + $PX}] [expr {$y + $STRAP1}]
    }
    rect mimcc [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    set tx [expr {$x + $SLOT0 + $slot*$SLOTP}]
    rect via2 $tx [expr {$y + $BAR0 + 0.11}] [expr {$tx + 0.28}] [expr {$y + $BAR0 + 0.39}]
}

# --- the switch pair --------------------------------------------------------------------------------
# Plate switches of one plate net, centred on x = xc (a column boundary of the array), device row at
# y = ys: MD (gate $gdn, plate to AVSS) left, MU (gate $gup, plate to VSTEP) right. Each is the kit's
# generator nfet_g5v0d10v5 W=1 L=0.5 in its own p-tap guard ring; the rings overlap (SWP pitch) and
# share their sides, which carry only the right-hand device's contacts (two rows of contacts 0.02 um
# apart would merge into cuts longer than the kit allows, ct.1). Drains join on a metal2 bar and
# rise on metal2 at xc to the plate's bus at y = $ybus; sources and the rings' metal1 sides rise to
# the metal3 rails through via1/via2 stacks.
# Gates leave downwards on metal1 to the pins at the bottom edge (y = 0).
proc via12 {x y} {          ;# via1 + via2 stack centred at (x, y): metal1 up to metal3
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.18}] [expr {$x + 0.16}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc switch_pair {xc ys gdn gup ybus} {
    global YVS YAV SWP
    set xd [expr {$xc - $SWP/2}]
    set xu [expr {$xc + $SWP/2}]
    foreach {x g} [list $xd $gdn $xu $gup] {
        # the generator puts the device's fixed box (2.13 x 2.62 um) with its lower-left at the box
        box values [um [expr {$x - 1.065}]] [um [expr {$ys - 1.31}]] [um [expr {$x - 1.065}]] [um [expr {$ys - 1.31}]]
        magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 [string map {_B b} sw$g] \
            w 1 l 0.5 nf 1 guard 1 topc 0 botc 1 full_metal 1 glc 1 grc 0 viagl 100 viagr 0
        # gate: pad at ys-0.735..ys-0.505, down to the pin
        pin $g m1 [expr {$x - 0.23}] 0 [expr {$x + 0.23}] [expr {$ys - 0.505}]
    }
    # drains (MD right strip, MU left strip) to the metal2 bar, and the rise to the bus
    foreach x [list [expr {$xd + 0.395}] [expr {$xu - 0.395}]] {
        rect m1 [expr {$x - 0.115}] [expr {$ys + 0.6}] [expr {$x + 0.115}] [expr {$ys + 1.9}]
        rect m1 [expr {$x - 0.16}] [expr {$ys + 1.52}] [expr {$x + 0.16}] [expr {$ys + 1.88}]
        rect m2 [expr {$x - 0.16}] [expr {$ys + 1.52}] [expr {$x + 0.16}] [expr {$ys + 1.88}]
        rect via1 [expr {$x - 0.13}] [expr {$ys + 1.57}] [expr {$x + 0.13}] [expr {$ys + 1.83}]
    }
    rect m2 [expr {$xd + 0.395}] [expr {$ys + 1.52}] [expr {$xu - 0.395}] [expr {$ys + 1.88}]
    rect m2 [expr {$xc - 0.14}] [expr {$ys + 1.52}] [expr {$xc + 0.14}] [expr {$ybus + 0.37}]
    rect via1 [expr {$xc - 0.13}] [expr {$ybus + 0.07}] [expr {$xc + 0.13}] [expr {$ybus + 0.33}]
    # sources: MD left strip to AVSS, MU right strip to VSTEP
    set xs [expr {$xd - 0.395}]
    rect m1 [expr {$xs - 0.115}] [expr {$ys + 0.6}] [expr {$xs + 0.115}] [expr {$YAV + 0.3}]
    via12 $xs [expr {$YAV + 0.3}]
    set xs [expr {$xu + 0.395}]
    rect m1 [expr {$xs - 0.115}] [expr {$ys + 0.6}] [expr {$xs + 0.115}] [expr {$YVS + 0.3}]
    via12 $xs [expr {$YVS + 0.3}]
    # the left side of the pair's tap rings (shared with the pair to the left) to AVSS
    set x [expr {$xc - $SWP}]
    rect m1 [expr {$x - 0.115}] [expr {$ys + 1.2}] [expr {$x + 0.115}] [expr {$YAV + 0.3}]
    via12 $x [expr {$YAV + 0.3}]
}

# --- build ------------------------------------------------------------------------------------------
cellname rename (UNNAMED) trim_dac
load trim_dac
snap internal

set YS  2.20                  ;# switch row's device centres
set YVS [expr {$YS + 2.30}]   ;# VSTEP rail (metal3), y from YVS to YVS+0.6
set YAV [expr {$YS + 3.30}]   ;# AVSS rail (metal3)
set YB  [expr {$YS + 4.40}]   ;# lowest plate bus (metal1, 0.4 um wide, 0.7 um pitch)
set BUSORDER {0 1 2 3 4 5 H D}
set i 0
foreach n $BUSORDER { set YBUS($n) [expr {$YB + 0.7*$i}]; incr i }
set Y0 [expr {$YB + 0.7*[llength $BUSORDER] + 0.3}]   ;# array's lower edge

# Where each plate net reaches in each column: the highest unit of that bit (row index from the
# top of the 10 x 10 grid, whose rows and columns 0 and 9 are dummies); AVSS reaches every dummy.
for {set c 0} {$c < 10} {incr c} {
    for {set r 0} {$r < 10} {incr r} {
        if {$r == 0 || $r == 9 || $c == 0 || $c == 9} {
            set n D
        } else {
            set n [lindex $PATTERN [expr {$r - 1}] [expr {$c - 1}]]
        }
        set NET($c,$r) $n
        if {![info exists TOP($c,$n)]} { set TOP($c,$n) $r }
    }
}

# tracks (metal2) from each net's bus up to its highest unit's via2 row, and the via1 on the bus
foreach key [array names TOP] {
    lassign [split $key ,] c n
    set tx [expr {$c*$PX + $SLOT0 + $SLOT($n)*$SLOTP}]
    set ytop [expr {$Y0 + (9 - $TOP($key))*$PY + $BAR1}]
    rect m2 $tx $YBUS($n) [expr {$tx + 0.28}] $ytop
    rect via1 [expr {$tx + 0.01}] [expr {$YBUS($n) + 0.07}] [expr {$tx + 0.27}] [expr {$YBUS($n) + 0.33}]
}

# the units
for {set c 0} {$c < 10} {incr c} {
    for {set r 0} {$r < 10} {incr r} {
        set n $NET($c,$r)
        set side [expr {$n eq "H" ? $CH : $CU}]
        unit [expr {$c*$PX}] [expr {$Y0 + (9 - $r)*$PY}] $side $SLOT($n) [expr {$n eq "D"}]
    }
}

# SUM: the rows' metal4 straps run on into the right-hand dummy column and meet one straight
# metal4 strap there, which rises to the pin at the top edge. It passes over the dummies (AVSS),
# 0.5 um clear of their top-plate metal4, and stays off the live units' plates and tracks.
set xs0 [expr {9*$PX + 0.6}]
set xs1 [expr {9*$PX + 1.0}]
for {set r 1} {$r <= 8} {incr r} {
    set yr [expr {$Y0 + (9 - $r)*$PY}]
    rect m4 [expr {9*$PX}] [expr {$yr + $STRAP0}] $xs1 [expr {$yr + $STRAP1}]
}
set ytop [expr {$Y0 + 10*$PY}]
rect m4 $xs0 [expr {$Y0 + $PY + $STRAP0}] $xs1 $ytop
pin SUM m4 $xs0 [expr {$ytop - 0.4}] $xs1 $ytop

# plate switches: pair k at the boundary after column k, so its drain rises between two columns
set k 0
foreach n {0 1 2 3 4 5 H} {
    if {$n eq "H"} { set gdn H_B; set gup H } else { set gdn T${n}_B; set gup T$n }
    switch_pair [expr {($k + 1)*$PX}] $YS $gdn $gup $YBUS($n)
    incr k
}

# plate buses (metal1), each from its leftmost to its rightmost via
foreach n $BUSORDER {
    set xl 1e9; set xr -1e9
    foreach key [array names TOP *,$n] {
        set c [lindex [split $key ,] 0]
        set tx [expr {$c*$PX + $SLOT0 + $SLOT($n)*$SLOTP}]
        set xl [expr {min($xl, $tx)}]; set xr [expr {max($xr, $tx + 0.28)}]
    }
    if {$n ne "D"} {
        set xc [expr {([lsearch {0 1 2 3 4 5 H} $n] + 1)*$PX}]
        set xl [expr {min($xl, $xc - 0.14)}]; set xr [expr {max($xr, $xc + 0.14)}]
    }
    rect m1 [expr {$xl - 0.05}] $YBUS($n) [expr {$xr + 0.05}] [expr {$YBUS($n) + 0.4}]
}
# the dummies' AVSS bus down to the AVSS rail, on metal2 at the boundary after column 8
set xa [expr {8*$PX}]
rect m2 [expr {$xa - 0.16}] [expr {$YAV + 0.11}] [expr {$xa + 0.16}] [expr {$YBUS(D) + 0.37}]
rect via1 [expr {$xa - 0.13}] [expr {$YBUS(D) + 0.07}] [expr {$xa + 0.13}] [expr {$YBUS(D) + 0.33}]
rect via2 [expr {$xa - 0.14}] [expr {$YAV + 0.16}] [expr {$xa + 0.14}] [expr {$YAV + 0.44}]

# rails (metal3) along the row, with their pins at the left end; AVDD is a port of the channel's
# order only (nothing inside uses it), so it is a pin of its own beside them
set xr0 [expr {$PX - $SWP - 0.4}]
rect m3 $xr0 $YVS [expr {7*$PX + $SWP + 0.4}] [expr {$YVS + 0.6}]
rect m3 $xr0 $YAV [expr {8*$PX + 0.4}] [expr {$YAV + 0.6}]
pin VSTEP m3 $xr0 $YVS [expr {$xr0 + 0.6}] [expr {$YVS + 0.6}]
pin AVSS m3 $xr0 $YAV [expr {$xr0 + 0.6}] [expr {$YAV + 0.6}]
rect m3 0 $YVS 0.6 [expr {$YAV + 0.6}]
pin AVDD m3 0 $YVS 0.6 [expr {$YAV + 0.6}]

select top cell
gds write trim_dac.gds
quit -noprompt
