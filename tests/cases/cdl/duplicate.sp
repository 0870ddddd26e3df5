* Tests that a subcircuit defined twice fails, naming the second definition (5).
.SUBCKT duplicate VDD VSS
*.PININFO VDD:B VSS:B
.ENDS duplicate
.SUBCKT duplicate VDD VSS
*.PININFO VDD:B VSS:B
.ENDS duplicate
