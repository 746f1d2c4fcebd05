poisebank reset in the middle of a read of row 15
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
.include reset_access_stim.sp

.param vdd=1.2 vdd_logic=1.2
* KLU at reltol 1e-3 halves the run time of the whole macro, for a 0.4% change in power at tt.
.options method=gear reltol=1e-3 klu

* supplies
Vdda vdda 0 {vdd}
Vlogic vdd 0 {vdd_logic}

* macro
xdut clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vdd 0 poisebank

.save v(xdut.xcore.wl0)
* With a 2 ns largest step ngspice stopped the run at sf_cold with a time step too small, 3.3 ns after
* the reset. 1 ns runs through at every corner and moves wl0_peak_share by under 0.2%.
.tran 20p {tstop} 0 1n

.control
set num_threads=1
* The operating point comes from a 5 ns pseudo-transient with every source at its start value,
* since the direct Newton attempt fails here and gmin stepping took a third of critical_path's time.
optran 0 0 0 100p 5n 0
run
rusage all
write reset_access.raw
.endc
.end
