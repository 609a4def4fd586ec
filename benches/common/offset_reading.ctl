* Offset reading: excitation off, only as long as the outputs need to settle
* The LO's start-up transient on V_X and V_Y falls by about 0.6 a cycle, so
* 12 us leave a few uV against readings of tens of mV. A bench whose other
* readings are as small as the offset keeps the full length instead.
set reading = offset.txt
set reading_stop = $tran_stop
set tran_stop = $offset_stop
.include reading.ctl
set tran_stop = $reading_stop
