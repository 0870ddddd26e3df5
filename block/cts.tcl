# clear the mark of the clocked cells, because cts reconnects their clock pins (ODB-0370)
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] != "CLOCK" } {
    continue
  }
  foreach iterm [$net getITerms] {
    set inst [$iterm getInst]
    if { [string match entrysync_* [[$inst getMaster] getName]] } {
      $inst setDoNotTouch 0
    }
  }
}
