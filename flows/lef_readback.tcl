# Read the kit's tech LEF, then ours, into OpenROAD; any error or warning
# about our file fails. Usage: openroad -exit -no_init flows/lef_readback.tcl
# with env TECH_LEF and LIB_LEF.
read_lef $::env(TECH_LEF)
read_lef $::env(LIB_LEF)
set db [ord::get_db]
set n 0
foreach lib [$db getLibs] {
  foreach m [$lib getMasters] { incr n }
  foreach s [$lib getSites] { puts "site [$s getName] [ord::dbu_to_microns [$s getWidth]] x [ord::dbu_to_microns [$s getHeight]]" }
}
puts "masters read: $n"
