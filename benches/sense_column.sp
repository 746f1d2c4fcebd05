* sense_column.sp: written by benches/gen_stimulus.py, do not edit by hand
* KLU gives the same split as the sparse solver at reltol 1e-4, in three quarters of the time, and
* the operating point goes straight to gmin stepping, since the direct Newton attempt fails here
.options method=gear reltol=1e-4 klu noopiter

* act for one read, through the sequencer's output impedance
Vcolumn_act act_source 0 pwl(0 0 0.5n 0 0.6n {vdd} 8.5n {vdd} 8.6n 0)
Rcolumn_act act_source act 200
Vcolumn_supply vdda 0 {vdd}

* control, replica and row 15, the address held on that row
xctrl act 0 done pre_n wlen wen vdda 0 access_ctrl
xtimer act wlen 0 pre_n rbl dsel_n done close_n sae iso vdda 0 sae_timer
xdwl dsel_n dwl dwlb vdda 0 wl_driver
xreplica rbl dwl dwlb pre_n vdda vdda 0 replica_column
xdecoder vdda vdda vdda vdda wlen close_n sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 vdda 0 row_decoder
xwl15 sel_n15 wl15 wlb15 vdda 0 wl_driver

* the two columns' cells, row 15 read and the rest off
xr0 bl blb 0 vdda vdda 0 tg8t_cell
xr1 bl blb 0 vdda vdda 0 tg8t_cell
xr2 bl blb 0 vdda vdda 0 tg8t_cell
xr3 bl blb 0 vdda vdda 0 tg8t_cell
xr4 bl blb 0 vdda vdda 0 tg8t_cell
xr5 bl blb 0 vdda vdda 0 tg8t_cell
xr6 bl blb 0 vdda vdda 0 tg8t_cell
xr7 bl blb 0 vdda vdda 0 tg8t_cell
xr8 bl blb 0 vdda vdda 0 tg8t_cell
xr9 bl blb 0 vdda vdda 0 tg8t_cell
xr10 bl blb 0 vdda vdda 0 tg8t_cell
xr11 bl blb 0 vdda vdda 0 tg8t_cell
xr12 bl blb 0 vdda vdda 0 tg8t_cell
xr13 bl blb 0 vdda vdda 0 tg8t_cell
xr14 bl blb 0 vdda vdda 0 tg8t_cell
xr15 bl blb wl15 wlb15 vdda 0 tg8t_cell
xrt bl blb 0 vdda vdda 0 tg8t_cell
xn0 bln blbn 0 vdda vdda 0 tg8t_cell
xn1 bln blbn 0 vdda vdda 0 tg8t_cell
xn2 bln blbn 0 vdda vdda 0 tg8t_cell
xn3 bln blbn 0 vdda vdda 0 tg8t_cell
xn4 bln blbn 0 vdda vdda 0 tg8t_cell
xn5 bln blbn 0 vdda vdda 0 tg8t_cell
xn6 bln blbn 0 vdda vdda 0 tg8t_cell
xn7 bln blbn 0 vdda vdda 0 tg8t_cell
xn8 bln blbn 0 vdda vdda 0 tg8t_cell
xn9 bln blbn 0 vdda vdda 0 tg8t_cell
xn10 bln blbn 0 vdda vdda 0 tg8t_cell
xn11 bln blbn 0 vdda vdda 0 tg8t_cell
xn12 bln blbn 0 vdda vdda 0 tg8t_cell
xn13 bln blbn 0 vdda vdda 0 tg8t_cell
xn14 bln blbn 0 vdda vdda 0 tg8t_cell
xn15 bln blbn wl15 wlb15 vdda 0 tg8t_cell
xnt bln blbn 0 vdda vdda 0 tg8t_cell

* the other 14 cells and the two ring sites of row 15
xrow0 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow1 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow2 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow3 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow4 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow5 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow6 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow7 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow8 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow9 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow10 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow11 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow12 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow13 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xrow14 vdda 0 wl15 wlb15 vdda 0 tg8t_cell
xrow15 vdda 0 wl15 wlb15 vdda 0 tg8t_cell

