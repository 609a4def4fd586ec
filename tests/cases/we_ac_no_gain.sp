* we_ac measurement on a stand-in whose WE0 reaches no transimpedance: it must stop with an error
.subckt stand_in WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7
X_channel WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 stand_in_channel
.ends stand_in

* the channel's nets sit one level down, as in leaquad
.subckt stand_in_channel WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7
R_in WE0 el 150
V_el el 0 0
R_out tia_out 0 1k
R_ref ref 0 1k
C_park1 WE1 el 0.05f
C_park2 WE2 el 0.05f
C_park3 WE3 el 0.05f
C_park4 WE4 el 0.05f
C_park5 WE5 el 0.05f
C_park6 WE6 el 0.05f
C_park7 WE7 el 0.05f
.ends stand_in_channel

X_dut WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 stand_in

* every pin with 4 pF of wiring and pad
C_pin0 WE0 0 4p
C_pin1 WE1 0 4p
C_pin2 WE2 0 4p
C_pin3 WE3 0 4p
C_pin4 WE4 0 4p
C_pin5 WE5 0 4p
C_pin6 WE6 0 4p
C_pin7 WE7 0 4p

* the bench's sources, as in we_ac
V_drive drive_source 0 dc 0 ac 0
R_source drive_source DRIVE 50
R_cell1 DRIVE WE1 10k
R_cell2 DRIVE WE2 10k
R_cell3 DRIVE WE3 10k
R_cell4 DRIVE WE4 10k
R_cell5 DRIVE WE5 10k
R_cell6 DRIVE WE6 10k
R_cell7 DRIVE WE7 10k
I_test 0 WE0 dc 0 ac 0

.control
.include ../../benches/common/we_ac_measure.ctl
.endc
.end
