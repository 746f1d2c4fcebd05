decoder path: access_ctrl, row_decoder and 16 wl_drivers
.include ../spice/access_ctrl.spice
.include ../spice/row_decoder.spice
.include ../spice/wl_driver.spice

* supplies
Vdda vdda 0 {vdd}

* act: three accesses of 2.5 ns, every 5 ns
Vact act_src 0 PWL(0 0 1n 0 1.08n {vdd} 3.5n {vdd} 3.58n 0 6n 0 6.08n {vdd} 8.5n {vdd} 8.58n 0
+ 11n 0 11.08n {vdd} 13.5n {vdd} 13.58n 0)
Ract act_src act 500

* wr: the second access is a write
Vwr wr_src 0 PWL(0 0 6n 0 6.08n {vdd} 11n {vdd} 11.08n 0)
Rwr wr_src wr 500

* address: row 0, row 15, row 5, each edge together with act
Vra0 ra0_src 0 PWL(0 0 6n 0 6.08n {vdd})
Vra1 ra1_src 0 PWL(0 0 6n 0 6.08n {vdd} 11n {vdd} 11.08n 0)
Vra2 ra2_src 0 PWL(0 0 6n 0 6.08n {vdd})
Vra3 ra3_src 0 PWL(0 0 6n 0 6.08n {vdd} 11n {vdd} 11.08n 0)
Rra0 ra0_src ra0 500
Rra1 ra1_src ra1 500
Rra2 ra2_src ra2 500
Rra3 ra3_src ra3 500

* blocks under test, the read-done input held low so that wlen and precharge follow act
xctrl act wr 0 pre_n wlen wen vdda 0 access_ctrl
xdecoder ra0 ra1 ra2 ra3 wlen vdda sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 vdda 0 row_decoder
xwl0 sel_n0 wl0 wlb0 vdda 0 wl_driver
xwl1 sel_n1 wl1 wlb1 vdda 0 wl_driver
xwl2 sel_n2 wl2 wlb2 vdda 0 wl_driver
xwl3 sel_n3 wl3 wlb3 vdda 0 wl_driver
xwl4 sel_n4 wl4 wlb4 vdda 0 wl_driver
xwl5 sel_n5 wl5 wlb5 vdda 0 wl_driver
xwl6 sel_n6 wl6 wlb6 vdda 0 wl_driver
xwl7 sel_n7 wl7 wlb7 vdda 0 wl_driver
xwl8 sel_n8 wl8 wlb8 vdda 0 wl_driver
xwl9 sel_n9 wl9 wlb9 vdda 0 wl_driver
xwl10 sel_n10 wl10 wlb10 vdda 0 wl_driver
xwl11 sel_n11 wl11 wlb11 vdda 0 wl_driver
xwl12 sel_n12 wl12 wlb12 vdda 0 wl_driver
xwl13 sel_n13 wl13 wlb13 vdda 0 wl_driver
xwl14 sel_n14 wl14 wlb14 vdda 0 wl_driver
xwl15 sel_n15 wl15 wlb15 vdda 0 wl_driver

* precharge gates of 16 columns and the replica column, 17 x 1.5 um of pMOS, and their wire
XMpre_load vdda pre_n vdda vdda sg13_lv_pmos w=25.5u l=0.13u ng=1 ad=8.67p as=8.67p pd=51.68u ps=51.68u
XCwire_pre_n pre_n 0 cparasitic c=40f

* write driver gates of 16 columns, 32 nMOS of 1 um, and their wire
XMwen_load 0 wen 0 0 sg13_lv_nmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u
XCwire_wen wen 0 cparasitic c=40f