* dummy row on the dwl pair
xdd0 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd1 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd2 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd3 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd4 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd5 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd6 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd7 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd8 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd9 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd10 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd11 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd12 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd13 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd14 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd15 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd16 vdda 0 dwl dwlb vdda 0 tg8t_cell
xdd17 vdda 0 dwl dwlb vdda 0 tg8t_cell

* periphery of the two columns
xpre bl blb pre_n vdda precharge
xwrite bl blb 0 wen vdda 0 write_driver
xsense bl blb sae iso so sob vdda 0 sense_amp
xlatch so sob q vdda 0 dout_latch
XCload_q q 0 cparasitic c=20f
xcapture capture capture_n 0 q vdda vdda 0 sg13g2_dfrbp_1
xpren bln blbn pre_n vdda precharge
xwriten bln blbn 0 wen vdda 0 write_driver
xsensen bln blbn sae iso son sobn vdda 0 sense_amp

* wires
* the array's wiring as the extraction of the drawn array gives it: 20.5 fF a bitline, 8.54 fF of
* it to the next column's opposite bitline, and 32.8 fF a wordline
XCwire_bl bl 0 cparasitic c=20.5f
XCwire_blb blb 0 cparasitic c=11.96f
XCcouple blb bln cparasitic c=8.54f
XCwire_bln bln 0 cparasitic c=11.96f
XCwire_blbn blbn 0 cparasitic c=20.5f
XCwire_wl wl15 0 cparasitic c=32.8f
XCwire_wlb wlb15 0 cparasitic c=32.8f
XCwire_dwl dwl 0 cparasitic c=32.8f
XCwire_dwlb dwlb 0 cparasitic c=32.8f
XCwire_sae sae 0 cparasitic c=14f
XCwire_iso iso 0 cparasitic c=14f
XCwire_pre pre_n 0 cparasitic c=14f
XCwire_wen wen 0 cparasitic c=14f
XCwire_wlen wlen 0 cparasitic c=6f
XCwire_close_n close_n 0 cparasitic c=6f

* The other 14 columns' gates, from the gate charge of one column at tt (2.4 fC on pre_n and
* 2.7 fC on wen, over 1.2 V), and on sae and iso from their gate widths at 2.2 fF/um, which the
* same measurement gave for the amplifier's and the former output latch's gates on sae
XCcolumns_sae sae 0 cparasitic c=46f
XCcolumns_iso iso 0 cparasitic c=160f
XCcolumns_pre pre_n 0 cparasitic c=28f
XCcolumns_wen wen 0 cparasitic c=32f

