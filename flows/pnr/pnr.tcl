# branchsense block place-and-route (OpenROAD). No Liberty is needed.
# Inputs via environment: TECH_LEF, CELL_LEF, NETLIST, TOP, OUT (dir),
# optional UTIL (core utilisation, default 0.45), MAX_TAP (the template's
# max_tap_spacing_um, default 36): TAP cells are placed MAX_TAP/2 apart in
# alternating rows and every row's TAP-to-TAP gap is checked against it.
# Each stage prints "== pnr: NAME  T s" when it ends; any failure exits 1.

proc env_or {name def} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $def
}
set tech_lef $::env(TECH_LEF)
set cell_lef $::env(CELL_LEF)
set netlist  $::env(NETLIST)
set top      $::env(TOP)
set out      $::env(OUT)
set util     [env_or UTIL 0.45]
set max_tap  [env_or MAX_TAP 36]
set tap_dist [expr {$max_tap / 2.0}]
set site     branchsense_site

set ::t0 [clock milliseconds]
set ::tstage $::t0
set ::sname ""
proc stage {name} {
  set now [clock milliseconds]
  if {$::sname ne ""} {
    puts [format "== pnr: %-15s %5.1f s" $::sname [expr {($now - $::tstage) / 1000.0}]]
  }
  set ::sname $name
  set ::tstage $now
}
proc fail {msg} { puts stderr "pnr: FAIL: $msg"; exit 1 }

stage read
read_lef $tech_lef
read_lef $cell_lef
read_verilog $netlist
link_design $top

set db    [ord::get_db]
set block [ord::get_db_block]
set dbu   [$block getDefUnits]
set sitedb NULL
foreach lib [$db getLibs] {
  set s [$lib findSite $site]
  if {$s ne "NULL"} { set sitedb $s }
}
if {$sitedb eq "NULL"} { fail "site $site not found in $cell_lef" }
set sw [expr {[$sitedb getWidth]  / double($dbu)}]
set sh [expr {[$sitedb getHeight] / double($dbu)}]

# ---------------------------------------------------------------- floorplan
stage floorplan
set area 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set area [expr {$area + [$m getWidth] * [$m getHeight] / double($dbu) / $dbu}]
}
# Square-ish core on the site grid; core origin on the site/row grid.
set side  [expr {sqrt($area / $util)}]
set nrows [expr {int(ceil($side / $sh))}]
set nsite [expr {int(ceil($side / $sw))}]
set mx 10 ;# margin in sites (4.8 um) left/right
set my 1  ;# margin in rows (5.46 um) bottom/top
set cx0 [expr {$mx * $sw}]
set cy0 [expr {$my * $sh}]
set cx1 [expr {$cx0 + $nsite * $sw}]
set cy1 [expr {$cy0 + $nrows * $sh}]
set dx1 [expr {$cx1 + $mx * $sw}]
set dy1 [expr {$cy1 + $my * $sh}]
puts [format "cell area %.1f um2, core %.2f x %.2f um (%d rows x %d sites), die %.2f x %.2f" \
      $area [expr {$cx1-$cx0}] [expr {$cy1-$cy0}] $nrows $nsite $dx1 $dy1]
initialize_floorplan -site $site -die_area "0 0 $dx1 $dy1" -core_area "$cx0 $cy0 $cx1 $cy1"

# Tracks on the site grid: vertical layers at (k+0.5)*0.48, horizontal at k*0.42
# (row height 5.46 = 13 * 0.42, so rails sit on tracks). Pitches checked
# against the kit tech LEF: Metal1/3/5 horizontal 0.42, Metal2/4 vertical 0.48.
foreach l {Metal1 Metal2 Metal3 Metal4 Metal5} {
  set layer [[ord::get_db_tech] findLayer $l]
  set p [expr {[$layer getPitch] / double($dbu)}]
  if {[$layer getDirection] eq "HORIZONTAL"} {
    if {abs($p - 0.42) > 1e-6} { fail "$l pitch $p, expected 0.42" }
  } else {
    if {abs($p - $sw) > 1e-6} { fail "$l pitch $p, expected $sw" }
  }
  make_tracks $l -x_offset [expr {$sw / 2}] -x_pitch $sw -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

stage tapcell
tapcell -tapcell_master TAP -endcap_master TAP -distance $tap_dist
# Latch-up: every row needs a tie (TAP) near every point (LU.a/LU.b), so
# check the largest centre-to-centre gap between TAPs in each row.
set maxgap 0.0
foreach row [$block getRows] {
  set rb [$row getBBox]
  set xs {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "TAP"} continue
    set ib [$inst getBBox]
    if {[$ib yMin] == [$rb yMin]} { lappend xs [expr {([$ib xMin] + [$ib xMax]) / 2.0 / $dbu}] }
  }
  set xs [lsort -real $xs]
  if {[llength $xs] < 2} { fail "row [$row getName] has [llength $xs] TAP cells" }
  for {set k 1} {$k < [llength $xs]} {incr k} {
    set g [expr {[lindex $xs $k] - [lindex $xs [expr {$k-1}]]}]
    if {$g > $maxgap} { set maxgap $g }
  }
}
puts [format "tapcell: largest TAP-to-TAP gap in a row %.2f um" $maxgap]
if {$maxgap > $max_tap} { fail "TAP cells $maxgap um apart (> $max_tap um)" }

# ---------------------------------------------------------------- power
stage pdn
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -followpins -width 0.44
add_pdn_stripe -grid core -layer Metal4 -width 0.84 -pitch 19.2 -offset 4.8 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

stage io
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2

# ---------------------------------------------------------------- placement
stage global_place
global_placement -density [expr {$util + 0.15}]
stage detailed_place
detailed_placement
if {[catch {check_placement -verbose} msg]} { fail "check_placement: $msg" }
stage filler
filler_placement {FILL4 FILL2 FILL1}
global_connect ;# fillers placed after pdngen get their VDD/VSS too
if {[catch {check_placement -verbose} msg]} { fail "check_placement after fill: $msg" }

# ---------------------------------------------------------------- routing
stage global_route
# Signals on Metal2..Metal4. With Metal5 the router bridged two long
# Metal4 runs to their drivers on Metal5, so while Metal4 is etched those
# runs hang on the SDL_N gates alone (check_antennas: cumulative ratio 251
# and 217 against the tech LEF's 200, measured). repair_antennas cannot
# help: it needs a CORE ANTENNACELL diode and the library has none
# (GRT-0246, even with -jumper_only). With Metal4 on top no run waits for a
# higher layer to reach its driver; flows/pnr/antenna.py requires 0
# violations and prints the worst ratio.
set_routing_layers -signal Metal2-Metal4 -clock Metal2-Metal4
global_route -congestion_report_file $out/grt_congestion.rpt
stage detailed_route
detailed_route -output_drc $out/drt.rpt -droute_end_iter 64 -verbose 1
set nviol [detailed_route_num_drvs]
puts "detailed_route violations: $nviol"
set f [open $out/drt_count.txt w]; puts $f $nviol; close $f
if {$nviol != 0} { fail "$nviol detailed-route violations (see $out/drt.rpt)" }

stage write
write_def $out/$top.def
write_verilog $out/${top}_routed.v
write_verilog -include_pwr_gnd $out/${top}_routed_pg.v
write_db $out/$top.odb
stage ""
puts [format "== pnr: total %.1f s" [expr {([clock milliseconds] - $::t0) / 1000.0}]]
