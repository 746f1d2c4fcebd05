* tg8t_cell: transmission-gate-access 8T bitcell, sg13_lv

* Junction areas and perimeters are the drawn ones (layout/tg8t_array.py), as Magic
* splits them. The out node's contacted diffusion is shared by the inverter and
* the gate, the pull-downs share one vss diffusion and the pull-ups one vddc
* diffusion, and each bitline contact serves a single device.
.subckt tg8t_half in out bl wl wlb vddc vss
XMpd out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.05625p as=0.186p pd=0.71u ps=1.54u       ; twice the access width outweighs the pair in read, and is the widest that the 1.8 nA leakage budget allows
XMpu out in vddc vddc sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0555p as=0.0555p pd=0.74u ps=0.74u     ; long and weak so that the bitline wins a write against the fast pMOS of sf_cold, and 0.12 nA off at ff_hot
XMan out wl bl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05625p as=0.1005p pd=0.71u ps=1.34u       ; minimum L, since nMOS off current rises with L here (0.5 nA at 0.13 um, 1.6 nA at 0.2 um, ff_hot)
XMap out wlb bl vddc sg13_lv_pmos w=0.15u l=0.4u ng=1 ad=0.0555p as=0.1005p pd=0.74u ps=1.34u      ; long to cut its read disturb and bitline leakage, while it still passes the high side down in a write
.ends tg8t_half

.subckt tg8t_cell bl blb wl wlb vddc vss
xbl qb q bl wl wlb vddc vss tg8t_half
xblb q qb blb wl wlb vddc vss tg8t_half
.ends tg8t_cell
