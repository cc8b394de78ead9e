# CIDRA tap step (replaces the platform's tapcell.tcl, which only runs cut_rows).
# CIDRA logic cells are tapless: put a cidra_tap at both ends of every free stretch of
# every row and in between at a centre-to-centre pitch of at most CIDRA_TAP_PITCH (um,
# from cidra/tech.py, 2*min(LU.a, LU.b) in whole sites), then check the result and stop
# if any row breaks it.
# Cells wider than a tap gap (the split 32-input SSPD muxes) carry their own ties: their
# LEF gives the tie centres (um from the cell's left edge) as PROPERTY CIDRA_TIES.  Their
# instances are placed first (LOCKED, middle rows, one
# row apart, right of the row's first tap), taps then fill the stretches between, and
# the check counts their ties as taps.
cut_rows

if { ![info exists ::env(CIDRA_TAP_PITCH)] || $::env(CIDRA_TAP_PITCH) eq "" } {
  error "cidra tapcell: CIDRA_TAP_PITCH is not set (block/config.mk sets it)"
}
source [file join [file dirname [file normalize [info script]]] tapcheck.tcl]

set block  [ord::get_db_block]
set db     [ord::get_db]
set master [$db findMaster cidra_tap]
if { $master == "NULL" } { error "cidra_tap master not found (ADDITIONAL_LEFS?)" }
set dbu    [$block getDefUnits]
set pitch  [expr {round($::env(CIDRA_TAP_PITCH) * $dbu)}]
set tapw   [$master getWidth]

set ties   [cidra_ties $db $dbu]

# 1. self-tapped cells: LOCKED in the middle rows, every second row
set rows [$block getRows]
set r [expr {[llength $rows] / 2}]
foreach inst [$block getInsts] {
  set m [[$inst getMaster] getName]
  if { ![dict exists $ties $m] } continue
  if { $r >= [llength $rows] } { error "cidra tapcell: no row left for $m" }
  set row [lindex $rows $r]
  set sw  [[$row getSite] getWidth]
  set x   [expr {[[$row getBBox] xMin] + int(ceil(double($tapw) / $sw)) * $sw}]
  $inst setOrient [$row getOrient]
  $inst setLocation $x [[$row getBBox] yMin]
  $inst setPlacementStatus LOCKED
  puts "cidra tapcell: [$inst getName] ($m, self-tapped) locked at [expr {double($x)/$dbu}] [expr {double([[$row getBBox] yMin])/$dbu}]"
  incr r 2
}

proc self_tapped_in_row {block ties y} {
  set out {}
  foreach inst [$block getInsts] {
    set m [[$inst getMaster] getName]
    if { ![dict exists $ties $m] || [$inst getPlacementStatus] != "LOCKED" } continue
    if { [[$inst getBBox] yMin] == $y } { lappend out $inst }
  }
  return $out
}

# 2. taps on every free stretch of every row
set n_taps 0
set ridx 0
foreach row $rows {
  set sw     [[$row getSite] getWidth]
  set bbox   [$row getBBox]
  set y      [$bbox yMin]
  set orient [$row getOrient]
  set stretches {}
  set from [$bbox xMin]
  foreach inst [lsort -command {apply {{a b} {expr {[[$a getBBox] xMin] - [[$b getBBox] xMin]}}}} \
                  [self_tapped_in_row $block $ties $y]] {
    lappend stretches [list $from [[$inst getBBox] xMin]]
    set from [[$inst getBBox] xMax]
  }
  lappend stretches [list $from [$bbox xMax]]
  set k 0
  foreach s $stretches {
    lassign $s x0 x1
    if { $x1 - $x0 < $tapw } continue
    # centres: first at x0+tapw/2, last at x1-tapw/2; n taps spaced <= pitch
    set span [expr {$x1 - $x0 - $tapw}]
    set n    [expr {$span <= 0 ? 1 : int(ceil(double($span) / $pitch)) + 1}]
    for {set j 0} {$j < $n} {incr j} {
      set x [expr {$n == 1 ? $x0 : $x0 + int(floor(double($span) * $j / ($n - 1) / $sw)) * $sw}]
      if { $j == $n - 1 } { set x [expr {$x1 - $tapw}] }
      set inst [odb::dbInst_create $block $master "CIDRA_TAP_${ridx}_${k}"]
      $inst setOrient $orient
      $inst setLocation $x $y
      $inst setPlacementStatus LOCKED
      $inst setSourceType DIST
      incr k
      incr n_taps
    }
  }
  incr ridx
}
puts "cidra tapcell: $n_taps cidra_tap in $ridx rows, pitch [expr {double($pitch)/$dbu}] um"

# 3. check (block/tapcheck.tcl): per row, tie centres (taps and self-tapped cells) within
#    the pitch of each other and of the row ends (mirrored); stops the flow otherwise
cidra_tap_check $block $ties $pitch
