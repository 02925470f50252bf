# The TAP check of platforms/branchsense/tapcell.tcl (branchsense_tap_check:
# at least 2 TAP cells in every row, no two TAPs of a row more than
# BRANCHSENSE_MAX_TAP apart centre to centre, each row's first and last TAP
# centre within BRANCHSENSE_MAX_TAP / 2 of its ends, every row past it
# named) on a
# placed DEF, without the flow: the check pnr.tcl runs after tapcell,
# run again on a block's DEF (flows/test.sh runs it on copies of make
# block's routed DEF).
#   openroad -no_init -no_splash -exit tap_check.tcl
#   env: TECH_LEF, CELL_LEF, DEF, PLATFORM (platforms/branchsense),
#        BRANCHSENSE_MAX_TAP (the template's max_tap_spacing_um)
# Prints "tap_check: N TAP cells, largest gap G um (limit L)", or one line
# "tap_check: FAIL: ..." and exits 1 (a file not there or not read too).
proc fail {msg} { puts "tap_check: FAIL: $msg"; exit 1 }
foreach k {TECH_LEF CELL_LEF DEF PLATFORM BRANCHSENSE_MAX_TAP} {
  if {![info exists ::env($k)] || $::env($k) eq ""} { fail "set $k" }
}
foreach k {TECH_LEF CELL_LEF DEF} {
  if {![file readable $::env($k)]} { fail "$k=$::env($k): no such file" }
}
if {[catch {
  read_lef $::env(TECH_LEF)
  read_lef $::env(CELL_LEF)
  read_def $::env(DEF)
} msg]} { fail "$::env(DEF) not read: [lindex [split $msg \n] 0]" }
if {[ord::get_db_block] eq "NULL" || [llength [[ord::get_db_block] getRows]] == 0} {
  fail "$::env(DEF): no rows"
}
set ::branchsense_define_only 1
source $::env(PLATFORM)/tapcell.tcl
if {[catch {branchsense_tap_check} taps]} { fail $taps }
puts "tap_check: [lindex $taps 0] TAP cells, largest gap [lindex $taps 1] um (limit $::env(BRANCHSENSE_MAX_TAP))"
