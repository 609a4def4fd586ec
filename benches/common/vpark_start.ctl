* VPARK after a supply ramp, judged from 40 us to 50 us
* vpark_node names VPARK, so that the same lines run on the channel and on a test network.
* A parked electrode rests at VPARK and is pulled to VCM when selected, and the
* channel change is shown to settle from a C_DL 10 mV away. The buffer's own
* offset (under 2 mV at the corners, and about 6 mV at 3 sigma over mismatch)
* leaves the rest of the 10 mV for the tail of its start-up.
let vpark_offset = v($vpark_node) - v(vcm)
meas tran vpark_offset_max max vpark_offset from=40u to=50u
meas tran vpark_offset_min min vpark_offset from=40u to=50u
meas tran vpark_min min v($vpark_node) from=40u to=50u
meas tran vpark_max max v($vpark_node) from=40u to=50u
meas tran vpark_supply_v min v(vdd) from=40u to=50u
let vpark_offset_mv = 1000*max(abs(vpark_offset_max), abs(vpark_offset_min))
echo "vpark_offset_mv = $&vpark_offset_mv"
echo "vpark_min_v = $&vpark_min"
echo "vpark_max_v = $&vpark_max"

* The figure starts at 0, so that a missing vector leaves it there.
let vpark_start_ok = 0
if vpark_offset_mv le 10 and vpark_min ge 0.15 and vpark_max le vpark_supply_v - 0.15
  let vpark_start_ok = 1
end
echo "vpark_start_ok = $&vpark_start_ok"
