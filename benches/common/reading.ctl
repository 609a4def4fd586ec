* One channel reading: transient from a fresh operating point, outputs to the file $reading
reset
save $el_node vcm vdd x_dut.x_channel.tia_out x_dut.x_channel.x_core.el_r x_dut.gate x_dut.gate_r vxp vxn vyp vyn v_supply#branch
op
.include op_proof.ctl
tran $tran_step $tran_stop 0 $tran_max
let vx = v(vxp) - v(vxn)
let vy = v(vyp) - v(vyn)
let idd = -i(v_supply)
let el = v($el_node)
wrdata $reading vx vy idd el
destroy all
