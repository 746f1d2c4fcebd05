poisebank array standby leakage, wordlines off, bitlines held by their precharge
.include ../spice/tg8t_cell.spice
.include ../spice/tg8t_array.spice
.include ../spice/precharge.spice
.include leakage_ic.sp

.param vdd=1.2

* supplies, kept apart so that the cells' and the bitlines' currents can be read
Vcells vddc 0 {vdd}
Vbitlines vpre 0 {vdd}
Vprecharge pre_n_source 0 0
Rsource_pre_n pre_n_source pre_n 200
Vwordlines wl_off 0 0
Vwordlines_b wlb_off 0 {vdd}

* array with every wordline pair off
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wlb_off wl_off wlb_off vddc 0 tg8t_array

* precharge of every column
xpre0 bl0 blb0 pre_n vpre precharge
xpre1 bl1 blb1 pre_n vpre precharge
xpre2 bl2 blb2 pre_n vpre precharge
xpre3 bl3 blb3 pre_n vpre precharge
xpre4 bl4 blb4 pre_n vpre precharge
xpre5 bl5 blb5 pre_n vpre precharge
xpre6 bl6 blb6 pre_n vpre precharge
xpre7 bl7 blb7 pre_n vpre precharge
xpre8 bl8 blb8 pre_n vpre precharge
xpre9 bl9 blb9 pre_n vpre precharge
xpre10 bl10 blb10 pre_n vpre precharge
xpre11 bl11 blb11 pre_n vpre precharge
xpre12 bl12 blb12 pre_n vpre precharge
xpre13 bl13 blb13 pre_n vpre precharge
xpre14 bl14 blb14 pre_n vpre precharge
xpre15 bl15 blb15 pre_n vpre precharge

* lone cells under the ring's two biases, for its share
* The top row sits on the real bitlines, and the side columns and dwl row on ties of their own.
Vlone_cell vddc_lone 0 {vdd}
Vlone_bitlines bl_lone 0 {vdd}
xlone bl_lone bl_lone wl_off wlb_off vddc_lone 0 tg8t_cell
.ic v(xlone.q)='vdd' v(xlone.qb)=0
Vtied_cell vddc_tied 0 {vdd}
xtied vddc_tied 0 wl_off wlb_off vddc_tied 0 tg8t_cell
.ic v(xtied.q)='vdd' v(xtied.qb)=0

