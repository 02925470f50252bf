# ORFS PRE_FLOORPLAN_TCL of the branchsense platform: the instances of the
# netlist as written are dont_touch (kept through the ODB of every later
# stage), so no repair step removes, resizes or swaps them. Not the clock
# network: the cells with a clock pin (LEF USE CLOCK) and every cell
# upstream of one (the netlist's own clock buffers and inverters), since
# CTS moves their pins onto the new tree's nets and clones clock
# inverters, which a dont_touch instance refuses (ODB-0370, measured on
# both). Nets stay free: CTS buffers the clock nets, the router routes all.
# VDD and VSS are connected first: global_connect (in pdn.tcl) passes over
# dont_touch instances (measured: their power pins were left unconnected in
# the final netlist).
proc branchsense_keep_netlist {} {
  set block [ord::get_db_block]
  add_global_connection -net VDD -pin_pattern {^VDD$} -power
  add_global_connection -net VSS -pin_pattern {^VSS$} -ground
  global_connect
  set clk [dict create]
  set todo {}
  foreach inst [$block getInsts] {
    foreach it [$inst getITerms] {
      if {[[$it getMTerm] getSigType] eq "CLOCK" && [$it getNet] ne "NULL"} {
        dict set clk [$inst getName] 1
        lappend todo [$it getNet]
      }
    }
  }
  set seen [dict create]
  while {[llength $todo] > 0} {
    set net [lindex $todo end]
    set todo [lrange $todo 0 end-1]
    if {[dict exists $seen [$net getName]]} continue
    dict set seen [$net getName] 1
    foreach it [$net getITerms] {
      if {[$it getIoType] ne "OUTPUT"} continue
      set inst [$it getInst]
      dict set clk [$inst getName] 1
      foreach in [$inst getITerms] {
        if {[$in getIoType] eq "INPUT" && [$in getNet] ne "NULL"} { lappend todo [$in getNet] }
      }
    }
  }
  set n 0
  foreach inst [$block getInsts] {
    if {![dict exists $clk [$inst getName]]} { $inst setDoNotTouch 1; incr n }
  }
  puts "branchsense: $n of [llength [$block getInsts]] netlist instances dont_touch ([dict size $clk] in the clock network left free)"
}
branchsense_keep_netlist
