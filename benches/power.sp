poisebank average power from VDDA, alternating writes and reads at 50 MHz
* The metered core must come before poisebank.spice. ngspice keeps the first definition of a
* subcircuit, so the macro's own core instance then takes the one with a meter on each block group.
.include power_core.sp
.include ../spice/poisebank.spice
.include ../spice/tg8t_cell.spice
.include ../spice/tg8t_array.spice
.include ../spice/row_decoder.spice
.include ../spice/wl_driver.spice
.include ../spice/precharge.spice
.include ../spice/write_driver.spice
.include ../spice/sense_amp.spice
.include ../spice/dout_latch.spice
.include ../spice/sae_timer.spice
.include ../spice/access_ctrl.spice
.include ../spice/replica_column.spice
.include power_stim.sp

.param vdd=1.2 vdd_logic=1.2
* KLU at reltol 1e-3 halves the run time of the whole macro, for a 0.4% change in power at tt.
.options method=gear reltol=1e-3 klu

* supplies
Vdda vdda 0 {vdd}
Vlogic vdd 0 {vdd_logic}

* macro
xdut clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vdd 0 poisebank

.save i(vdda)
* block group meters
.save @r.xdut.xcore.rmeter_precharge[i] @r.xdut.xcore.rmeter_write_driver[i] @r.xdut.xcore.rmeter_sense_amp[i] @r.xdut.xcore.rmeter_dout_latch[i]
.save @r.xdut.xcore.rmeter_wl_driver[i] @r.xdut.xcore.rmeter_dummy_wl_driver[i] @r.xdut.xcore.rmeter_row_decoder[i] @r.xdut.xcore.rmeter_access_ctrl[i]
.save @r.xdut.xcore.rmeter_sae_timer[i] @r.xdut.xcore.rmeter_replica_column[i] @r.xdut.xcore.rmeter_array[i]
.save v(xdut.xcore.bl0) v(xdut.xcore.bl1) v(xdut.xcore.bl2) v(xdut.xcore.bl3) v(xdut.xcore.bl4) v(xdut.xcore.bl5) v(xdut.xcore.bl6) v(xdut.xcore.bl7) v(xdut.xcore.bl8) v(xdut.xcore.bl9) v(xdut.xcore.bl10) v(xdut.xcore.bl11) v(xdut.xcore.bl12) v(xdut.xcore.bl13) v(xdut.xcore.bl14) v(xdut.xcore.bl15)
.save v(xdut.xcore.blb0) v(xdut.xcore.blb1) v(xdut.xcore.blb2) v(xdut.xcore.blb3) v(xdut.xcore.blb4) v(xdut.xcore.blb5) v(xdut.xcore.blb6) v(xdut.xcore.blb7) v(xdut.xcore.blb8) v(xdut.xcore.blb9) v(xdut.xcore.blb10) v(xdut.xcore.blb11) v(xdut.xcore.blb12) v(xdut.xcore.blb13) v(xdut.xcore.blb14) v(xdut.xcore.blb15)
.tran 20p {tstop} 0 2n

.control
set num_threads=1
* The operating point comes from a 5 ns pseudo-transient with every source at its start value,
* since the direct Newton attempt fails here and gmin stepping took a third of critical_path's time.
optran 0 0 0 100p 5n 0
run
rusage all
write power.raw
.endc
.end
