wordline pair of row 15 and of the dummy row, driven through the core in a write and a read
.include ../spice/poisebank_core.spice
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
.include wl_skew_stim.sp

.param vdd=1.2 vdd_logic=1.2
* reltol 1e-3 moved the WLB edges by up to 11 ps, so this bench keeps 1e-4
.options method=gear reltol=1e-4 klu

Vdda vdda 0 {vdd}

* core
xcore act wr ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda 0 poisebank_core

* wires from the sequencer, as in the macro
XCwire_act act 0 cparasitic c=8f
XCwire_wr wr 0 cparasitic c=8f
XCwire_ra0 ra0 0 cparasitic c=6f
XCwire_ra1 ra1 0 cparasitic c=6f
XCwire_ra2 ra2 0 cparasitic c=6f
XCwire_ra3 ra3 0 cparasitic c=6f
XCwire_wd0 wd0 0 cparasitic c=12f
XCwire_wd1 wd1 0 cparasitic c=12f
XCwire_wd2 wd2 0 cparasitic c=12f
XCwire_wd3 wd3 0 cparasitic c=12f
XCwire_wd4 wd4 0 cparasitic c=12f
XCwire_wd5 wd5 0 cparasitic c=12f
XCwire_wd6 wd6 0 cparasitic c=12f
XCwire_wd7 wd7 0 cparasitic c=12f
XCwire_wd8 wd8 0 cparasitic c=12f
XCwire_wd9 wd9 0 cparasitic c=12f
XCwire_wd10 wd10 0 cparasitic c=12f
XCwire_wd11 wd11 0 cparasitic c=12f
XCwire_wd12 wd12 0 cparasitic c=12f
XCwire_wd13 wd13 0 cparasitic c=12f
XCwire_wd14 wd14 0 cparasitic c=12f
XCwire_wd15 wd15 0 cparasitic c=12f

* Q loads
XCload_q0 q0 0 cparasitic c=20f
XCload_q1 q1 0 cparasitic c=20f
XCload_q2 q2 0 cparasitic c=20f
XCload_q3 q3 0 cparasitic c=20f
XCload_q4 q4 0 cparasitic c=20f
XCload_q5 q5 0 cparasitic c=20f
XCload_q6 q6 0 cparasitic c=20f
XCload_q7 q7 0 cparasitic c=20f
XCload_q8 q8 0 cparasitic c=20f
XCload_q9 q9 0 cparasitic c=20f
XCload_q10 q10 0 cparasitic c=20f
XCload_q11 q11 0 cparasitic c=20f
XCload_q12 q12 0 cparasitic c=20f
XCload_q13 q13 0 cparasitic c=20f
XCload_q14 q14 0 cparasitic c=20f
XCload_q15 q15 0 cparasitic c=20f

.save v(act) v(wr) v(xcore.wlen) v(xcore.close_n) v(xcore.sel_n15) v(xcore.dsel_n)
.save v(xcore.wl15) v(xcore.wlb15) v(xcore.dwl) v(xcore.dwlb)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* against a 25 ps largest step, this one moved the skews by up to 0.5 ps and the edges by up to 2.2 ps
.tran 5p 11n 0 50p

.control
set num_threads=1
* operating point from a 5 ns pseudo-transient, as in the other whole-core benches
optran 0 0 0 100p 5n 0
run
rusage all
write wl_skew.raw
.endc
.end
