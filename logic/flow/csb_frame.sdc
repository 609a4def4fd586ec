# Frame model for sign-off timing (logic/sta.tcl, not the flow): CSB as the
# clock of the end-of-frame registers, in step with SCLK at 10 MHz. SCLK rises
# at 0 and falls at 50 ns; CSB rises 25 ns after SCLK falls (t_CSH) and falls
# 25 ns before the next rising edge (t_CSS). Its data loads (shift enable, SDO
# gate) keep the input delay of constraint.sdc.
create_clock -name CSB -period 100.0 -waveform {75 125} [get_ports CSB]
set_propagated_clock [get_clocks CSB]
set_clock_uncertainty -setup 0.25 [get_clocks CSB]
set_clock_uncertainty -hold 0.1 [get_clocks CSB]
set_clock_groups -name spi_frame -asynchronous -group {CLK} -group {SCLK CSB}
