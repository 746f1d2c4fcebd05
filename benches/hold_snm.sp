* TG8T hold SNM: butterfly of the two halves in open loop, wordline pair off
.include ../spice/tg8t_cell.spice

* supply
Vvddc vddc 0 {vdd}

* wordline pair off
Vwl wl_src 0 0
Rwl wl_src wl 200
Vwlb wlb_src 0 {vdd}
Rwlb wlb_src wlb 200

* bitlines precharged to VDDA
Vbl bl_src 0 {vdd}
Rbl bl_src bl 200
Vblb blb_src 0 {vdd}
Rblb blb_src blb 200

* swept input, shared by both halves
Vin in_src 0 0
Rin in_src in 200

* halves in open loop, each with its own mismatch draw
xbl in q bl wl wlb vddc 0 tg8t_half
xblb in qb blb wl wlb vddc 0 tg8t_half

* 5 mV steps, since the curves are steep at 0.8 V: the post script redraws them on a 1 mV grid by PCHIP
.dc Vin 0 {vdd} 5m

.control
set num_threads=1
run
write butterfly.raw v(in) v(q) v(qb)
.endc
.end
