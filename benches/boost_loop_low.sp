* Leaquad boost loops in the low range: loop gain of each loop, broken between its OTA output and the M2 gate
.param loop_range=1
.include common/boost_loops.sp
