# technology first, then the cells
foreach lef [split $::env(PIN_ACCESS_LEFS)] {
  read_lef $lef
}
read_def $::env(PIN_ACCESS_DEF)

# the platform's tracks and routing layers
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl
set_routing_layers -signal Metal2-Metal5
set_thread_count 1

pin_access -verbose 1
