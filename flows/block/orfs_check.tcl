# Check a block routed by OpenROAD-flow-scripts with the branchsense
# platform (flows/block/orfs_ci.sh runs it on ORFS's 5_route.odb).
# env: ODB, INSTANCES (check_netlist.py --instances of the netlist handed
#      to ORFS: "instance cell [clock]" lines),
#      PLATFORM (platforms/branchsense), BRANCHSENSE_MAX_TAP.
#      ROUTE_JSON (ORFS's 5_2_route.json metrics).
# Fails (exit 1, one line "orfs_check: FAIL: ...") unless:
#   - ORFS's detailed route ended with 0 violations;
#   - every netlist instance outside the clock network is there with its
#     own cell (the platform keeps the netlist; CTS adds clock buffers and
#     may clone or replace the netlist's own clock inverters and buffers);
#   - every routing layer's tracks lie on the site grid: x at
#     (k + 1/2) * site width, y at k * the horizontal pitch;
#   - every row has TAP cells no more than BRANCHSENSE_MAX_TAP apart;
#   - every signal net with two or more pins has routed wires;
#   - VDD and VSS have a grid and a pin.
# With DEF_OUT set, the checked block is also written as DEF there (for
# the antenna check, flows/block/antenna.py, that orfs_ci.sh runs next).
# With DEF set (and TECH_LEF, CELL_LEF), that DEF is checked instead of
# ODB (flows/test.sh checks planted copies of the DEF written there).
proc fail {msg} { puts "orfs_check: FAIL: $msg"; exit 1 }
if {[catch {open $::env(ROUTE_JSON)} f]} { fail "no route metrics: [lindex [split $f \n] 0]" }
set json [read $f]; close $f
set counts [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*(-?[0-9.eE+-]+|"[^"]*"|\w+)} $json]
if {[llength $counts] != 2 || ![string is integer -strict [lindex $counts 1]] || [lindex $counts 1] < 0} {
  fail "no detailed-route violation count (one integer detailedroute__route__drc_errors) in $::env(ROUTE_JSON)"
}
set ndrv [lindex $counts 1]
if {$ndrv != 0} { fail "ORFS detailed route ended with $ndrv violations" }
if {[info exists ::env(DEF)] && $::env(DEF) ne ""} {
  if {[catch {
    read_lef $::env(TECH_LEF)
    read_lef $::env(CELL_LEF)
    read_def $::env(DEF)
  } msg]} { fail "$::env(DEF) not read: [lindex [split $msg \n] 0]" }
} elseif {[catch {read_db $::env(ODB)} msg]} { fail "$::env(ODB) not read: [lindex [split $msg \n] 0]" }
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$block getDefUnits]

set f [open $::env(INSTANCES)]
set ninst 0
while {[gets $f line] >= 0} {
  lassign $line name cell clk
  if {$clk eq "clock"} continue
  set inst [$block findInst $name]
  if {$inst eq "NULL"} { fail "netlist instance $name ($cell) is missing" }
  set m [[$inst getMaster] getName]
  if {$m ne $cell} { fail "netlist instance $name is a $m, not a $cell" }
  incr ninst
}
close $f
set nall 0
foreach inst [$block getInsts] {
  if {![string match "FILL*" [[$inst getMaster] getName]]} { incr nall }
}

set site [[lindex [$block getRows] 0] getSite]
set sw [$site getWidth]
set hp 0
foreach l {Metal1 Metal3 Metal5} { set hp [[$tech findLayer $l] getPitch] }
foreach l {Metal1 Metal2 Metal3 Metal4 Metal5} {
  set tg [$block findTrackGrid [$tech findLayer $l]]
  if {$tg eq "NULL"} { fail "no $l tracks" }
  for {set i 0} {$i < [$tg getNumGridPatternsX]} {incr i} {
    lassign [$tg getGridPatternX $i] o n s
    if {$s != $sw || ($o - $sw / 2) % $sw != 0} {
      fail "$l x tracks off the site grid: origin [expr {$o / double($dbu)}] step [expr {$s / double($dbu)}] um (site [expr {$sw / double($dbu)}] um)"
    }
  }
  for {set i 0} {$i < [$tg getNumGridPatternsY]} {incr i} {
    lassign [$tg getGridPatternY $i] o n s
    if {$s != $hp || $o % $hp != 0} {
      fail "$l y tracks off the pitch grid: origin [expr {$o / double($dbu)}] step [expr {$s / double($dbu)}] um"
    }
  }
}

set ::branchsense_define_only 1
source $::env(PLATFORM)/tapcell.tcl
if {[catch {branchsense_tap_check} taps]} { fail $taps }

set nrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set npins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$npins < 2} continue
  if {[$net getWire] eq "NULL"} { fail "net [$net getName] ($npins pins) is not routed" }
  incr nrouted
}
foreach n {VDD VSS} {
  set net [$block findNet $n]
  if {$net eq "NULL" || [llength [$net getSWires]] == 0} { fail "no $n power grid" }
  set bt [$block findBTerm $n]
  if {$bt eq "NULL" || [llength [$bt getBPins]] == 0} { fail "no $n power pin" }
}
if {[info exists ::env(DEF_OUT)] && $::env(DEF_OUT) ne ""} { write_def $::env(DEF_OUT) }
puts "orfs_check: $ninst netlist instances kept, 0 detailed-route violations,\
 [expr {$nall - $ninst}] others (TAPs, the clock network),\
 tracks on the site grid, [lindex $taps 0] TAP cells (largest gap [lindex $taps 1] um),\
 $nrouted nets routed, VDD/VSS grid and pins"
