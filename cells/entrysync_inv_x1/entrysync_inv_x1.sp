* entrysync_inv_x1: Y = !A, the library's smallest inverter.
* Schematic source (SPICE subcircuit form, devices as M elements with the kit's model names).
* The cdl writer (python -m entrysync.cdl) turns it into the flat CDL that LVS compares with.
* Sizes: NMOS 0.74 um and PMOS 1.12 um, as the kit's sg13g2_inv_1, so its drive is comparable.
.SUBCKT entrysync_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS entrysync_inv_x1
