poisebank checkerboard and its inverse, whole macro at 50 MHz
* One stretch of the checkerboard bench (poisebank/checkerboard.py), which runs this deck five times
* on sign-off's header and netlist, each time with the stimulus and initial state of one stretch.
* checkerboard_stim.sp holds the first stretch, from reset, so that the deck also runs by hand.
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
.include checkerboard_stim.sp

.param vdd=1.2 vdd_logic=1.2
* KLU at reltol 1e-3 halves the run time of the whole macro, for a 0.4% change in power at tt.
* ngspice stops some whole-macro runs with a time step too small (failure note: time step too small
* on the clock); the bench reruns a stretch that stops with a smaller largest step or chgtol.
.options method=gear reltol=1e-3 klu

* supplies
Vdda vdda 0 {vdd}
Vlogic vdd 0 {vdd_logic}

* macro
xdut clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vdd 0 poisebank

* the read path, for its edges and for precharge against the wordlines
.save v(xdut.xcore.wlen) v(xdut.xcore.dwl) v(xdut.xcore.dwlb) v(xdut.xcore.sae) v(xdut.xcore.pre_n)
.save v(xdut.xcore.wl0) v(xdut.xcore.wl1) v(xdut.xcore.wl2) v(xdut.xcore.wl3) v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7) v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11) v(xdut.xcore.wl12) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15)
.save v(xdut.xcore.wlb0) v(xdut.xcore.wlb1) v(xdut.xcore.wlb2) v(xdut.xcore.wlb3) v(xdut.xcore.wlb4) v(xdut.xcore.wlb5) v(xdut.xcore.wlb6) v(xdut.xcore.wlb7) v(xdut.xcore.wlb8) v(xdut.xcore.wlb9) v(xdut.xcore.wlb10) v(xdut.xcore.wlb11) v(xdut.xcore.wlb12) v(xdut.xcore.wlb13) v(xdut.xcore.wlb14) v(xdut.xcore.wlb15)

.tran 20p {tstop} 0 2n

.control
set num_threads=1
* The operating point comes from a 5 ns pseudo-transient with every source at its start value,
* since the direct Newton attempt fails here and gmin stepping took a third of critical_path's time.
optran 0 0 0 100p 5n 0
run
rusage all
write checkerboard.raw
.endc
.end
