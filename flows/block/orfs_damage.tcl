# Damage a copy of an ORFS-routed block for the checks of orfs_check.tcl.
# env: ODB (in), OUT (damaged copy), KIND:
#   drop_inst  one netlist instance gone (the first SDL_N, renamed: an
#              instance with routed pins cannot be destroyed, ODB-0362)
#   tracks     Metal2 tracks as the kit platform of ORFS makes them (origin
#              0, pitch 0.42 um: off our 0.48 um site grid)
#   unroute    the wires of one signal net removed (the first routed net)
read_db $::env(ODB)
set block [ord::get_db_block]
set done ""
switch $::env(KIND) {
  drop_inst {
    foreach inst [$block getInsts] {
      if {[[$inst getMaster] getName] eq "SDL_N"} { set done [$inst getName]; $inst rename "${done}_gone"; break }
    }
  }
  tracks {
    set l [[ord::get_db_tech] findLayer Metal2]
    odb::dbTrackGrid_destroy [$block findTrackGrid $l]
    make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
    set done Metal2
  }
  unroute {
    foreach net [$block getNets] {
      if {[$net getSigType] eq "SIGNAL" && [$net getWire] ne "NULL"} {
        set done [$net getName]; odb::dbWire_destroy [$net getWire]; break
      }
    }
  }
}
if {$done eq ""} { puts "orfs_damage: $::env(KIND) not applied"; exit 1 }
write_db $::env(OUT)
puts "orfs_damage: $::env(KIND) ($done) -> $::env(OUT)"
