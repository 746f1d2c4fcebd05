* TG8T N-curve: current into q against its voltage, wordline pair on, bitlines precharged
.include ../spice/tg8t_cell.spice

* supply
Vvddc vddc 0 {vdd}

* wordline pair on
Vwl wl_src 0 {vdd}
Rwl wl_src wl 200
Vwlb wlb_src 0 0
Rwlb wlb_src wlb 200

* bitlines precharged to VDDA
Vbl bl_src 0 {vdd}
Rbl bl_src bl 200
Vblb blb_src 0 {vdd}
Rblb blb_src blb 200

* q forced through 200 ohm
* The sweep ends 100 mV above the supply so that the crossing at the q = 1 state, which
* sits within leakage of VDDA, falls inside it.
Vq q_src 0 0
Rq q_src xcell.q 200

xcell bl blb wl wlb vddc 0 tg8t_cell

.dc Vq 0 {vdd+0.1} 5m

.control
set num_threads=1
run
let node = v(xcell.q)
let into_cell = -i(vq)
write ncurve.raw node into_cell
.endc
.end
