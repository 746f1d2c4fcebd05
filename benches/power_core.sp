* poisebank_core with a supply meter on each block group, for the power bench: written by spice/gen_poisebank_core.py, do not edit by hand
.subckt poisebank_core act wr ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vss

* supply meters
Rmeter_precharge vdda vdda_precharge 50m
Rmeter_write_driver vdda vdda_write_driver 50m
Rmeter_sense_amp vdda vdda_sense_amp 50m
Rmeter_dout_latch vdda vdda_dout_latch 50m
Rmeter_wl_driver vdda vdda_wl_driver 50m
Rmeter_dummy_wl_driver vdda vdda_dummy_wl_driver 50m
Rmeter_row_decoder vdda vdda_row_decoder 50m
Rmeter_access_ctrl vdda vdda_access_ctrl 50m
Rmeter_sae_timer vdda vdda_sae_timer 50m
Rmeter_replica_column vdda vdda_replica_column 50m
Rmeter_array vdda vdda_array 50m

* control
xctrl act wr done pre_n wlen wen vdda_access_ctrl vss access_ctrl
xtimer act wlen wr pre_n rbl dsel_n done close_n sae iso vdda_sae_timer vss sae_timer
xdwl dsel_n dwl dwlb vdda_dummy_wl_driver vss wl_driver
xreplica rbl dwl dwlb pre_n vdda_replica_column vdda_replica_column vss replica_column

* rows
xdecoder ra0 ra1 ra2 ra3 wlen close_n sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 vdda_row_decoder vss row_decoder
xwl0 sel_n0 wl0 wlb0 vdda_wl_driver vss wl_driver
xwl1 sel_n1 wl1 wlb1 vdda_wl_driver vss wl_driver
xwl2 sel_n2 wl2 wlb2 vdda_wl_driver vss wl_driver
xwl3 sel_n3 wl3 wlb3 vdda_wl_driver vss wl_driver
xwl4 sel_n4 wl4 wlb4 vdda_wl_driver vss wl_driver
xwl5 sel_n5 wl5 wlb5 vdda_wl_driver vss wl_driver
xwl6 sel_n6 wl6 wlb6 vdda_wl_driver vss wl_driver
xwl7 sel_n7 wl7 wlb7 vdda_wl_driver vss wl_driver
xwl8 sel_n8 wl8 wlb8 vdda_wl_driver vss wl_driver
xwl9 sel_n9 wl9 wlb9 vdda_wl_driver vss wl_driver
xwl10 sel_n10 wl10 wlb10 vdda_wl_driver vss wl_driver
xwl11 sel_n11 wl11 wlb11 vdda_wl_driver vss wl_driver
xwl12 sel_n12 wl12 wlb12 vdda_wl_driver vss wl_driver
xwl13 sel_n13 wl13 wlb13 vdda_wl_driver vss wl_driver
xwl14 sel_n14 wl14 wlb14 vdda_wl_driver vss wl_driver
xwl15 sel_n15 wl15 wlb15 vdda_wl_driver vss wl_driver

* array
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 dwl dwlb vdda_array vss tg8t_array

