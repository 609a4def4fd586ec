* Output format and transient settings shared by the channel benches
set el_node = x_dut.el
set wr_singlescale
set wr_vecnames
set numdgt=12
set tran_step = 2n
set tran_stop = 20u
set offset_stop = 12u
* Step limit: with 8 ns in place of 16, channel_admittance at tt_1v80_27C moved
* by 0.002 % and 0.035 deg, against tenths of margin of 0.19 % and 0.19 deg.
* Benches that need finer steps set their own after this file.
set tran_max = 16n
