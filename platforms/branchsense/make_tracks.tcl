# branchsense routing tracks on the site grid (ORFS sources this from
# PLATFORM_DIR after initialize_floorplan; flows/block/pnr.tcl too).
# Vertical layers: tracks at (k + 1/2) * site width, the x of every signal
# pin (pins are vertical Metal1 bars centred there); horizontal layers: at
# k * pitch from the die origin, and the row height must be a whole number
# of those pitches so the rails sit on tracks. The tech LEF's vertical
# pitch must equal the site width. Nothing here depends on a cell's size:
# the site comes from the rows, the pitches from the tech LEF. (The kit
# platform's make_tracks.tcl drifts against this 0.48 um site grid: a
# 7-site period, 8x the pin-access patterns, Metal2 pins that did not
# converge, measured.)
proc branchsense_make_tracks {} {
  set block [ord::get_db_block]
  set tech  [ord::get_db_tech]
  set dbu   [$block getDefUnits]
  set rows  [$block getRows]
  if {[llength $rows] == 0} { error "branchsense make_tracks: no rows (run initialize_floorplan first)" }
  set site [[lindex $rows 0] getSite]
  set sw [expr {[$site getWidth] / double($dbu)}]
  set sh [expr {[$site getHeight] / double($dbu)}]
  set hp 0
  foreach l {Metal1 Metal2 Metal3 Metal4 Metal5} {
    set layer [$tech findLayer $l]
    set p [expr {[$layer getPitch] / double($dbu)}]
    if {[$layer getDirection] eq "HORIZONTAL"} {
      set k [expr {$sh / $p}]
      if {abs($k - round($k)) > 1e-6} { error "branchsense make_tracks: row height $sh is not a multiple of the $l pitch $p" }
      set hp $p
    } elseif {abs($p - $sw) > 1e-6} {
      error "branchsense make_tracks: $l pitch $p differs from the site width $sw"
    }
  }
  foreach l {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $l -x_offset [expr {$sw / 2}] -x_pitch $sw -y_offset 0 -y_pitch $hp
  }
  make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
  make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
}
branchsense_make_tracks
