# Keep the hand-instantiated CIDRA cells as they are (no removal, no resizing).
# the platform's own rules are only added in pdn.tcl, after this script: add the same
# ones here so the dont_touch cells get VDD/VSS before they are frozen
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match cidra_* [[$inst getMaster] getName]] } {
    set_dont_touch [$inst getName]
    incr n
  }
}
puts "pre_floorplan: dont_touch on $n CIDRA instances"
