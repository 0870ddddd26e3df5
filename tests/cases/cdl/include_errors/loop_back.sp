* Tests an include loop: this file reads loop.sp again, by another spelling of its path (line 2).
.include ../include_errors/loop.sp