* wlen wire and the gate pair of the sense timer's dummy row select
XCwire_wlen wlen 0 cparasitic c=6f
XMwlen_load_n 0 wlen 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMwlen_load_p vdda wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* wordline pairs: the drawn array's wiring (22.8 fF to ground and 10 fF between the pair), and the
* access gates of 16 cells and 2 ring cells
* lumped there, 36 nMOS of 0.15/0.13 um on wl and 36 pMOS of 0.15/0.4 um on wlb, as in the cell
XCwire_wl0_near wl0 0 cparasitic c=11.4f
XRwire_wl0 wl0 wl0_far Rparasitic r=40
XCwire_wl0_far wl0_far 0 cparasitic c=11.4f
XMgate_wl0 0 wl0_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb0_near wlb0 0 cparasitic c=11.4f
XCpair_wl0_near wl0 wlb0 cparasitic c=5f
XRwire_wlb0 wlb0 wlb0_far Rparasitic r=40
XCwire_wlb0_far wlb0_far 0 cparasitic c=11.4f
XCpair_wl0_far wl0_far wlb0_far cparasitic c=5f
XMgate_wlb0 vdda wlb0_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl1_near wl1 0 cparasitic c=11.4f
XRwire_wl1 wl1 wl1_far Rparasitic r=40
XCwire_wl1_far wl1_far 0 cparasitic c=11.4f
XMgate_wl1 0 wl1_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb1_near wlb1 0 cparasitic c=11.4f
XCpair_wl1_near wl1 wlb1 cparasitic c=5f
XRwire_wlb1 wlb1 wlb1_far Rparasitic r=40
XCwire_wlb1_far wlb1_far 0 cparasitic c=11.4f
XCpair_wl1_far wl1_far wlb1_far cparasitic c=5f
XMgate_wlb1 vdda wlb1_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl2_near wl2 0 cparasitic c=11.4f
XRwire_wl2 wl2 wl2_far Rparasitic r=40
XCwire_wl2_far wl2_far 0 cparasitic c=11.4f
XMgate_wl2 0 wl2_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb2_near wlb2 0 cparasitic c=11.4f
XCpair_wl2_near wl2 wlb2 cparasitic c=5f
XRwire_wlb2 wlb2 wlb2_far Rparasitic r=40
XCwire_wlb2_far wlb2_far 0 cparasitic c=11.4f
XCpair_wl2_far wl2_far wlb2_far cparasitic c=5f
XMgate_wlb2 vdda wlb2_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl3_near wl3 0 cparasitic c=11.4f
XRwire_wl3 wl3 wl3_far Rparasitic r=40
XCwire_wl3_far wl3_far 0 cparasitic c=11.4f
XMgate_wl3 0 wl3_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb3_near wlb3 0 cparasitic c=11.4f
XCpair_wl3_near wl3 wlb3 cparasitic c=5f
XRwire_wlb3 wlb3 wlb3_far Rparasitic r=40
XCwire_wlb3_far wlb3_far 0 cparasitic c=11.4f
XCpair_wl3_far wl3_far wlb3_far cparasitic c=5f
XMgate_wlb3 vdda wlb3_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl4_near wl4 0 cparasitic c=11.4f
XRwire_wl4 wl4 wl4_far Rparasitic r=40
XCwire_wl4_far wl4_far 0 cparasitic c=11.4f
XMgate_wl4 0 wl4_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb4_near wlb4 0 cparasitic c=11.4f
XCpair_wl4_near wl4 wlb4 cparasitic c=5f
XRwire_wlb4 wlb4 wlb4_far Rparasitic r=40
XCwire_wlb4_far wlb4_far 0 cparasitic c=11.4f
XCpair_wl4_far wl4_far wlb4_far cparasitic c=5f
XMgate_wlb4 vdda wlb4_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl5_near wl5 0 cparasitic c=11.4f
XRwire_wl5 wl5 wl5_far Rparasitic r=40
XCwire_wl5_far wl5_far 0 cparasitic c=11.4f
XMgate_wl5 0 wl5_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb5_near wlb5 0 cparasitic c=11.4f
XCpair_wl5_near wl5 wlb5 cparasitic c=5f
XRwire_wlb5 wlb5 wlb5_far Rparasitic r=40
XCwire_wlb5_far wlb5_far 0 cparasitic c=11.4f
XCpair_wl5_far wl5_far wlb5_far cparasitic c=5f
XMgate_wlb5 vdda wlb5_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl6_near wl6 0 cparasitic c=11.4f
XRwire_wl6 wl6 wl6_far Rparasitic r=40
XCwire_wl6_far wl6_far 0 cparasitic c=11.4f
XMgate_wl6 0 wl6_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb6_near wlb6 0 cparasitic c=11.4f
XCpair_wl6_near wl6 wlb6 cparasitic c=5f
XRwire_wlb6 wlb6 wlb6_far Rparasitic r=40
XCwire_wlb6_far wlb6_far 0 cparasitic c=11.4f
XCpair_wl6_far wl6_far wlb6_far cparasitic c=5f
XMgate_wlb6 vdda wlb6_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl7_near wl7 0 cparasitic c=11.4f
XRwire_wl7 wl7 wl7_far Rparasitic r=40
XCwire_wl7_far wl7_far 0 cparasitic c=11.4f
XMgate_wl7 0 wl7_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb7_near wlb7 0 cparasitic c=11.4f
XCpair_wl7_near wl7 wlb7 cparasitic c=5f
XRwire_wlb7 wlb7 wlb7_far Rparasitic r=40
XCwire_wlb7_far wlb7_far 0 cparasitic c=11.4f
XCpair_wl7_far wl7_far wlb7_far cparasitic c=5f
XMgate_wlb7 vdda wlb7_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl8_near wl8 0 cparasitic c=11.4f
XRwire_wl8 wl8 wl8_far Rparasitic r=40
XCwire_wl8_far wl8_far 0 cparasitic c=11.4f
XMgate_wl8 0 wl8_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb8_near wlb8 0 cparasitic c=11.4f
XCpair_wl8_near wl8 wlb8 cparasitic c=5f
XRwire_wlb8 wlb8 wlb8_far Rparasitic r=40
XCwire_wlb8_far wlb8_far 0 cparasitic c=11.4f
XCpair_wl8_far wl8_far wlb8_far cparasitic c=5f
XMgate_wlb8 vdda wlb8_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl9_near wl9 0 cparasitic c=11.4f
XRwire_wl9 wl9 wl9_far Rparasitic r=40
XCwire_wl9_far wl9_far 0 cparasitic c=11.4f
XMgate_wl9 0 wl9_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb9_near wlb9 0 cparasitic c=11.4f
XCpair_wl9_near wl9 wlb9 cparasitic c=5f
XRwire_wlb9 wlb9 wlb9_far Rparasitic r=40
XCwire_wlb9_far wlb9_far 0 cparasitic c=11.4f
XCpair_wl9_far wl9_far wlb9_far cparasitic c=5f
XMgate_wlb9 vdda wlb9_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl10_near wl10 0 cparasitic c=11.4f
XRwire_wl10 wl10 wl10_far Rparasitic r=40
XCwire_wl10_far wl10_far 0 cparasitic c=11.4f
XMgate_wl10 0 wl10_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb10_near wlb10 0 cparasitic c=11.4f
XCpair_wl10_near wl10 wlb10 cparasitic c=5f
XRwire_wlb10 wlb10 wlb10_far Rparasitic r=40
XCwire_wlb10_far wlb10_far 0 cparasitic c=11.4f
XCpair_wl10_far wl10_far wlb10_far cparasitic c=5f
XMgate_wlb10 vdda wlb10_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl11_near wl11 0 cparasitic c=11.4f
XRwire_wl11 wl11 wl11_far Rparasitic r=40
XCwire_wl11_far wl11_far 0 cparasitic c=11.4f
XMgate_wl11 0 wl11_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb11_near wlb11 0 cparasitic c=11.4f
XCpair_wl11_near wl11 wlb11 cparasitic c=5f
XRwire_wlb11 wlb11 wlb11_far Rparasitic r=40
XCwire_wlb11_far wlb11_far 0 cparasitic c=11.4f
XCpair_wl11_far wl11_far wlb11_far cparasitic c=5f
XMgate_wlb11 vdda wlb11_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl12_near wl12 0 cparasitic c=11.4f
XRwire_wl12 wl12 wl12_far Rparasitic r=40
XCwire_wl12_far wl12_far 0 cparasitic c=11.4f
XMgate_wl12 0 wl12_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb12_near wlb12 0 cparasitic c=11.4f
XCpair_wl12_near wl12 wlb12 cparasitic c=5f
XRwire_wlb12 wlb12 wlb12_far Rparasitic r=40
XCwire_wlb12_far wlb12_far 0 cparasitic c=11.4f
XCpair_wl12_far wl12_far wlb12_far cparasitic c=5f
XMgate_wlb12 vdda wlb12_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl13_near wl13 0 cparasitic c=11.4f
XRwire_wl13 wl13 wl13_far Rparasitic r=40
XCwire_wl13_far wl13_far 0 cparasitic c=11.4f
XMgate_wl13 0 wl13_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb13_near wlb13 0 cparasitic c=11.4f
XCpair_wl13_near wl13 wlb13 cparasitic c=5f
XRwire_wlb13 wlb13 wlb13_far Rparasitic r=40
XCwire_wlb13_far wlb13_far 0 cparasitic c=11.4f
XCpair_wl13_far wl13_far wlb13_far cparasitic c=5f
XMgate_wlb13 vdda wlb13_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl14_near wl14 0 cparasitic c=11.4f
XRwire_wl14 wl14 wl14_far Rparasitic r=40
XCwire_wl14_far wl14_far 0 cparasitic c=11.4f
XMgate_wl14 0 wl14_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb14_near wlb14 0 cparasitic c=11.4f
XCpair_wl14_near wl14 wlb14 cparasitic c=5f
XRwire_wlb14 wlb14 wlb14_far Rparasitic r=40
XCwire_wlb14_far wlb14_far 0 cparasitic c=11.4f
XCpair_wl14_far wl14_far wlb14_far cparasitic c=5f
XMgate_wlb14 vdda wlb14_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wl15_near wl15 0 cparasitic c=11.4f
XRwire_wl15 wl15 wl15_far Rparasitic r=40
XCwire_wl15_far wl15_far 0 cparasitic c=11.4f
XMgate_wl15 0 wl15_far 0 0 sg13_lv_nmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XCwire_wlb15_near wlb15 0 cparasitic c=11.4f
XCpair_wl15_near wl15 wlb15 cparasitic c=5f
XRwire_wlb15 wlb15 wlb15_far Rparasitic r=40
XCwire_wlb15_far wlb15_far 0 cparasitic c=11.4f
XCpair_wl15_far wl15_far wlb15_far cparasitic c=5f
XMgate_wlb15 vdda wlb15_far vdda vdda sg13_lv_pmos w=5.4u l=0.4u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u

