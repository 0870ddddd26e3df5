* entrysync_tap: well and substrate ties under the rails; no device (a physical-only cell).
* One instance of it sits under the rails of every site of every entrysync slice.
.SUBCKT entrysync_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS entrysync_tap
