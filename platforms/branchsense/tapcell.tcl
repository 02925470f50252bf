# branchsense TAP cells (ORFS TAPCELL_TCL; flows/block/pnr.tcl too).
# Our cells carry no ties: the TAP cell (NWell and substrate ties) is the
# tap and the end cap of every row, placed BRANCHSENSE_MAX_TAP / 2 apart in
# alternating rows so no two TAPs of a row are more than
# BRANCHSENSE_MAX_TAP apart centre to centre (the template's
# max_tap_spacing_um, 36 um: every diffusion within 18 um of a tie, LU.a /
# LU.b allow 20). The largest gap is measured in every row and checked;
# it is left in ::branchsense_taps (count and largest gap in um).
# With ::branchsense_define_only set, sourcing only defines the procs.
# branchsense_tap_check (also used by flows/block/orfs_check.tcl on a
# finished block) returns {count largest-gap-um} or raises an error.
proc branchsense_max_tap {} {
  if {![info exists ::env(BRANCHSENSE_MAX_TAP)] || $::env(BRANCHSENSE_MAX_TAP) eq ""} {
    error "branchsense tapcell: BRANCHSENSE_MAX_TAP is not set (the template's max_tap_spacing_um)"
  }
  return $::env(BRANCHSENSE_MAX_TAP)
}
proc branchsense_tap_check {} {
  set max_tap [branchsense_max_tap]
  set block [ord::get_db_block]
  set dbu [$block getDefUnits]
  set byrow [dict create]
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "TAP"} continue
    set ib [$inst getBBox]
    # twice the centre, in database units: integers, no rounding
    dict lappend byrow [$ib yMin] [expr {[$ib xMin] + [$ib xMax]}]
  }
  set maxgap 0
  set ntap 0
  foreach row [$block getRows] {
    set y [[$row getBBox] yMin]
    set xs [expr {[dict exists $byrow $y] ? [lsort -integer [dict get $byrow $y]] : {}}]
    incr ntap [llength $xs]
    if {[llength $xs] < 2} { error "branchsense tapcell: row [$row getName] has [llength $xs] TAP cells" }
    for {set k 1} {$k < [llength $xs]} {incr k} {
      set g [expr {[lindex $xs $k] - [lindex $xs [expr {$k - 1}]]}]
      if {$g > $maxgap} { set maxgap $g }
    }
  }
  set gap [expr {$maxgap / 2.0 / $dbu}]
  puts [format "branchsense tapcell: %d TAP cells, largest TAP-to-TAP gap in a row %.2f um (limit %s)" $ntap $gap $max_tap]
  if {$maxgap > round(2 * $max_tap * $dbu)} { error "branchsense tapcell: TAP cells $gap um apart (> $max_tap um)" }
  return [list $ntap [format %.2f $gap]]
}
proc branchsense_tapcell {} {
  set max_tap [branchsense_max_tap]
  tapcell -tapcell_master TAP -endcap_master TAP -distance [expr {$max_tap / 2.0}]
  set ::branchsense_taps [branchsense_tap_check]
}
if {![info exists ::branchsense_define_only]} { branchsense_tapcell }
