* Output format and transient settings shared by the channel benches
set el_node = x_dut.el
set wr_singlescale
set wr_vecnames
set numdgt=12
set tran_step = 2n
set tran_stop = 20u
set offset_stop = 12u
set tran_max = 4n
