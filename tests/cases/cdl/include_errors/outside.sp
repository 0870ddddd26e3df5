* Tests that an included file outside the root fails; the test takes this folder as the root.
.include ../include/parts/inv.sp