.control
set num_threads=1
option method=gear reltol=1e-4
save vdda act wlen pre_n wen sel_n0 sel_n5 sel_n15 wl0_far wlb0_far wl5_far wlb5_far wl15_far wlb15_far wl1_far wl2_far wl3_far wl4_far wl6_far wl7_far wl8_far wl9_far wl10_far wl11_far wl12_far wl13_far wl14_far wlb1_far wlb2_far wlb3_far wlb4_far wlb6_far wlb7_far wlb8_far wlb9_far wlb10_far wlb11_far wlb12_far wlb13_far wlb14_far
* a 10 ps largest step moves every gap by under 2 ps against 2 ps, in a quarter of the time
tran 2p 16n 0 10p
meas tran vtop max v(vdda)
let half = vtop / 2
let low = vtop * 0.1
let high = vtop * 0.9
let failed = 0

* the access to row 15, where all four address bits change with act
let act_on = -1
meas tran act_on when v(act)=$&half rise=2
let wlen_on = -1
meas tran wlen_on when v(wlen)=$&half rise=2
let sel_on = -1
meas tran sel_on when v(sel_n15)=$&half fall=1
let wl_on = -1
meas tran wl_on when v(wl15_far)=$&half rise=1

* precharge off before the first wordline edge, on after the last, at each access
let pre_off1 = -1
meas tran pre_off1 when v(pre_n)=$&high rise=1
let wl_start1 = -1
meas tran wl_start1 when v(wl0_far)=$&low rise=1
let wlb_start1 = -1
meas tran wlb_start1 when v(wlb0_far)=$&high fall=1
let wl_end1 = -1
meas tran wl_end1 when v(wl0_far)=$&low fall=1
let wlb_end1 = -1
meas tran wlb_end1 when v(wlb0_far)=$&high rise=1
let pre_on1 = -1
meas tran pre_on1 when v(pre_n)=$&high fall=1
let pre_off2 = -1
meas tran pre_off2 when v(pre_n)=$&high rise=2
let wl_start2 = -1
meas tran wl_start2 when v(wl15_far)=$&low rise=1
let wlb_start2 = -1
meas tran wlb_start2 when v(wlb15_far)=$&high fall=1
let wl_end2 = -1
meas tran wl_end2 when v(wl15_far)=$&low fall=1
let wlb_end2 = -1
meas tran wlb_end2 when v(wlb15_far)=$&high rise=1
let pre_on2 = -1
meas tran pre_on2 when v(pre_n)=$&high fall=2
let pre_off3 = -1
meas tran pre_off3 when v(pre_n)=$&high rise=3
let wl_start3 = -1
meas tran wl_start3 when v(wl5_far)=$&low rise=1
let wlb_start3 = -1
meas tran wlb_start3 when v(wlb5_far)=$&high fall=1
let wl_end3 = -1
meas tran wl_end3 when v(wl5_far)=$&low fall=1
let wlb_end3 = -1
meas tran wlb_end3 when v(wlb5_far)=$&high rise=1
let pre_on3 = -1
meas tran pre_on3 when v(pre_n)=$&high fall=3

