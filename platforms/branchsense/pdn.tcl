# branchsense power grid (ORFS PDN_TCL, followed by pdngen there;
# flows/block/pnr.tcl too). Metal1 followpin rails on every row, as wide
# as the cells' rails (BRANCHSENSE_RAIL_WIDTH, the template's [rails]
# width_um); Metal4 straps across the core every 40 sites, joined to the
# rails by stacked vias, running to the die edge. The Metal4 straps are
# the block's VDD and VSS pins. No ring: a block, not a chip.
proc branchsense_pdn {} {
  if {![info exists ::env(BRANCHSENSE_RAIL_WIDTH)] || $::env(BRANCHSENSE_RAIL_WIDTH) eq ""} {
    error "branchsense pdn: BRANCHSENSE_RAIL_WIDTH is not set (the template's rail width)"
  }
  set block [ord::get_db_block]
  set site [[lindex [$block getRows] 0] getSite]
  set sw [expr {[$site getWidth] / double([$block getDefUnits])}]
  add_global_connection -net VDD -pin_pattern {^VDD$} -power
  add_global_connection -net VSS -pin_pattern {^VSS$} -ground
  global_connect
  set_voltage_domain -power VDD -ground VSS
  define_pdn_grid -name core -pins {Metal4}
  add_pdn_stripe -grid core -layer Metal1 -followpins -width $::env(BRANCHSENSE_RAIL_WIDTH)
  add_pdn_stripe -grid core -layer Metal4 -width 0.84 -pitch [expr {40 * $sw}] -offset [expr {10 * $sw}] \
    -extend_to_boundary
  add_pdn_connect -grid core -layers {Metal1 Metal4}
}
branchsense_pdn
