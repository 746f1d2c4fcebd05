poisebank critical path, row 15 read in both polarities and the solid words of rows 14 and 13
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
.include critical_path_stim.sp

.param vdd=1.2 vdd_logic=1.2
* KLU at reltol 1e-3 halves the run time of the whole macro, for a 0.4% change in power at tt.
.options method=gear reltol=1e-3 klu

* supplies
Vdda vdda 0 {vdd}
Vlogic vdd 0 {vdd_logic}

* macro
xdut clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vdd 0 poisebank

.save v(xdut.act) v(xdut.xcore.wlen) v(xdut.xcore.dwl) v(xdut.xcore.dwlb) v(xdut.xcore.rbl) v(xdut.xcore.xtimer.det) v(xdut.xcore.done) v(xdut.xcore.sae) v(xdut.xcore.iso) v(xdut.xcore.pre_n) v(xdut.xcore.wen) v(xdut.xcore.wl15) v(xdut.xcore.wlb15)
.save v(xdut.xcore.bl0) v(xdut.xcore.blb0) v(xdut.xcore.bl7) v(xdut.xcore.blb7) v(xdut.xcore.bl15) v(xdut.xcore.blb15)
.save v(xdut.xcore.so0) v(xdut.xcore.so1) v(xdut.xcore.so2) v(xdut.xcore.so3) v(xdut.xcore.so4) v(xdut.xcore.so5) v(xdut.xcore.so6) v(xdut.xcore.so7) v(xdut.xcore.so8) v(xdut.xcore.so9) v(xdut.xcore.so10) v(xdut.xcore.so11) v(xdut.xcore.so12) v(xdut.xcore.so13) v(xdut.xcore.so14) v(xdut.xcore.so15)
.save v(xdut.xcore.sob0) v(xdut.xcore.sob1) v(xdut.xcore.sob2) v(xdut.xcore.sob3) v(xdut.xcore.sob4) v(xdut.xcore.sob5) v(xdut.xcore.sob6) v(xdut.xcore.sob7) v(xdut.xcore.sob8) v(xdut.xcore.sob9) v(xdut.xcore.sob10) v(xdut.xcore.sob11) v(xdut.xcore.sob12) v(xdut.xcore.sob13) v(xdut.xcore.sob14) v(xdut.xcore.sob15)
.save v(xdut.xcore.wl0) v(xdut.xcore.wl1) v(xdut.xcore.wl2) v(xdut.xcore.wl3) v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7) v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11) v(xdut.xcore.wl12) v(xdut.xcore.wl13) v(xdut.xcore.wl14)
.save v(xdut.xcore.wlb0) v(xdut.xcore.wlb1) v(xdut.xcore.wlb2) v(xdut.xcore.wlb3) v(xdut.xcore.wlb4) v(xdut.xcore.wlb5) v(xdut.xcore.wlb6) v(xdut.xcore.wlb7) v(xdut.xcore.wlb8) v(xdut.xcore.wlb9) v(xdut.xcore.wlb10) v(xdut.xcore.wlb11) v(xdut.xcore.wlb12) v(xdut.xcore.wlb13) v(xdut.xcore.wlb14)
* A 0.25 ns maximum step: with 2 ns, ngspice once stepped an idle output latch into its other
* state during the write at tt and -40 C, which the bench's held check then reported as Q moving.
.tran 20p {tstop} 0 0.25n

.control
set num_threads=1
* The operating point comes from a 5 ns pseudo-transient with every source at its start value,
* since the direct Newton attempt fails here and gmin stepping took a third of critical_path's time.
optran 0 0 0 100p 5n 0
run
rusage all
write critical_path.raw
.endc
.end
