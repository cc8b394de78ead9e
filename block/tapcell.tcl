# CIDRA tap step (replaces the platform's tapcell.tcl, which only runs cut_rows).
# CIDRA logic cells are tapless: put a cidra_tap at both ends of every row and in
# between at a centre-to-centre pitch of at most CIDRA_TAP_PITCH (um, from cidra/tech.py,
# 2*min(LU.a, LU.b) in whole sites), then check the result and stop if any row breaks it.
cut_rows

set block  [ord::get_db_block]
set db     [ord::get_db]
set master [$db findMaster cidra_tap]
if { $master == "NULL" } { error "cidra_tap master not found (ADDITIONAL_LEFS?)" }
set dbu    [$block getDefUnits]
set pitch  [expr {round($::env(CIDRA_TAP_PITCH) * $dbu)}]
set tapw   [$master getWidth]
set n_taps 0
set ridx 0
foreach row [$block getRows] {
  set site  [$row getSite]
  set sw    [$site getWidth]
  set bbox  [$row getBBox]
  set x0    [$bbox xMin]
  set x1    [$bbox xMax]
  set y     [$bbox yMin]
  set orient [$row getOrient]
  # centres: first at x0+tapw/2, last at x1-tapw/2; n taps spaced <= pitch
  set span  [expr {$x1 - $x0 - $tapw}]
  set n     [expr {$span <= 0 ? 1 : int(ceil(double($span) / $pitch)) + 1}]
  set xs {}
  for {set k 0} {$k < $n} {incr k} {
    set x [expr {$n == 1 ? $x0 : $x0 + int(floor(double($span) * $k / ($n - 1) / $sw)) * $sw}]
    if { $k == $n - 1 } { set x [expr {$x1 - $tapw}] }
    lappend xs $x
  }
  set k 0
  foreach x $xs {
    set inst [odb::dbInst_create $block $master "CIDRA_TAP_${ridx}_${k}"]
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus LOCKED
    $inst setSourceType DIST
    incr k
    incr n_taps
  }
  incr ridx
}
puts "cidra tapcell: $n_taps cidra_tap in $ridx rows, pitch [expr {double($pitch)/$dbu}] um"

# check: per row, tap centres within pitch of each other and the row ends covered
set worst 0
foreach row [$block getRows] {
  set bbox [$row getBBox]
  set y [$bbox yMin]
  set cs {}
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] != "cidra_tap" } continue
    set ib [$inst getBBox]
    if { [$ib yMin] != $y || [$ib xMax] <= [$bbox xMin] || [$ib xMin] >= [$bbox xMax] } continue
    lappend cs [expr {([$ib xMin] + [$ib xMax]) / 2}]
  }
  set cs [lsort -integer $cs]
  if { [llength $cs] == 0 } { error "cidra tapcell: row at y=$y has no tap" }
  set prev [expr {[$bbox xMin] - ([lindex $cs 0] - [$bbox xMin])}]
  foreach c [concat $cs [list [expr {2 * [$bbox xMax] - [lindex $cs end]}]]] {
    set g [expr {$c - $prev}]
    if { $g > $worst } { set worst $g }
    set prev $c
  }
}
puts "cidra tapcell: worst tap centre gap (row ends mirrored) [expr {double($worst)/$dbu}] um"
if { $worst > $pitch } { error "cidra tapcell: tap gap [expr {double($worst)/$dbu}] um > pitch" }
