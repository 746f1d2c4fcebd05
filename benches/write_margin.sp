* TG8T write margin: DC trip of each side from a set state, wordline pair on
.include ../spice/tg8t_cell.spice

* supply
Vvddc vddc 0 {vdd}

* wordline pair on
Vwl wl_src 0 {vdd}
Rwl wl_src wl 200
Vwlb wlb_src 0 0
Rwlb wlb_src wlb 200

* bitlines from the sweep phase
* Phase 0 to 1 ramps bl from VDDA to 0 V with q = 1, phase 1 to 1.1 brings it back to VDDA,
* and 1.1 to 2.1 ramps blb down with q = 0. Each DC point starts from the one before, so the
* cell keeps its state along a ramp until the state no longer exists.
Vphase phase 0 0
Bbl bl_src 0 V = {vdd} * (1 - min(max(v(phase), 0), 1) + min(max((v(phase) - 1) / 0.1, 0), 1))
Rbl bl_src bl 200
Bblb blb_src 0 V = {vdd} * (1 - min(max(v(phase) - 1.1, 0), 1))
Rblb blb_src blb 200

* cell, q = 1 at the start
xcell bl blb wl wlb vddc 0 tg8t_cell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.dc Vphase 0 2.1 5m

.control
set num_threads=1
run
write wm_dc.raw v(phase) v(bl) v(blb) v(xcell.q) v(xcell.qb)
.endc
.end
