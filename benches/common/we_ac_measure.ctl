* Input impedance at WE0, and the current into EL from the parked cells, at 1 MHz
* The deck drives the parked cells from V_drive and WE0 from I_test, both at
* acmag 0 until this file sets them. The current from the parked pins is read at
* TIA_OUT - REF and referred back through the transimpedance from WE0.

* parked cells on a 30 mV excitation
alter @v_drive[acmag] = 30m
ac lin 1 1meg 1meg
let parked_out = v(x_dut.x_channel.tia_out) - v(x_dut.x_channel.ref)
set parked_plot = $curplot

* 1 A into the selected pin
alter @v_drive[acmag] = 0
alter @i_test[acmag] = 1
ac lin 1 1meg 1meg
let zt_we = v(x_dut.x_channel.tia_out) - v(x_dut.x_channel.ref)
let zin_we = v(we0)

if mag(zt_we) lt 1
  echo "Error: less than 1 Ohm of transimpedance from WE0, so the parked current cannot be referred"
else
  let zt_we_1meg_dbohm = db(zt_we)
  let zin_we_1meg_ohm = mag(zin_we)
  let parked_el_pa = 1e12*mag({$parked_plot}.parked_out)/mag(zt_we)
  echo "zt_we_1meg_dbohm = $&zt_we_1meg_dbohm"
  echo "zin_we_1meg_ohm = $&zin_we_1meg_ohm"
  echo "parked_el_pa = $&parked_el_pa"
end
