* Tests that a file included a second time (line 3) fails instead of defining its subcircuits twice.
.include ../include/parts/inv.sp
.include ../include/parts/inv.sp
