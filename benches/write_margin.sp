* TG8T write margin: bitline on the 1 side ramped down with the wordline pair on
.include ../spice/tg8t_cell.spice

* side 1 holds q = 1 and ramps bl, side 0 holds q = 0 and ramps blb
.param side=1
.param ramp_start=2n ramp_stop=42n

* supply
Vvddc vddc 0 {vdd}

* wordline pair on at 1 ns
Vwl wl_src 0 PWL(0 0 1n 0 1.08n {vdd})
Rwl wl_src wl 200
Vwlb wlb_src 0 PWL(0 {vdd} 1n {vdd} 1.08n 0)
Rwlb wlb_src wlb 200

* bitlines, the one on the 1 side ramped to 0 V
Vbl bl_src 0 PWL(0 {vdd} {ramp_start} {vdd} {ramp_stop} {vdd*(1-side)})
Rbl bl_src bl 200
Vblb blb_src 0 PWL(0 {vdd} {ramp_start} {vdd} {ramp_stop} {vdd*side})
Rblb blb_src blb 200

* cell
xcell bl blb wl wlb vddc 0 tg8t_cell
.ic v(xcell.q)={vdd*side} v(xcell.qb)={vdd*(1-side)}

.options method=gear reltol=1e-4
.tran 10p {ramp_stop} 0 50p

* One transient a side, in the one deck, so that both see the same mismatch draw
.control
set num_threads=1
run
write wm_bl.raw v(bl) v(blb) v(xcell.q) v(xcell.qb)
alterparam side=0
reset
run
write wm_blb.raw v(bl) v(blb) v(xcell.q) v(xcell.qb)
.endc
.end
