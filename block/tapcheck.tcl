# CIDRA tap check, sourced by block/tapcell.tcl (and by tests/test_block.py on a small
# hand-made design).  Two procs:
#
#   cidra_ties db dbu           -> dict: master name -> tie centres (dbu from the cell's
#                                  left edge), from the LEF's PROPERTY CIDRA_TIES (the
#                                  self-tapped split 32-input muxes)
#   cidra_tap_check block ties pitch
#                               -> per row, the centres of every cidra_tap and of every
#                                  self-tapped cell's ties; the gaps between neighbours and
#                                  the row ends mirrored (a row end counts as a tap as far
#                                  outside as the first tap is inside) must be <= pitch (dbu).
#                                  Prints one line per verdict and stops (Tcl error) when a
#                                  gap is over the pitch or a row has no tap.
#
# Output lines (read by the test):
#   cidra tapcheck: worst gap <um> um (row y=<um> um, between x=<um> and <um> um), pitch <um> um
#   cidra tapcheck: PASS | cidra tapcheck: FAIL ...

proc cidra_ties {db dbu} {
  set ties [dict create]
  foreach lib [$db getLibs] {
    foreach m [$lib getMasters] {
      set p [odb::dbStringProperty_find $m CIDRA_TIES]
      if { $p != "NULL" } {
        dict set ties [$m getName] [lmap x [$p getValue] {expr {round($x * $dbu)}}]
      }
    }
  }
  return $ties
}

proc cidra_tap_check {block ties pitch} {
  set dbu [$block getDefUnits]
  set um [list apply {{v dbu} {format %.3f [expr {double($v) / $dbu}]}}]
  if { [llength [$block getRows]] == 0 } {
    puts "cidra tapcheck: FAIL no rows"
    error "cidra tapcheck: the block has no rows"
  }
  set worst -1
  set where {}
  foreach row [$block getRows] {
    set bbox [$row getBBox]
    set y [$bbox yMin]
    set cs {}
    foreach inst [$block getInsts] {
      set m [[$inst getMaster] getName]
      set ib [$inst getBBox]
      if { [$ib yMin] != $y || [$ib xMax] <= [$bbox xMin] || [$ib xMin] >= [$bbox xMax] } continue
      if { $m == "cidra_tap" } {
        lappend cs [expr {([$ib xMin] + [$ib xMax]) / 2}]
      } elseif { [dict exists $ties $m] } {
        foreach x [dict get $ties $m] { lappend cs [expr {[$ib xMin] + $x}] }
      }
    }
    set cs [lsort -integer $cs]
    if { [llength $cs] == 0 } {
      puts "cidra tapcheck: FAIL row y=[{*}$um $y $dbu] um has no tap"
      error "cidra tapcheck: row at y=[{*}$um $y $dbu] um has no tap"
    }
    # the row ends mirrored: a virtual tap as far outside each end as the first/last is inside
    set prev [expr {[$bbox xMin] - ([lindex $cs 0] - [$bbox xMin])}]
    foreach c [concat $cs [list [expr {2 * [$bbox xMax] - [lindex $cs end]}]]] {
      set g [expr {$c - $prev}]
      if { $g > $worst } {
        set worst $g
        set where [list $y $prev $c]
      }
      set prev $c
    }
  }
  lassign $where y a b
  puts "cidra tapcheck: worst gap [{*}$um $worst $dbu] um (row y=[{*}$um $y $dbu] um,\
        between x=[{*}$um $a $dbu] and [{*}$um $b $dbu] um), pitch [{*}$um $pitch $dbu] um"
  if { $worst > $pitch } {
    puts "cidra tapcheck: FAIL gap [{*}$um $worst $dbu] um > pitch [{*}$um $pitch $dbu] um"
    error "cidra tapcheck: tap gap [{*}$um $worst $dbu] um > pitch [{*}$um $pitch $dbu] um"
  }
  puts "cidra tapcheck: PASS"
  return $worst
}
