* lef_toy_tap: rails only, no device; its LEF is CLASS CORE WELLTAP.
.SUBCKT lef_toy_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS lef_toy_tap
