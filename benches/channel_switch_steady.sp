* Leaquad channel and range change without the logic: C_DL parked, and steady readings of the Randles cell on WE2 in both ranges
.include common/channel_base.sp
.include fixtures/test_load.sp

.param excitation_v=30m pin=-1 range=0

X_test DRIVE WE5 test_load
X_randles DRIVE WE2 randles_before
X_select SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 electrode_select pin={pin} high={vdd}
X_range RANGE range_select range={range} high={vdd}

.control
set num_threads=1
.include common/setup.ctl

* Every pin parked, as the logic leaves them after reset
save x_randles.interface we2
op
let parked_interface_v = v(x_randles.interface)
let cdl_parked_mv = 1000*(v(x_randles.interface) - v(we2))
echo "parked_interface_v = $&parked_interface_v"
echo "cdl_parked_mv = $&cdl_parked_mv"
destroy all

* The Randles cell on WE2 from its own operating point
alterparam pin = 2
set reading = steady.txt
.include common/reading.ctl

* The low range's steady reading, for the range change. benches/channel_switch.tcl
* sets low_steady to 0 where the record stops before the range change.
set low_steady = 1
if $low_steady
  alterparam range = 1
  set reading = steady_low.txt
  .include common/reading.ctl
end
.endc
.end
