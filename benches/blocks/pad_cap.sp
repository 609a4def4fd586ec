Analog pad at a WE pin: diode capacitance and leakage at 0.45 V, and the whole pin's capacitance
.include ../fixtures/electrode.sp
.include ../fixtures/pins.sp

V_vdd VDD 0 {vdd}

* the diodes alone, each rail through its own ammeter; leakage is counted
* from VDD into the pin, from the pin into VSS, and out of the pin in all
V_pin_diodes pin_diodes 0 dc 0.45 ac 1
V_up VDD up_rail 0
V_down down_rail 0 0
X_diodes pin_diodes up_rail down_rail pad_diodes

* the whole pin: wiring, diodes and the rest of the pad's capacitance
V_pin pin 0 dc 0.45 ac 1
X_pin pin VDD 0 electrode_pin

.control
set num_threads=1

* ngspice puts gmin (1e-12 S) across every junction, a picoampere at these
* levels, so the leakage is read with a smaller one.
option gmin=1e-15
op
let pad_leak_up_pa = 1e12*i(v_up)
let pad_leak_down_pa = 1e12*i(v_down)
let pad_leak_pa = -1e12*i(v_pin_diodes)
echo "pad_leak_up_pa = $&pad_leak_up_pa"
echo "pad_leak_down_pa = $&pad_leak_down_pa"
echo "pad_leak_pa = $&pad_leak_pa"

ac lin 1 1meg 1meg
let w = 2*pi*1e6
let pad_up_ff = 1e15*abs(imag(i(v_up)))/w
let pad_down_ff = 1e15*abs(imag(i(v_down)))/w
let pin_total_pf = 1e12*abs(imag(i(v_pin)))/w
echo "pad_up_ff = $&pad_up_ff"
echo "pad_down_ff = $&pad_down_ff"
echo "pin_total_pf = $&pin_total_pf"

* the upper diode alone carries this much of VDD's ripple into a held pin
let pad_vdd_na_per_mv = 1e6*w*pad_up_ff*1e-15
echo "pad_vdd_na_per_mv = $&pad_vdd_na_per_mv"
.endc
.end
