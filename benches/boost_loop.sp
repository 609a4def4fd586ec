* Leaquad boost loops: loop gain of each loop, broken between its OTA output and the M2 gate
.param loop_range=0
.include common/boost_loops.sp