.save i(vcells) i(vbitlines) i(vlone_cell) i(vlone_bitlines) i(vtied_cell)
* the storage nodes are saved for the resolved-cell count
.save v(xarray.xr0c0.q) v(xarray.xr0c0.qb) v(xarray.xr0c1.q) v(xarray.xr0c1.qb) v(xarray.xr0c2.q) v(xarray.xr0c2.qb) v(xarray.xr0c3.q) v(xarray.xr0c3.qb) v(xarray.xr0c4.q) v(xarray.xr0c4.qb) v(xarray.xr0c5.q) v(xarray.xr0c5.qb) v(xarray.xr0c6.q) v(xarray.xr0c6.qb) v(xarray.xr0c7.q) v(xarray.xr0c7.qb) v(xarray.xr0c8.q) v(xarray.xr0c8.qb) v(xarray.xr0c9.q) v(xarray.xr0c9.qb) v(xarray.xr0c10.q) v(xarray.xr0c10.qb) v(xarray.xr0c11.q) v(xarray.xr0c11.qb) v(xarray.xr0c12.q) v(xarray.xr0c12.qb) v(xarray.xr0c13.q) v(xarray.xr0c13.qb) v(xarray.xr0c14.q) v(xarray.xr0c14.qb) v(xarray.xr0c15.q) v(xarray.xr0c15.qb) v(xarray.xr1c0.q) v(xarray.xr1c0.qb) v(xarray.xr1c1.q) v(xarray.xr1c1.qb) v(xarray.xr1c2.q) v(xarray.xr1c2.qb) v(xarray.xr1c3.q) v(xarray.xr1c3.qb) v(xarray.xr1c4.q) v(xarray.xr1c4.qb) v(xarray.xr1c5.q) v(xarray.xr1c5.qb) v(xarray.xr1c6.q) v(xarray.xr1c6.qb) v(xarray.xr1c7.q) v(xarray.xr1c7.qb) v(xarray.xr1c8.q) v(xarray.xr1c8.qb) v(xarray.xr1c9.q) v(xarray.xr1c9.qb) v(xarray.xr1c10.q) v(xarray.xr1c10.qb) v(xarray.xr1c11.q) v(xarray.xr1c11.qb) v(xarray.xr1c12.q) v(xarray.xr1c12.qb) v(xarray.xr1c13.q) v(xarray.xr1c13.qb) v(xarray.xr1c14.q) v(xarray.xr1c14.qb) v(xarray.xr1c15.q) v(xarray.xr1c15.qb) v(xarray.xr2c0.q) v(xarray.xr2c0.qb) v(xarray.xr2c1.q) v(xarray.xr2c1.qb) v(xarray.xr2c2.q) v(xarray.xr2c2.qb) v(xarray.xr2c3.q) v(xarray.xr2c3.qb) v(xarray.xr2c4.q) v(xarray.xr2c4.qb) v(xarray.xr2c5.q) v(xarray.xr2c5.qb) v(xarray.xr2c6.q) v(xarray.xr2c6.qb) v(xarray.xr2c7.q) v(xarray.xr2c7.qb) v(xarray.xr2c8.q) v(xarray.xr2c8.qb) v(xarray.xr2c9.q) v(xarray.xr2c9.qb) v(xarray.xr2c10.q) v(xarray.xr2c10.qb) v(xarray.xr2c11.q) v(xarray.xr2c11.qb) v(xarray.xr2c12.q) v(xarray.xr2c12.qb) v(xarray.xr2c13.q) v(xarray.xr2c13.qb) v(xarray.xr2c14.q) v(xarray.xr2c14.qb) v(xarray.xr2c15.q) v(xarray.xr2c15.qb) v(xarray.xr3c0.q) v(xarray.xr3c0.qb) v(xarray.xr3c1.q) v(xarray.xr3c1.qb) v(xarray.xr3c2.q) v(xarray.xr3c2.qb) v(xarray.xr3c3.q) v(xarray.xr3c3.qb) v(xarray.xr3c4.q) v(xarray.xr3c4.qb) v(xarray.xr3c5.q) v(xarray.xr3c5.qb) v(xarray.xr3c6.q) v(xarray.xr3c6.qb) v(xarray.xr3c7.q) v(xarray.xr3c7.qb) v(xarray.xr3c8.q) v(xarray.xr3c8.qb) v(xarray.xr3c9.q) v(xarray.xr3c9.qb) v(xarray.xr3c10.q) v(xarray.xr3c10.qb) v(xarray.xr3c11.q) v(xarray.xr3c11.qb) v(xarray.xr3c12.q) v(xarray.xr3c12.qb) v(xarray.xr3c13.q) v(xarray.xr3c13.qb) v(xarray.xr3c14.q) v(xarray.xr3c14.qb) v(xarray.xr3c15.q) v(xarray.xr3c15.qb) v(xarray.xr4c0.q) v(xarray.xr4c0.qb) v(xarray.xr4c1.q) v(xarray.xr4c1.qb) v(xarray.xr4c2.q) v(xarray.xr4c2.qb) v(xarray.xr4c3.q) v(xarray.xr4c3.qb) v(xarray.xr4c4.q) v(xarray.xr4c4.qb) v(xarray.xr4c5.q) v(xarray.xr4c5.qb) v(xarray.xr4c6.q) v(xarray.xr4c6.qb) v(xarray.xr4c7.q) v(xarray.xr4c7.qb) v(xarray.xr4c8.q) v(xarray.xr4c8.qb) v(xarray.xr4c9.q) v(xarray.xr4c9.qb) v(xarray.xr4c10.q) v(xarray.xr4c10.qb) v(xarray.xr4c11.q) v(xarray.xr4c11.qb) v(xarray.xr4c12.q) v(xarray.xr4c12.qb) v(xarray.xr4c13.q) v(xarray.xr4c13.qb) v(xarray.xr4c14.q) v(xarray.xr4c14.qb) v(xarray.xr4c15.q) v(xarray.xr4c15.qb) v(xarray.xr5c0.q) v(xarray.xr5c0.qb) v(xarray.xr5c1.q) v(xarray.xr5c1.qb) v(xarray.xr5c2.q) v(xarray.xr5c2.qb) v(xarray.xr5c3.q) v(xarray.xr5c3.qb) v(xarray.xr5c4.q) v(xarray.xr5c4.qb) v(xarray.xr5c5.q) v(xarray.xr5c5.qb) v(xarray.xr5c6.q) v(xarray.xr5c6.qb) v(xarray.xr5c7.q) v(xarray.xr5c7.qb) v(xarray.xr5c8.q) v(xarray.xr5c8.qb) v(xarray.xr5c9.q) v(xarray.xr5c9.qb) v(xarray.xr5c10.q) v(xarray.xr5c10.qb) v(xarray.xr5c11.q) v(xarray.xr5c11.qb) v(xarray.xr5c12.q) v(xarray.xr5c12.qb) v(xarray.xr5c13.q) v(xarray.xr5c13.qb) v(xarray.xr5c14.q) v(xarray.xr5c14.qb) v(xarray.xr5c15.q) v(xarray.xr5c15.qb) v(xarray.xr6c0.q) v(xarray.xr6c0.qb) v(xarray.xr6c1.q) v(xarray.xr6c1.qb) v(xarray.xr6c2.q) v(xarray.xr6c2.qb) v(xarray.xr6c3.q) v(xarray.xr6c3.qb) v(xarray.xr6c4.q) v(xarray.xr6c4.qb) v(xarray.xr6c5.q) v(xarray.xr6c5.qb) v(xarray.xr6c6.q) v(xarray.xr6c6.qb) v(xarray.xr6c7.q) v(xarray.xr6c7.qb) v(xarray.xr6c8.q) v(xarray.xr6c8.qb) v(xarray.xr6c9.q) v(xarray.xr6c9.qb) v(xarray.xr6c10.q) v(xarray.xr6c10.qb) v(xarray.xr6c11.q) v(xarray.xr6c11.qb) v(xarray.xr6c12.q) v(xarray.xr6c12.qb) v(xarray.xr6c13.q) v(xarray.xr6c13.qb) v(xarray.xr6c14.q) v(xarray.xr6c14.qb) v(xarray.xr6c15.q) v(xarray.xr6c15.qb) v(xarray.xr7c0.q) v(xarray.xr7c0.qb) v(xarray.xr7c1.q) v(xarray.xr7c1.qb) v(xarray.xr7c2.q) v(xarray.xr7c2.qb) v(xarray.xr7c3.q) v(xarray.xr7c3.qb) v(xarray.xr7c4.q) v(xarray.xr7c4.qb) v(xarray.xr7c5.q) v(xarray.xr7c5.qb) v(xarray.xr7c6.q) v(xarray.xr7c6.qb) v(xarray.xr7c7.q) v(xarray.xr7c7.qb) v(xarray.xr7c8.q) v(xarray.xr7c8.qb) v(xarray.xr7c9.q) v(xarray.xr7c9.qb) v(xarray.xr7c10.q) v(xarray.xr7c10.qb) v(xarray.xr7c11.q) v(xarray.xr7c11.qb) v(xarray.xr7c12.q) v(xarray.xr7c12.qb) v(xarray.xr7c13.q) v(xarray.xr7c13.qb) v(xarray.xr7c14.q) v(xarray.xr7c14.qb) v(xarray.xr7c15.q) v(xarray.xr7c15.qb) v(xarray.xr8c0.q) v(xarray.xr8c0.qb) v(xarray.xr8c1.q) v(xarray.xr8c1.qb) v(xarray.xr8c2.q) v(xarray.xr8c2.qb) v(xarray.xr8c3.q) v(xarray.xr8c3.qb) v(xarray.xr8c4.q) v(xarray.xr8c4.qb) v(xarray.xr8c5.q) v(xarray.xr8c5.qb) v(xarray.xr8c6.q) v(xarray.xr8c6.qb) v(xarray.xr8c7.q) v(xarray.xr8c7.qb) v(xarray.xr8c8.q) v(xarray.xr8c8.qb) v(xarray.xr8c9.q) v(xarray.xr8c9.qb) v(xarray.xr8c10.q) v(xarray.xr8c10.qb) v(xarray.xr8c11.q) v(xarray.xr8c11.qb) v(xarray.xr8c12.q) v(xarray.xr8c12.qb) v(xarray.xr8c13.q) v(xarray.xr8c13.qb) v(xarray.xr8c14.q) v(xarray.xr8c14.qb) v(xarray.xr8c15.q) v(xarray.xr8c15.qb) v(xarray.xr9c0.q) v(xarray.xr9c0.qb) v(xarray.xr9c1.q) v(xarray.xr9c1.qb) v(xarray.xr9c2.q) v(xarray.xr9c2.qb) v(xarray.xr9c3.q) v(xarray.xr9c3.qb) v(xarray.xr9c4.q) v(xarray.xr9c4.qb) v(xarray.xr9c5.q) v(xarray.xr9c5.qb) v(xarray.xr9c6.q) v(xarray.xr9c6.qb) v(xarray.xr9c7.q) v(xarray.xr9c7.qb) v(xarray.xr9c8.q) v(xarray.xr9c8.qb) v(xarray.xr9c9.q) v(xarray.xr9c9.qb) v(xarray.xr9c10.q) v(xarray.xr9c10.qb) v(xarray.xr9c11.q) v(xarray.xr9c11.qb) v(xarray.xr9c12.q) v(xarray.xr9c12.qb) v(xarray.xr9c13.q) v(xarray.xr9c13.qb) v(xarray.xr9c14.q) v(xarray.xr9c14.qb) v(xarray.xr9c15.q) v(xarray.xr9c15.qb) v(xarray.xr10c0.q) v(xarray.xr10c0.qb) v(xarray.xr10c1.q) v(xarray.xr10c1.qb) v(xarray.xr10c2.q) v(xarray.xr10c2.qb) v(xarray.xr10c3.q) v(xarray.xr10c3.qb) v(xarray.xr10c4.q) v(xarray.xr10c4.qb) v(xarray.xr10c5.q) v(xarray.xr10c5.qb) v(xarray.xr10c6.q) v(xarray.xr10c6.qb) v(xarray.xr10c7.q) v(xarray.xr10c7.qb) v(xarray.xr10c8.q) v(xarray.xr10c8.qb) v(xarray.xr10c9.q) v(xarray.xr10c9.qb) v(xarray.xr10c10.q) v(xarray.xr10c10.qb) v(xarray.xr10c11.q) v(xarray.xr10c11.qb) v(xarray.xr10c12.q) v(xarray.xr10c12.qb) v(xarray.xr10c13.q) v(xarray.xr10c13.qb) v(xarray.xr10c14.q) v(xarray.xr10c14.qb) v(xarray.xr10c15.q) v(xarray.xr10c15.qb) v(xarray.xr11c0.q) v(xarray.xr11c0.qb) v(xarray.xr11c1.q) v(xarray.xr11c1.qb) v(xarray.xr11c2.q) v(xarray.xr11c2.qb) v(xarray.xr11c3.q) v(xarray.xr11c3.qb) v(xarray.xr11c4.q) v(xarray.xr11c4.qb) v(xarray.xr11c5.q) v(xarray.xr11c5.qb) v(xarray.xr11c6.q) v(xarray.xr11c6.qb) v(xarray.xr11c7.q) v(xarray.xr11c7.qb) v(xarray.xr11c8.q) v(xarray.xr11c8.qb) v(xarray.xr11c9.q) v(xarray.xr11c9.qb) v(xarray.xr11c10.q) v(xarray.xr11c10.qb) v(xarray.xr11c11.q) v(xarray.xr11c11.qb) v(xarray.xr11c12.q) v(xarray.xr11c12.qb) v(xarray.xr11c13.q) v(xarray.xr11c13.qb) v(xarray.xr11c14.q) v(xarray.xr11c14.qb) v(xarray.xr11c15.q) v(xarray.xr11c15.qb) v(xarray.xr12c0.q) v(xarray.xr12c0.qb) v(xarray.xr12c1.q) v(xarray.xr12c1.qb) v(xarray.xr12c2.q) v(xarray.xr12c2.qb) v(xarray.xr12c3.q) v(xarray.xr12c3.qb) v(xarray.xr12c4.q) v(xarray.xr12c4.qb) v(xarray.xr12c5.q) v(xarray.xr12c5.qb) v(xarray.xr12c6.q) v(xarray.xr12c6.qb) v(xarray.xr12c7.q) v(xarray.xr12c7.qb) v(xarray.xr12c8.q) v(xarray.xr12c8.qb) v(xarray.xr12c9.q) v(xarray.xr12c9.qb) v(xarray.xr12c10.q) v(xarray.xr12c10.qb) v(xarray.xr12c11.q) v(xarray.xr12c11.qb) v(xarray.xr12c12.q) v(xarray.xr12c12.qb) v(xarray.xr12c13.q) v(xarray.xr12c13.qb) v(xarray.xr12c14.q) v(xarray.xr12c14.qb) v(xarray.xr12c15.q) v(xarray.xr12c15.qb) v(xarray.xr13c0.q) v(xarray.xr13c0.qb) v(xarray.xr13c1.q) v(xarray.xr13c1.qb) v(xarray.xr13c2.q) v(xarray.xr13c2.qb) v(xarray.xr13c3.q) v(xarray.xr13c3.qb) v(xarray.xr13c4.q) v(xarray.xr13c4.qb) v(xarray.xr13c5.q) v(xarray.xr13c5.qb) v(xarray.xr13c6.q) v(xarray.xr13c6.qb) v(xarray.xr13c7.q) v(xarray.xr13c7.qb) v(xarray.xr13c8.q) v(xarray.xr13c8.qb) v(xarray.xr13c9.q) v(xarray.xr13c9.qb) v(xarray.xr13c10.q) v(xarray.xr13c10.qb) v(xarray.xr13c11.q) v(xarray.xr13c11.qb) v(xarray.xr13c12.q) v(xarray.xr13c12.qb) v(xarray.xr13c13.q) v(xarray.xr13c13.qb) v(xarray.xr13c14.q) v(xarray.xr13c14.qb) v(xarray.xr13c15.q) v(xarray.xr13c15.qb) v(xarray.xr14c0.q) v(xarray.xr14c0.qb) v(xarray.xr14c1.q) v(xarray.xr14c1.qb) v(xarray.xr14c2.q) v(xarray.xr14c2.qb) v(xarray.xr14c3.q) v(xarray.xr14c3.qb) v(xarray.xr14c4.q) v(xarray.xr14c4.qb) v(xarray.xr14c5.q) v(xarray.xr14c5.qb) v(xarray.xr14c6.q) v(xarray.xr14c6.qb) v(xarray.xr14c7.q) v(xarray.xr14c7.qb) v(xarray.xr14c8.q) v(xarray.xr14c8.qb) v(xarray.xr14c9.q) v(xarray.xr14c9.qb) v(xarray.xr14c10.q) v(xarray.xr14c10.qb) v(xarray.xr14c11.q) v(xarray.xr14c11.qb) v(xarray.xr14c12.q) v(xarray.xr14c12.qb) v(xarray.xr14c13.q) v(xarray.xr14c13.qb) v(xarray.xr14c14.q) v(xarray.xr14c14.qb) v(xarray.xr14c15.q) v(xarray.xr14c15.qb) v(xarray.xr15c0.q) v(xarray.xr15c0.qb) v(xarray.xr15c1.q) v(xarray.xr15c1.qb) v(xarray.xr15c2.q) v(xarray.xr15c2.qb) v(xarray.xr15c3.q) v(xarray.xr15c3.qb) v(xarray.xr15c4.q) v(xarray.xr15c4.qb) v(xarray.xr15c5.q) v(xarray.xr15c5.qb) v(xarray.xr15c6.q) v(xarray.xr15c6.qb) v(xarray.xr15c7.q) v(xarray.xr15c7.qb) v(xarray.xr15c8.q) v(xarray.xr15c8.qb) v(xarray.xr15c9.q) v(xarray.xr15c9.qb) v(xarray.xr15c10.q) v(xarray.xr15c10.qb) v(xarray.xr15c11.q) v(xarray.xr15c11.qb) v(xarray.xr15c12.q) v(xarray.xr15c12.qb) v(xarray.xr15c13.q) v(xarray.xr15c13.qb) v(xarray.xr15c14.q) v(xarray.xr15c14.qb) v(xarray.xr15c15.q) v(xarray.xr15c15.qb)
.tran 10p 20n 0 0.5n

.control
set num_threads=1
run
write leakage.raw
.endc
.end
