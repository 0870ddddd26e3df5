# two synchronisers in adjacent rows, fixed before global placement, with the first sites
# chosen clear of the taps that tapcell.tcl places
set placements {
  {cross0 entrysync_sync2r_x1 ROW_7 23}
  {cross1 entrysync_sync2r_x1 ROW_8 42}
}

set block [ord::get_db_block]
foreach placement $placements {
  lassign $placement name master row_name site

  # the row and its site
  set row NULL
  foreach candidate [$block getRows] {
    if { [$candidate getName] == $row_name } {
      set row $candidate
    }
  }
  if { $row == "NULL" } {
    error "place.tcl: no row $row_name for $name"
  }
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    error "place.tcl: no instance $name"
  }
  set site_width [[$row getSite] getWidth]
  set width [[$inst getMaster] getWidth]
  set sites [expr { $width / $site_width }]
  if { $site < 0 || $site + $sites > [$row getSiteCount] } {
    error "place.tcl: $name needs sites $site to [expr { $site + $sites - 1 }],\
      but $row_name has [$row getSiteCount]"
  }
  lassign [$row getOrigin] x y
  set x [expr { $x + $site * $site_width }]
  set y_top [expr { $y + [[$inst getMaster] getHeight] }]
  set x_right [expr { $x + $width }]

  # refuse a place that another instance holds
  foreach other [$block getInsts] {
    if { $other == $inst || ![$other isPlaced] } {
      continue
    }
    set box [$other getBBox]
    if { [$box xMin] < $x_right && [$box xMax] > $x && [$box yMin] < $y_top && [$box yMax] > $y } {
      error "place.tcl: $name at site $site of $row_name overlaps [$other getName]"
    }
  }

  place_inst -name $name -cell $master -location [list [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]] \
    -orientation [$row getOrient] -status FIRM
}
