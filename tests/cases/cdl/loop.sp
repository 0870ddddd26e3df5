* Tests that a recursion loop (loop calls inner, inner calls loop) fails to flatten.
.SUBCKT loop A VDD VSS
*.PININFO A:I VDD:B VSS:B
X1 A VDD VSS inner
.ENDS loop
.SUBCKT inner A VDD VSS
*.PININFO A:I VDD:B VSS:B
X2 A VDD VSS loop
.ENDS inner
