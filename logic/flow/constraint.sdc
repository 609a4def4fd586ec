# leaquad_ctrl: CLK at 32 MHz; the SPI side at 10 MHz, asynchronous to CLK.
#
# CSB is data here, changing 25 ns after SCLK falls (25 ns before the next
# rising edge: the frame's t_CSS and t_CSH at 10 MHz). It also clocks the
# end-of-frame registers on its rising edge; as a clock of the flow it would
# reach its data loads through the logic, and the tree builder would balance
# them. logic/sta.tcl times those registers with CSB as a clock in step with
# SCLK.

current_design leaquad_ctrl

set clk_period 31.25
set sclk_period 100.0

create_clock -name CLK -period $clk_period [get_ports CLK]
create_clock -name SCLK -period $sclk_period -waveform {0 50} [get_ports SCLK]
# Jitter and skew budget: 0.25 ns for setup, 0.1 ns for hold (same edge)
set_clock_uncertainty -setup 0.25 [get_clocks {CLK SCLK}]
set_clock_uncertainty -hold 0.1 [get_clocks {CLK SCLK}]

# The write toggle passes a two-flop synchroniser, and SEL is taken when it
# has been stable for two CLK cycles: CLK and the SPI clocks never meet.
set_clock_groups -asynchronous -group {CLK} -group {SCLK}

# RSTB is asynchronous: it resets at once, and leaves the CLK domain through a
# two-flop synchroniser; the SPI side is idle while it rises.
set_input_delay 0 -clock CLK [get_ports RSTB]
set_false_path -from [get_ports RSTB]

# SDI changes after SCLK falls; the master samples SDO as SCLK rises.
set_input_delay -clock SCLK -clock_fall 10 [get_ports SDI]
set_input_delay -clock SCLK -clock_fall 25 [get_ports CSB]
set_output_delay -clock SCLK 10 [get_ports SDO]

# SW drives the electrode multiplexer's switches and RANGE the TIA's range switches.
set_output_delay -clock CLK [expr {0.2 * $clk_period}] [get_ports {SW[*] RANGE}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {SDI CSB RSTB}]
set_load 0.02 [all_outputs]
