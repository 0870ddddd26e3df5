* Test input for tests/test_layout.py: six gate nets g1 to g6 cross the output join of y, where
* the inverter X and the pull-down K share the NMOS diffusion of y, and PL6 holds VDD on the
* left of X's PMOS, so that y's NMOS and PMOS diffusions lie on one slot. The chains L and R on
* each side share every diffusion, so the least width has no empty gate slot.
.SUBCKT crowded_cut A K VDD VSS
*.PININFO A:I K:I VDD:B VSS:B
ML1 l1 g1 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
ML2 l2 g2 l1 VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
ML3 l3 g3 l2 VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
ML4 l4 g4 l3 VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
ML5 l5 g5 l4 VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
ML6 VSS g6 l5 VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MPL6 VDD g6 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MX y A VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MPX y A VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MK y K VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MR1 r1 g1 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MR2 r2 g2 r1 VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MR3 r3 g3 r2 VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MR4 r4 g4 r3 VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MR5 r5 g5 r4 VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MR6 VSS g6 r5 VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
.ENDS
