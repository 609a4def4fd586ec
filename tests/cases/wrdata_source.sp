* Writes wrdata_tran.txt and wrdata_ac.txt, the read_table test inputs (10 kOhm into 10 pF)
V1 in 0 dc 0.9 ac 1 sin(0.9 0.1 1meg)
R1 in out 10k
C1 out 0 10p

.control
set wr_singlescale
set wr_vecnames
tran 0.32n 2.56n
linearize v(out) v(in)
wrdata wrdata_tran.txt v(out) v(in)
ac dec 1 1k 1meg
wrdata wrdata_ac.txt v(out) i(v1)
.endc
.end
