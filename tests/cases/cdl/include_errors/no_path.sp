* Tests that an .include line without a path fails, naming the line (2).
.include