* columns
xpre0 bl0 blb0 pre_n vdda_precharge precharge
xwrite0 bl0 blb0 wd0 wen vdda_write_driver vss write_driver
xsense0 bl0 blb0 sae iso so0 sob0 vdda_sense_amp vss sense_amp
xlatch0 so0 sob0 q0 vdda_dout_latch vss dout_latch
xpre1 bl1 blb1 pre_n vdda_precharge precharge
xwrite1 bl1 blb1 wd1 wen vdda_write_driver vss write_driver
xsense1 bl1 blb1 sae iso so1 sob1 vdda_sense_amp vss sense_amp
xlatch1 so1 sob1 q1 vdda_dout_latch vss dout_latch
xpre2 bl2 blb2 pre_n vdda_precharge precharge
xwrite2 bl2 blb2 wd2 wen vdda_write_driver vss write_driver
xsense2 bl2 blb2 sae iso so2 sob2 vdda_sense_amp vss sense_amp
xlatch2 so2 sob2 q2 vdda_dout_latch vss dout_latch
xpre3 bl3 blb3 pre_n vdda_precharge precharge
xwrite3 bl3 blb3 wd3 wen vdda_write_driver vss write_driver
xsense3 bl3 blb3 sae iso so3 sob3 vdda_sense_amp vss sense_amp
xlatch3 so3 sob3 q3 vdda_dout_latch vss dout_latch
xpre4 bl4 blb4 pre_n vdda_precharge precharge
xwrite4 bl4 blb4 wd4 wen vdda_write_driver vss write_driver
xsense4 bl4 blb4 sae iso so4 sob4 vdda_sense_amp vss sense_amp
xlatch4 so4 sob4 q4 vdda_dout_latch vss dout_latch
xpre5 bl5 blb5 pre_n vdda_precharge precharge
xwrite5 bl5 blb5 wd5 wen vdda_write_driver vss write_driver
xsense5 bl5 blb5 sae iso so5 sob5 vdda_sense_amp vss sense_amp
xlatch5 so5 sob5 q5 vdda_dout_latch vss dout_latch
xpre6 bl6 blb6 pre_n vdda_precharge precharge
xwrite6 bl6 blb6 wd6 wen vdda_write_driver vss write_driver
xsense6 bl6 blb6 sae iso so6 sob6 vdda_sense_amp vss sense_amp
xlatch6 so6 sob6 q6 vdda_dout_latch vss dout_latch
xpre7 bl7 blb7 pre_n vdda_precharge precharge
xwrite7 bl7 blb7 wd7 wen vdda_write_driver vss write_driver
xsense7 bl7 blb7 sae iso so7 sob7 vdda_sense_amp vss sense_amp
xlatch7 so7 sob7 q7 vdda_dout_latch vss dout_latch
xpre8 bl8 blb8 pre_n vdda_precharge precharge
xwrite8 bl8 blb8 wd8 wen vdda_write_driver vss write_driver
xsense8 bl8 blb8 sae iso so8 sob8 vdda_sense_amp vss sense_amp
xlatch8 so8 sob8 q8 vdda_dout_latch vss dout_latch
xpre9 bl9 blb9 pre_n vdda_precharge precharge
xwrite9 bl9 blb9 wd9 wen vdda_write_driver vss write_driver
xsense9 bl9 blb9 sae iso so9 sob9 vdda_sense_amp vss sense_amp
xlatch9 so9 sob9 q9 vdda_dout_latch vss dout_latch
xpre10 bl10 blb10 pre_n vdda_precharge precharge
xwrite10 bl10 blb10 wd10 wen vdda_write_driver vss write_driver
xsense10 bl10 blb10 sae iso so10 sob10 vdda_sense_amp vss sense_amp
xlatch10 so10 sob10 q10 vdda_dout_latch vss dout_latch
xpre11 bl11 blb11 pre_n vdda_precharge precharge
xwrite11 bl11 blb11 wd11 wen vdda_write_driver vss write_driver
xsense11 bl11 blb11 sae iso so11 sob11 vdda_sense_amp vss sense_amp
xlatch11 so11 sob11 q11 vdda_dout_latch vss dout_latch
xpre12 bl12 blb12 pre_n vdda_precharge precharge
xwrite12 bl12 blb12 wd12 wen vdda_write_driver vss write_driver
xsense12 bl12 blb12 sae iso so12 sob12 vdda_sense_amp vss sense_amp
xlatch12 so12 sob12 q12 vdda_dout_latch vss dout_latch
xpre13 bl13 blb13 pre_n vdda_precharge precharge
xwrite13 bl13 blb13 wd13 wen vdda_write_driver vss write_driver
xsense13 bl13 blb13 sae iso so13 sob13 vdda_sense_amp vss sense_amp
xlatch13 so13 sob13 q13 vdda_dout_latch vss dout_latch
xpre14 bl14 blb14 pre_n vdda_precharge precharge
xwrite14 bl14 blb14 wd14 wen vdda_write_driver vss write_driver
xsense14 bl14 blb14 sae iso so14 sob14 vdda_sense_amp vss sense_amp
xlatch14 so14 sob14 q14 vdda_dout_latch vss dout_latch
xpre15 bl15 blb15 pre_n vdda_precharge precharge
xwrite15 bl15 blb15 wd15 wen vdda_write_driver vss write_driver
xsense15 bl15 blb15 sae iso so15 sob15 vdda_sense_amp vss sense_amp
xlatch15 so15 sob15 q15 vdda_dout_latch vss dout_latch

* control wires
XCwire_pre_n pre_n vss cparasitic c=14f
XCwire_wen wen vss cparasitic c=14f
XCwire_sae sae vss cparasitic c=14f
XCwire_iso iso vss cparasitic c=14f
XCwire_wlen wlen vss cparasitic c=6f
XCwire_close_n close_n vss cparasitic c=6f
.ends poisebank_core