* no other wordline pair moves
let wl_stray = 0
let wlb_stray = vtop
let wl_stray = max(wl_stray, vecmax(v(wl1_far)))
let wlb_stray = min(wlb_stray, vecmin(v(wlb1_far)))
let wl_stray = max(wl_stray, vecmax(v(wl2_far)))
let wlb_stray = min(wlb_stray, vecmin(v(wlb2_far)))
let wl_stray = max(wl_stray, vecmax(v(wl3_far)))
let wlb_stray = min(wlb_stray, vecmin(v(wlb3_far)))
let wl_stray = max(wl_stray, vecmax(v(wl4_far)))
let wlb_stray = min(wlb_stray, vecmin(v(wlb4_far)))
let wl_stray = max(wl_stray, vecmax(v(wl6_far)))
let wlb_stray = min(wlb_stray, vecmin(v(wlb6_far)))
let wl_stray = max(wl_stray, vecmax(v(wl7_far)))
let wlb_stray = min(wlb_stray, vecmin(v(wlb7_far)))
let wl_stray = max(wl_stray, vecmax(v(wl8_far)))
let wlb_stray = min(wlb_stray, vecmin(v(wlb8_far)))
let wl_stray = max(wl_stray, vecmax(v(wl9_far)))
let wlb_stray = min(wlb_stray, vecmin(v(wlb9_far)))
let wl_stray = max(wl_stray, vecmax(v(wl10_far)))
let wlb_stray = min(wlb_stray, vecmin(v(wlb10_far)))
let wl_stray = max(wl_stray, vecmax(v(wl11_far)))
let wlb_stray = min(wlb_stray, vecmin(v(wlb11_far)))
let wl_stray = max(wl_stray, vecmax(v(wl12_far)))
let wlb_stray = min(wlb_stray, vecmin(v(wlb12_far)))
let wl_stray = max(wl_stray, vecmax(v(wl13_far)))
let wlb_stray = min(wlb_stray, vecmin(v(wlb13_far)))
let wl_stray = max(wl_stray, vecmax(v(wl14_far)))
let wlb_stray = min(wlb_stray, vecmin(v(wlb14_far)))

