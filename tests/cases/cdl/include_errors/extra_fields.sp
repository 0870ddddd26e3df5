* Tests that an .include line with a field after the path fails, naming the line (2).
.include ../include/parts/inv.sp inv
