* LO buffer: trip point of the first inverter, and delay with 5 ns and 20 ns LO edges
.include ../fixtures/lo_pairs.sp
.param lo_edge=5n
VDD vdd 0 {vdd}

* the buffer drives a mixer quad, as in the channel
IREF vdd iref 10u
VREF ref 0 {tia_out_v}
X_lo loip loin loqp loqn lo_pairs period=1u high={vdd} edge={lo_edge}
X_buffer loqp loqn gatep gaten vdd 0 lo_buffer
X_mixer ref ref gatep gaten outp outn vdd 0 iref mixer
C_outp outp 0 2p
C_outn outn 0 2p

* DC sweep of one input alone
V_trip trip_in 0 0
X_trip trip_in 0 trip_p trip_n vdd 0 lo_buffer

.options trtol=1

.control
set num_threads=1

* trip point, where the first inverter's output equals its input
dc v_trip 0.3 1.2 0.5m
meas dc lo_trip_v when v(x_trip.lop_b)=v(trip_in)
let lo_trip_mid_mv = 1000*(lo_trip_v - v(vdd)[0]/2)
echo "lo_trip_mid_mv = $&lo_trip_mid_mv"

* LOQP rises through mid-supply at 0.75 us. The transfer is taken halfway
* between the rising gate line and the falling one, each at mid-supply.
let half = v(vdd)[0]/2
set half = "$&half"

tran 0.1n 0.8u 0.7u 0.5n
meas tran t_rise when v(gatep)=$half rise=1
meas tran t_fall when v(gaten)=$half fall=1
let lo_delay_5n_ns = 1e9*((t_rise + t_fall)/2 - 0.75u)
echo "lo_delay_5n_ns = $&lo_delay_5n_ns"
set delay_5n = "$&lo_delay_5n_ns"

alterparam lo_edge = 20n
reset
tran 0.1n 0.8u 0.7u 0.5n
meas tran t_rise when v(gatep)=$half rise=1
meas tran t_fall when v(gaten)=$half fall=1
let lo_delay_20n_ns = 1e9*((t_rise + t_fall)/2 - 0.75u)
echo "lo_delay_20n_ns = $&lo_delay_20n_ns"

* phase at 1 MHz between calibration and reading with the two edge times
let lo_edge_phase_deg = 360*1e6*1e-9*(lo_delay_20n_ns - $delay_5n)
echo "lo_edge_phase_deg = $&lo_edge_phase_deg"
.endc
.end
