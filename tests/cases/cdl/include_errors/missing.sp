* Tests that an .include of a file that does not exist fails, naming the file and the line (2).
.include nosuch.sp
