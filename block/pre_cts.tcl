# CTS must be able to connect the clock tree to the SSPD muxes' CLK pins.
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match cidra_sspd_* [[$inst getMaster] getName]] } {
    unset_dont_touch [$inst getName]
    incr n
  }
}
puts "pre_cts: unset_dont_touch on $n SSPD muxes"
