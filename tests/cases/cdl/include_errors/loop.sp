* Tests that an include loop (loop.sp reads loop_back.sp, which reads loop.sp) fails.
.include loop_back.sp
