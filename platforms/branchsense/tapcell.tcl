# branchsense TAP cells (ORFS TAPCELL_TCL; flows/block/pnr.tcl too).
# Our cells carry no ties: the TAP cell (NWell and substrate ties) is the
# tap and the end cap of every row, placed BRANCHSENSE_MAX_TAP / 2 apart in
# alternating rows so no two TAPs of a row are more than
# BRANCHSENSE_MAX_TAP apart centre to centre (the template's
# max_tap_spacing_um, 36 um: every diffusion within 18 um of a tie, LU.a /
# LU.b allow 20). The largest gap is measured in every row and checked,
# and each row's first and last TAP centre lie no more than
# BRANCHSENSE_MAX_TAP / 2 from the row's start and end; the count and the
# largest gap (um) are left in ::branchsense_taps.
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
  set limit [expr {round(2 * $max_tap * $dbu)}] ;# twice the spacing, as the doubled centres
  set half [expr {round($max_tap * $dbu)}]       ;# twice half the spacing
  set over {}
  set ends {}
  foreach row [$block getRows] {
    set y [[$row getBBox] yMin]
    set xs [expr {[dict exists $byrow $y] ? [lsort -integer [dict get $byrow $y]] : {}}]
    incr ntap [llength $xs]
    if {[llength $xs] < 2} { error "branchsense tapcell: row [$row getName] has [llength $xs] TAP cells" }
    set rowgap 0
    for {set k 1} {$k < [llength $xs]} {incr k} {
      set g [expr {[lindex $xs $k] - [lindex $xs [expr {$k - 1}]]}]
      if {$g > $rowgap} { set rowgap $g }
    }
    if {$rowgap > $maxgap} { set maxgap $rowgap }
    # every row past the limit is named, with its largest gap (um to the database unit)
    if {$rowgap > $limit} { lappend over "[$row getName] [expr {$rowgap / 2.0 / $dbu}] um" }
    # the row's ends: its first and last TAP no more than half the spacing
    # from its start and end (a diffusion there within max_tap / 2 of a tie)
    set rb [$row getBBox]
    set e0 [expr {[lindex $xs 0] - 2 * [$rb xMin]}]
    set e1 [expr {2 * [$rb xMax] - [lindex $xs end]}]
    if {$e0 > $half} { lappend ends "[$row getName] first TAP [expr {$e0 / 2.0 / $dbu}] um from its start" }
    if {$e1 > $half} { lappend ends "[$row getName] last TAP [expr {$e1 / 2.0 / $dbu}] um from its end" }
  }
  set gap [expr {$maxgap / 2.0 / $dbu}]
  puts [format "branchsense tapcell: %d TAP cells, largest TAP-to-TAP gap in a row %.2f um (limit %s)" $ntap $gap $max_tap]
  if {[llength $over]} {
    error "branchsense tapcell: TAP cells more than $max_tap um apart in [llength $over] row(s): [join $over {, }]"
  }
  if {[llength $ends]} {
    error "branchsense tapcell: row ends more than [expr {$max_tap / 2.0}] um from a TAP centre: [join $ends {, }]"
  }
  return [list $ntap [format %.2f $gap]]
}
proc branchsense_tapcell {} {
  set max_tap [branchsense_max_tap]
  tapcell -tapcell_master TAP -endcap_master TAP -distance [expr {$max_tap / 2.0}]
  set ::branchsense_taps [branchsense_tap_check]
}
if {![info exists ::branchsense_define_only]} { branchsense_tapcell }
