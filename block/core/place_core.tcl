# the 7/8 core as one fixed, abutted group at the lower left of the core area, placed before global
# placement because its loop has little slack for routed wire; an entry is an instance and whether
# it is mirrored about the y axis. Stage 2's clock pin lies above stage 1's CKO, and the NAND2 sits
# between stage 2's QN and stage 1's MC
set core_rows {
  {{core_in_inv 0} {core_clk_buf 0} {stage1 0}}
  {{stage2 0} {mc_nand 0} {core_buf 0} {core_tie 0}}
}

set block [ord::get_db_block]
set rows [lsort -command {apply {{a b} {
  expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]

# right of the left end cap
set tap_width [[[ord::get_db] findMaster $::env(RODIVO_TAP_CELL)] getWidth]

set index 0
foreach cells $core_rows {
  if {$index >= [llength $rows]} {
    error "place_core: the core area has [llength $rows] rows, the core group needs [llength $core_rows]"
  }
  set row [lindex $rows $index]
  lassign [$row getOrigin] x y
  set x [expr {$x + $tap_width}]
  set row_orient [$row getOrient]
  foreach entry $cells {
    lassign $entry name mirrored
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
      error "place_core: no instance $name in the netlist"
    }
    if {$mirrored} {
      set orient [dict get {R0 MY MX R180} $row_orient]
    } else {
      set orient $row_orient
    }
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    set x [expr {$x + [[$inst getMaster] getWidth]}]
  }
  incr index
}
puts "place_core: [llength [join $core_rows]] cells of the 7/8 core fixed in [llength $core_rows] rows"
