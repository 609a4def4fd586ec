leaquad_ctrl in ngspice through d_cosim: write SEL = 5 after reset
* Smoke deck of the control logic's co-simulation (make logic-cosim, from the
* project's root, which builds build/logic/ctrl_cosim.vvp first). Analog PWL
* stimuli pass adc_bridge into the Verilog of leaquad_ctrl (Icarus, ivlng);
* its outputs pass dac_bridge to 0 V and 1.8 V with 1 ns edges. After reset,
* one SPI frame (mode 0, 10 MHz) writes 0x0005; the deck prints when SW5 rises
* and the levels of the other switches.
*
* The co-simulated block, as the channel bench can use it (vector orders in
* logic/leaquad_ctrl_cosim.sv):
*   a_ctrl [d_clk d_rstb d_sclk d_csb d_sdi]
*   + [d_sdo d_range d_sw7 d_sw6 d_sw5 d_sw4 d_sw3 d_sw2 d_sw1 d_sw0] ctrl_model
*   .model ctrl_model d_cosim simulation="ivlng" sim_args=["build/logic/ctrl_cosim.vvp"]

.param vdd=1.8

* CLK at 32 MHz, RSTB low for the first 200 ns
V_clk clk 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
V_rstb rstb 0 pwl(0 0 200n 0 201n {vdd})

* One frame: CSB low at 600 ns, 16 SCLK pulses, SDI = 0x0005 MSB first
* (SDI changes after SCLK falls), CSB high at 2250 ns
V_sclk sclk 0 pwl(
+ 0n 0  650n 0  651n {vdd}  700n {vdd}  701n 0  750n 0  751n {vdd}
+ 800n {vdd}  801n 0  850n 0  851n {vdd}  900n {vdd}  901n 0  950n 0
+ 951n {vdd}  1000n {vdd}  1001n 0  1050n 0  1051n {vdd}  1100n {vdd}
+ 1101n 0  1150n 0  1151n {vdd}  1200n {vdd}  1201n 0  1250n 0
+ 1251n {vdd}  1300n {vdd}  1301n 0  1350n 0  1351n {vdd}  1400n {vdd}
+ 1401n 0  1450n 0  1451n {vdd}  1500n {vdd}  1501n 0  1550n 0
+ 1551n {vdd}  1600n {vdd}  1601n 0  1650n 0  1651n {vdd}  1700n {vdd}
+ 1701n 0  1750n 0  1751n {vdd}  1800n {vdd}  1801n 0  1850n 0
+ 1851n {vdd}  1900n {vdd}  1901n 0  1950n 0  1951n {vdd}  2000n {vdd}
+ 2001n 0  2050n 0  2051n {vdd}  2100n {vdd}  2101n 0  2150n 0
+ 2151n {vdd}  2200n {vdd}  2201n 0)
V_sdi sdi 0 pwl(
+ 0n 0  1901n 0  1902n {vdd}  2001n {vdd}  2002n 0  2101n 0  2102n {vdd}
+ 2200n {vdd}  2201n 0)
V_csb csb 0 pwl(
+ 0n {vdd}  600n {vdd}  601n 0  2250n 0  2251n {vdd})

* Analog to digital at mid-supply
a_in [clk rstb sclk csb sdi] [d_clk d_rstb d_sclk d_csb d_sdi] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9)

* The control logic
a_ctrl [d_clk d_rstb d_sclk d_csb d_sdi]
+ [d_sdo d_range d_sw7 d_sw6 d_sw5 d_sw4 d_sw3 d_sw2 d_sw1 d_sw0] ctrl_model
.model ctrl_model d_cosim simulation="ivlng" sim_args=["build/logic/ctrl_cosim.vvp"]

* Digital to 1.8 V with 1 ns edges, into the switches' gate capacitance
a_out [d_sdo d_range d_sw7 d_sw6 d_sw5 d_sw4 d_sw3 d_sw2 d_sw1 d_sw0]
+ [sdo range sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n)
C_sdo sdo 0 20f
C_range range 0 20f
C_sw7 sw7 0 20f
C_sw6 sw6 0 20f
C_sw5 sw5 0 20f
C_sw4 sw4 0 20f
C_sw3 sw3 0 20f
C_sw2 sw2 0 20f
C_sw1 sw1 0 20f
C_sw0 sw0 0 20f

.control
set num_threads=1
tran 0.2n 3u
meas tran t_sw5_rise when v(sw5)=0.9 rise=1
meas tran t_csb_rise when v(csb)=0.9 rise=1
let sw5_rise_ns = t_sw5_rise * 1e9
let sw5_after_frame_ns = (t_sw5_rise - t_csb_rise) * 1e9
let other_sw_max_v = vecmax(v(sw0) + v(sw1) + v(sw2) + v(sw3) + v(sw4) + v(sw6) + v(sw7))
let sw_sum = v(sw0) + v(sw1) + v(sw2) + v(sw3) + v(sw4) + v(sw5) + v(sw6) + v(sw7)
meas tran parked_sw_max_v max sw_sum from=0 to=2250n
echo "sw5_rise_ns = $&sw5_rise_ns"
echo "sw5_after_frame_ns = $&sw5_after_frame_ns"
echo "other_sw_max_v = $&other_sw_max_v"
echo "parked_sw_max_v = $&parked_sw_max_v"

* SW5 alone after the gap, every switch parked from reset to the frame's end
let cosim_ok = 0
if sw5_after_frame_ns gt 60 and other_sw_max_v lt 0.1 and parked_sw_max_v lt 0.1
  let cosim_ok = 1
end
echo "cosim_ok = $&cosim_ok"
.endc
.end