foreach name act_on wlen_on sel_on wl_on pre_off1 wl_start1 wlb_start1 wl_end1 wlb_end1 pre_on1 pre_off2 wl_start2 wlb_start2 wl_end2 wlb_end2 pre_on2 pre_off3 wl_start3 wlb_start3 wl_end3 wlb_end3 pre_on3
  if $name < 0
    echo measurement $name failed
    let failed = 1
  end
end

if failed = 0
  let wlen_to_sel_n_ps = 1e12 * (sel_on - wlen_on)
  let act_to_wl_ps = 1e12 * (wl_on - act_on)
  let pre_to_wl_ps = 1e12 * min(min(wl_start1, wlb_start1) - pre_off1, min(wl_start2, wlb_start2) - pre_off2)
  let pre_to_wl_ps = min(pre_to_wl_ps, 1e12 * (min(wl_start3, wlb_start3) - pre_off3))
  let wl_to_pre_ps = 1e12 * min(pre_on1 - max(wl_end1, wlb_end1), pre_on2 - max(wl_end2, wlb_end2))
  let wl_to_pre_ps = min(wl_to_pre_ps, 1e12 * (pre_on3 - max(wl_end3, wlb_end3)))
  let wl_stray_mv = 1e3 * wl_stray
  let wlb_stray_mv = 1e3 * (vtop - wlb_stray)
  echo "wlen_to_sel_n_ps = $&wlen_to_sel_n_ps"
  echo "act_to_wl_ps = $&act_to_wl_ps"
  echo "pre_to_wl_ps = $&pre_to_wl_ps"
  echo "wl_to_pre_ps = $&wl_to_pre_ps"
  echo "wl_stray_mv = $&wl_stray_mv"
  echo "wlb_stray_mv = $&wlb_stray_mv"
end
.endc
.end
