# mark the inverter and the taps only: a marked instance takes no buffer before its input pins
# (RSZ-3006), which the sequential cells need at their max_transition of 0.174 ns, and no
# library holds a cell that the resizer could put in their place
foreach master {entrysync_inv_x1 entrysync_tap} {
  set_dont_touch [get_cells -filter "ref_name == $master"]
}
