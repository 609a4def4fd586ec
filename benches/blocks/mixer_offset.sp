mixer output offset, INP and INN tied to the TIA_OUT level, LO running
VDD vdd 0 {vdd}
IREF vdd iref 10u
VLEVEL cm 0 {tia_out_v}
VLOP lop_src 0 PWL(0 0 5n {vdd} 500n {vdd} 505n 0 1u 0) r=0
VLON lon_src 0 PWL(0 {vdd} 5n 0 500n 0 505n {vdd} 1u {vdd}) r=0
RLOP lop_src lop 50
RLON lon_src lon 50
XDUT cm cm lop lon outp outn vdd 0 iref mixer
CLP outp 0 2p
CLN outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save outp outn

op
let outp_v = v(outp)
echo "outp_v = $&outp_v"

tran 1n 20u 0 5n
let offset = v(outp) - v(outn)
wrdata mixer_offset.txt offset
.endc
.end
