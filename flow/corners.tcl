# flow/corners.tcl -- times the routed arclume_ctrl at each Liberty corner, after the stock flow.
# Run by flow/run.sh in OpenROAD, with ARCLUME_RESULTS (the flow's results folder), ARCLUME_SDC,
# ARCLUME_LIBS (the kit's sky130_fd_sc_hd Liberty folder) and ARCLUME_REPORT (the figures written
# here; the worst paths go beside it, in corners_paths.rpt).
#
# Reads 6_final.odb, the SDC with its 5 % derate, and the flow's extracted parasitics (6_final.spef,
# OpenRCX on the platform's rules) for every corner, with the clock propagated through the built tree.
# Corners: slow (ss 1.60 V -40 C) and fast (ff 1.95 V -40 C), which the flow itself repaired, and
# slow_hot (ss 1.60 V 100 C), timed only here. Setup counts recovery checks, hold counts removal.
#
# The report has one line per corner and check, then the layout's figures, each "key value":
#   slack <corner> setup|hold <ns>
#   die_area_um2 / core_area_um2 / logic_area_um2 / logic_cells / tap_cells / fill_cells /
#   utilisation_pct (logic and tap cells over the core area)

foreach v {ARCLUME_RESULTS ARCLUME_SDC ARCLUME_LIBS ARCLUME_REPORT} {
  if { ![info exists ::env($v)] } { error "corners.tcl: $v is not set" }
}
set results $::env(ARCLUME_RESULTS)
set libs $::env(ARCLUME_LIBS)
set corner_libs {
  slow     sky130_fd_sc_hd__ss_n40C_1v60.lib
  slow_hot sky130_fd_sc_hd__ss_100C_1v60.lib
  fast     sky130_fd_sc_hd__ff_n40C_1v95.lib
}

define_corners {*}[dict keys $corner_libs]
dict for {corner lib} $corner_libs {
  read_liberty -corner $corner [file join $libs $lib]
}
read_db [file join $results 6_final.odb]
read_sdc $::env(ARCLUME_SDC)
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# Every driver with a load carries extracted parasitics; only dangling outputs (a half adder's unused
# SUM, a tie cell's unused side, the tree's dummy loads) may go without.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set unannotated [sta::redirect_string_end]
foreach line [split $unannotated \n] {
  set name [string trim $line]
  if { $name eq "" || [string match Found* $name] } { continue }
  set net [[sta::sta_to_db_pin [get_pins $name]] getNet]
  if { $net ne "NULL" && ([llength [$net getITerms]] > 1 || [llength [$net getBTerms]] > 0) } {
    error "corners.tcl: $name drives [$net getName] with no extracted parasitics"
  }
}

set out [open $::env(ARCLUME_REPORT) w]
dict for {corner lib} $corner_libs {
  foreach {check min_max} {setup max hold min} {
    set slack [worst_slack -corner $corner -$min_max]
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      error "corners.tcl: no $check path timed at corner $corner ($slack)"
    }
    puts $out [format "slack %s %s %.4f" $corner $check $slack]
  }
}

# Layout figures from the routed database: taps and fill apart from the logic.
set block [ord::get_db_block]
set dbu [expr { double([$block getDefUnits]) }]
set die [$block getDieArea]
set core [$block getCoreArea]
set die_um2 [expr { [$die dx] * [$die dy] / $dbu / $dbu }]
set core_um2 [expr { [$core dx] * [$core dy] / $dbu / $dbu }]
set n(logic) 0; set n(tap) 0; set n(fill) 0
set a(logic) 0.0; set a(tap) 0.0; set a(fill) 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  switch -glob -- [$master getType] {
    CORE_WELLTAP { set kind tap }
    CORE_SPACER  { set kind fill }
    CORE*        { set kind logic }
    default      { error "corners.tcl: [$inst getName] is a [$master getType], not a standard cell" }
  }
  incr n($kind)
  set a($kind) [expr { $a($kind) + [$master getWidth] * [$master getHeight] / $dbu / $dbu }]
}
puts $out [format "die_area_um2 %.2f" $die_um2]
puts $out [format "core_area_um2 %.2f" $core_um2]
puts $out [format "logic_area_um2 %.2f" $a(logic)]
puts $out [format "logic_cells %d" $n(logic)]
puts $out [format "tap_cells %d" $n(tap)]
puts $out [format "fill_cells %d" $n(fill)]
puts $out [format "utilisation_pct %.1f" [expr { 100.0 * ($a(logic) + $a(tap)) / $core_um2 }]]
close $out

set paths [file join [file dirname $::env(ARCLUME_REPORT)] corners_paths.rpt]
file delete $paths
dict for {corner lib} $corner_libs {
  report_checks -corner $corner -path_delay max -format full_clock_expanded >> $paths
  report_checks -corner $corner -path_delay min -format full_clock_expanded >> $paths
}