* initial state, 0 in the read cells and 1 in every other
.ic v(xr0.q)='vdd' v(xr0.qb)=0
.ic v(xr1.q)='vdd' v(xr1.qb)=0
.ic v(xr2.q)='vdd' v(xr2.qb)=0
.ic v(xr3.q)='vdd' v(xr3.qb)=0
.ic v(xr4.q)='vdd' v(xr4.qb)=0
.ic v(xr5.q)='vdd' v(xr5.qb)=0
.ic v(xr6.q)='vdd' v(xr6.qb)=0
.ic v(xr7.q)='vdd' v(xr7.qb)=0
.ic v(xr8.q)='vdd' v(xr8.qb)=0
.ic v(xr9.q)='vdd' v(xr9.qb)=0
.ic v(xr10.q)='vdd' v(xr10.qb)=0
.ic v(xr11.q)='vdd' v(xr11.qb)=0
.ic v(xr12.q)='vdd' v(xr12.qb)=0
.ic v(xr13.q)='vdd' v(xr13.qb)=0
.ic v(xr14.q)='vdd' v(xr14.qb)=0
.ic v(xr15.q)=0 v(xr15.qb)='vdd'
.ic v(xn0.q)='vdd' v(xn0.qb)=0
.ic v(xn1.q)='vdd' v(xn1.qb)=0
.ic v(xn2.q)='vdd' v(xn2.qb)=0
.ic v(xn3.q)='vdd' v(xn3.qb)=0
.ic v(xn4.q)='vdd' v(xn4.qb)=0
.ic v(xn5.q)='vdd' v(xn5.qb)=0
.ic v(xn6.q)='vdd' v(xn6.qb)=0
.ic v(xn7.q)='vdd' v(xn7.qb)=0
.ic v(xn8.q)='vdd' v(xn8.qb)=0
.ic v(xn9.q)='vdd' v(xn9.qb)=0
.ic v(xn10.q)='vdd' v(xn10.qb)=0
.ic v(xn11.q)='vdd' v(xn11.qb)=0
.ic v(xn12.q)='vdd' v(xn12.qb)=0
.ic v(xn13.q)='vdd' v(xn13.qb)=0
.ic v(xn14.q)='vdd' v(xn14.qb)=0
.ic v(xn15.q)=0 v(xn15.qb)='vdd'
.ic v(xrt.q)='vdd' v(xrt.qb)=0
.ic v(xnt.q)='vdd' v(xnt.qb)=0
.ic v(xrow0.q)='vdd' v(xrow0.qb)=0
.ic v(xrow1.q)='vdd' v(xrow1.qb)=0
.ic v(xrow2.q)='vdd' v(xrow2.qb)=0
.ic v(xrow3.q)='vdd' v(xrow3.qb)=0
.ic v(xrow4.q)='vdd' v(xrow4.qb)=0
.ic v(xrow5.q)='vdd' v(xrow5.qb)=0
.ic v(xrow6.q)='vdd' v(xrow6.qb)=0
.ic v(xrow7.q)='vdd' v(xrow7.qb)=0
.ic v(xrow8.q)='vdd' v(xrow8.qb)=0
.ic v(xrow9.q)='vdd' v(xrow9.qb)=0
.ic v(xrow10.q)='vdd' v(xrow10.qb)=0
.ic v(xrow11.q)='vdd' v(xrow11.qb)=0
.ic v(xrow12.q)='vdd' v(xrow12.qb)=0
.ic v(xrow13.q)='vdd' v(xrow13.qb)=0
.ic v(xrow14.q)='vdd' v(xrow14.qb)=0
.ic v(xrow15.q)='vdd' v(xrow15.qb)=0
.ic v(xdd0.q)='vdd' v(xdd0.qb)=0
.ic v(xdd1.q)='vdd' v(xdd1.qb)=0
.ic v(xdd2.q)='vdd' v(xdd2.qb)=0
.ic v(xdd3.q)='vdd' v(xdd3.qb)=0
.ic v(xdd4.q)='vdd' v(xdd4.qb)=0
.ic v(xdd5.q)='vdd' v(xdd5.qb)=0
.ic v(xdd6.q)='vdd' v(xdd6.qb)=0
.ic v(xdd7.q)='vdd' v(xdd7.qb)=0
.ic v(xdd8.q)='vdd' v(xdd8.qb)=0
.ic v(xdd9.q)='vdd' v(xdd9.qb)=0
.ic v(xdd10.q)='vdd' v(xdd10.qb)=0
.ic v(xdd11.q)='vdd' v(xdd11.qb)=0
.ic v(xdd12.q)='vdd' v(xdd12.qb)=0
.ic v(xdd13.q)='vdd' v(xdd13.qb)=0
.ic v(xdd14.q)='vdd' v(xdd14.qb)=0
.ic v(xdd15.q)='vdd' v(xdd15.qb)=0
.ic v(xdd16.q)='vdd' v(xdd16.qb)=0
.ic v(xdd17.q)='vdd' v(xdd17.qb)=0
.ic v(xlatch.state)='vdd' v(xlatch.state_n)=0
