* tg8t_array: written by spice/gen_tg8t_array.py, do not edit by hand
.subckt tg8t_array bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 dwl dwlb vddc vss
* cells
xr0c0_bl xr0c0_qb xr0c0_q bl0 wl0 wlb0 vddc vss tg8t_half
xr0c0_blb xr0c0_q xr0c0_qb blb0 wl0 wlb0 vddc vss tg8t_half
xr0c1_bl xr0c1_qb xr0c1_q bl1 wl0 wlb0 vddc vss tg8t_half
xr0c1_blb xr0c1_q xr0c1_qb blb1 wl0 wlb0 vddc vss tg8t_half
xr0c2_bl xr0c2_qb xr0c2_q bl2 wl0 wlb0 vddc vss tg8t_half
xr0c2_blb xr0c2_q xr0c2_qb blb2 wl0 wlb0 vddc vss tg8t_half
xr0c3_bl xr0c3_qb xr0c3_q bl3 wl0 wlb0 vddc vss tg8t_half
xr0c3_blb xr0c3_q xr0c3_qb blb3 wl0 wlb0 vddc vss tg8t_half
xr0c4_bl xr0c4_qb xr0c4_q bl4 wl0 wlb0 vddc vss tg8t_half
xr0c4_blb xr0c4_q xr0c4_qb blb4 wl0 wlb0 vddc vss tg8t_half
xr0c5_bl xr0c5_qb xr0c5_q bl5 wl0 wlb0 vddc vss tg8t_half
xr0c5_blb xr0c5_q xr0c5_qb blb5 wl0 wlb0 vddc vss tg8t_half
xr0c6_bl xr0c6_qb xr0c6_q bl6 wl0 wlb0 vddc vss tg8t_half
xr0c6_blb xr0c6_q xr0c6_qb blb6 wl0 wlb0 vddc vss tg8t_half
xr0c7_bl xr0c7_qb xr0c7_q bl7 wl0 wlb0 vddc vss tg8t_half
xr0c7_blb xr0c7_q xr0c7_qb blb7 wl0 wlb0 vddc vss tg8t_half
xr0c8_bl xr0c8_qb xr0c8_q bl8 wl0 wlb0 vddc vss tg8t_half
xr0c8_blb xr0c8_q xr0c8_qb blb8 wl0 wlb0 vddc vss tg8t_half
xr0c9_bl xr0c9_qb xr0c9_q bl9 wl0 wlb0 vddc vss tg8t_half
xr0c9_blb xr0c9_q xr0c9_qb blb9 wl0 wlb0 vddc vss tg8t_half
xr0c10_bl xr0c10_qb xr0c10_q bl10 wl0 wlb0 vddc vss tg8t_half
xr0c10_blb xr0c10_q xr0c10_qb blb10 wl0 wlb0 vddc vss tg8t_half
xr0c11_bl xr0c11_qb xr0c11_q bl11 wl0 wlb0 vddc vss tg8t_half
xr0c11_blb xr0c11_q xr0c11_qb blb11 wl0 wlb0 vddc vss tg8t_half
xr0c12_bl xr0c12_qb xr0c12_q bl12 wl0 wlb0 vddc vss tg8t_half
xr0c12_blb xr0c12_q xr0c12_qb blb12 wl0 wlb0 vddc vss tg8t_half
xr0c13_bl xr0c13_qb xr0c13_q bl13 wl0 wlb0 vddc vss tg8t_half
xr0c13_blb xr0c13_q xr0c13_qb blb13 wl0 wlb0 vddc vss tg8t_half
xr0c14_bl xr0c14_qb xr0c14_q bl14 wl0 wlb0 vddc vss tg8t_half
xr0c14_blb xr0c14_q xr0c14_qb blb14 wl0 wlb0 vddc vss tg8t_half
xr0c15_bl xr0c15_qb xr0c15_q bl15 wl0 wlb0 vddc vss tg8t_half
xr0c15_blb xr0c15_q xr0c15_qb blb15 wl0 wlb0 vddc vss tg8t_half
xr1c0_bl xr1c0_qb xr1c0_q bl0 wl1 wlb1 vddc vss tg8t_half
xr1c0_blb xr1c0_q xr1c0_qb blb0 wl1 wlb1 vddc vss tg8t_half
xr1c1_bl xr1c1_qb xr1c1_q bl1 wl1 wlb1 vddc vss tg8t_half
xr1c1_blb xr1c1_q xr1c1_qb blb1 wl1 wlb1 vddc vss tg8t_half
xr1c2_bl xr1c2_qb xr1c2_q bl2 wl1 wlb1 vddc vss tg8t_half
xr1c2_blb xr1c2_q xr1c2_qb blb2 wl1 wlb1 vddc vss tg8t_half
xr1c3_bl xr1c3_qb xr1c3_q bl3 wl1 wlb1 vddc vss tg8t_half
xr1c3_blb xr1c3_q xr1c3_qb blb3 wl1 wlb1 vddc vss tg8t_half
xr1c4_bl xr1c4_qb xr1c4_q bl4 wl1 wlb1 vddc vss tg8t_half
xr1c4_blb xr1c4_q xr1c4_qb blb4 wl1 wlb1 vddc vss tg8t_half
xr1c5_bl xr1c5_qb xr1c5_q bl5 wl1 wlb1 vddc vss tg8t_half
xr1c5_blb xr1c5_q xr1c5_qb blb5 wl1 wlb1 vddc vss tg8t_half
xr1c6_bl xr1c6_qb xr1c6_q bl6 wl1 wlb1 vddc vss tg8t_half
xr1c6_blb xr1c6_q xr1c6_qb blb6 wl1 wlb1 vddc vss tg8t_half
xr1c7_bl xr1c7_qb xr1c7_q bl7 wl1 wlb1 vddc vss tg8t_half
xr1c7_blb xr1c7_q xr1c7_qb blb7 wl1 wlb1 vddc vss tg8t_half
xr1c8_bl xr1c8_qb xr1c8_q bl8 wl1 wlb1 vddc vss tg8t_half
xr1c8_blb xr1c8_q xr1c8_qb blb8 wl1 wlb1 vddc vss tg8t_half
xr1c9_bl xr1c9_qb xr1c9_q bl9 wl1 wlb1 vddc vss tg8t_half
xr1c9_blb xr1c9_q xr1c9_qb blb9 wl1 wlb1 vddc vss tg8t_half
xr1c10_bl xr1c10_qb xr1c10_q bl10 wl1 wlb1 vddc vss tg8t_half
xr1c10_blb xr1c10_q xr1c10_qb blb10 wl1 wlb1 vddc vss tg8t_half
xr1c11_bl xr1c11_qb xr1c11_q bl11 wl1 wlb1 vddc vss tg8t_half
xr1c11_blb xr1c11_q xr1c11_qb blb11 wl1 wlb1 vddc vss tg8t_half
xr1c12_bl xr1c12_qb xr1c12_q bl12 wl1 wlb1 vddc vss tg8t_half
xr1c12_blb xr1c12_q xr1c12_qb blb12 wl1 wlb1 vddc vss tg8t_half
xr1c13_bl xr1c13_qb xr1c13_q bl13 wl1 wlb1 vddc vss tg8t_half
xr1c13_blb xr1c13_q xr1c13_qb blb13 wl1 wlb1 vddc vss tg8t_half
xr1c14_bl xr1c14_qb xr1c14_q bl14 wl1 wlb1 vddc vss tg8t_half
xr1c14_blb xr1c14_q xr1c14_qb blb14 wl1 wlb1 vddc vss tg8t_half
xr1c15_bl xr1c15_qb xr1c15_q bl15 wl1 wlb1 vddc vss tg8t_half
xr1c15_blb xr1c15_q xr1c15_qb blb15 wl1 wlb1 vddc vss tg8t_half
xr2c0_bl xr2c0_qb xr2c0_q bl0 wl2 wlb2 vddc vss tg8t_half
xr2c0_blb xr2c0_q xr2c0_qb blb0 wl2 wlb2 vddc vss tg8t_half
xr2c1_bl xr2c1_qb xr2c1_q bl1 wl2 wlb2 vddc vss tg8t_half
xr2c1_blb xr2c1_q xr2c1_qb blb1 wl2 wlb2 vddc vss tg8t_half
xr2c2_bl xr2c2_qb xr2c2_q bl2 wl2 wlb2 vddc vss tg8t_half
xr2c2_blb xr2c2_q xr2c2_qb blb2 wl2 wlb2 vddc vss tg8t_half
xr2c3_bl xr2c3_qb xr2c3_q bl3 wl2 wlb2 vddc vss tg8t_half
xr2c3_blb xr2c3_q xr2c3_qb blb3 wl2 wlb2 vddc vss tg8t_half
xr2c4_bl xr2c4_qb xr2c4_q bl4 wl2 wlb2 vddc vss tg8t_half
xr2c4_blb xr2c4_q xr2c4_qb blb4 wl2 wlb2 vddc vss tg8t_half
xr2c5_bl xr2c5_qb xr2c5_q bl5 wl2 wlb2 vddc vss tg8t_half
xr2c5_blb xr2c5_q xr2c5_qb blb5 wl2 wlb2 vddc vss tg8t_half
xr2c6_bl xr2c6_qb xr2c6_q bl6 wl2 wlb2 vddc vss tg8t_half
xr2c6_blb xr2c6_q xr2c6_qb blb6 wl2 wlb2 vddc vss tg8t_half
xr2c7_bl xr2c7_qb xr2c7_q bl7 wl2 wlb2 vddc vss tg8t_half
xr2c7_blb xr2c7_q xr2c7_qb blb7 wl2 wlb2 vddc vss tg8t_half
xr2c8_bl xr2c8_qb xr2c8_q bl8 wl2 wlb2 vddc vss tg8t_half
xr2c8_blb xr2c8_q xr2c8_qb blb8 wl2 wlb2 vddc vss tg8t_half
xr2c9_bl xr2c9_qb xr2c9_q bl9 wl2 wlb2 vddc vss tg8t_half
xr2c9_blb xr2c9_q xr2c9_qb blb9 wl2 wlb2 vddc vss tg8t_half
xr2c10_bl xr2c10_qb xr2c10_q bl10 wl2 wlb2 vddc vss tg8t_half
xr2c10_blb xr2c10_q xr2c10_qb blb10 wl2 wlb2 vddc vss tg8t_half
xr2c11_bl xr2c11_qb xr2c11_q bl11 wl2 wlb2 vddc vss tg8t_half
xr2c11_blb xr2c11_q xr2c11_qb blb11 wl2 wlb2 vddc vss tg8t_half
xr2c12_bl xr2c12_qb xr2c12_q bl12 wl2 wlb2 vddc vss tg8t_half
xr2c12_blb xr2c12_q xr2c12_qb blb12 wl2 wlb2 vddc vss tg8t_half
xr2c13_bl xr2c13_qb xr2c13_q bl13 wl2 wlb2 vddc vss tg8t_half
xr2c13_blb xr2c13_q xr2c13_qb blb13 wl2 wlb2 vddc vss tg8t_half
xr2c14_bl xr2c14_qb xr2c14_q bl14 wl2 wlb2 vddc vss tg8t_half
xr2c14_blb xr2c14_q xr2c14_qb blb14 wl2 wlb2 vddc vss tg8t_half
xr2c15_bl xr2c15_qb xr2c15_q bl15 wl2 wlb2 vddc vss tg8t_half
xr2c15_blb xr2c15_q xr2c15_qb blb15 wl2 wlb2 vddc vss tg8t_half
xr3c0_bl xr3c0_qb xr3c0_q bl0 wl3 wlb3 vddc vss tg8t_half
xr3c0_blb xr3c0_q xr3c0_qb blb0 wl3 wlb3 vddc vss tg8t_half
xr3c1_bl xr3c1_qb xr3c1_q bl1 wl3 wlb3 vddc vss tg8t_half
xr3c1_blb xr3c1_q xr3c1_qb blb1 wl3 wlb3 vddc vss tg8t_half
xr3c2_bl xr3c2_qb xr3c2_q bl2 wl3 wlb3 vddc vss tg8t_half
xr3c2_blb xr3c2_q xr3c2_qb blb2 wl3 wlb3 vddc vss tg8t_half
xr3c3_bl xr3c3_qb xr3c3_q bl3 wl3 wlb3 vddc vss tg8t_half
xr3c3_blb xr3c3_q xr3c3_qb blb3 wl3 wlb3 vddc vss tg8t_half
xr3c4_bl xr3c4_qb xr3c4_q bl4 wl3 wlb3 vddc vss tg8t_half
xr3c4_blb xr3c4_q xr3c4_qb blb4 wl3 wlb3 vddc vss tg8t_half
xr3c5_bl xr3c5_qb xr3c5_q bl5 wl3 wlb3 vddc vss tg8t_half
xr3c5_blb xr3c5_q xr3c5_qb blb5 wl3 wlb3 vddc vss tg8t_half
xr3c6_bl xr3c6_qb xr3c6_q bl6 wl3 wlb3 vddc vss tg8t_half
xr3c6_blb xr3c6_q xr3c6_qb blb6 wl3 wlb3 vddc vss tg8t_half
xr3c7_bl xr3c7_qb xr3c7_q bl7 wl3 wlb3 vddc vss tg8t_half
xr3c7_blb xr3c7_q xr3c7_qb blb7 wl3 wlb3 vddc vss tg8t_half
xr3c8_bl xr3c8_qb xr3c8_q bl8 wl3 wlb3 vddc vss tg8t_half
xr3c8_blb xr3c8_q xr3c8_qb blb8 wl3 wlb3 vddc vss tg8t_half
xr3c9_bl xr3c9_qb xr3c9_q bl9 wl3 wlb3 vddc vss tg8t_half
xr3c9_blb xr3c9_q xr3c9_qb blb9 wl3 wlb3 vddc vss tg8t_half
xr3c10_bl xr3c10_qb xr3c10_q bl10 wl3 wlb3 vddc vss tg8t_half
xr3c10_blb xr3c10_q xr3c10_qb blb10 wl3 wlb3 vddc vss tg8t_half
xr3c11_bl xr3c11_qb xr3c11_q bl11 wl3 wlb3 vddc vss tg8t_half
xr3c11_blb xr3c11_q xr3c11_qb blb11 wl3 wlb3 vddc vss tg8t_half
xr3c12_bl xr3c12_qb xr3c12_q bl12 wl3 wlb3 vddc vss tg8t_half
xr3c12_blb xr3c12_q xr3c12_qb blb12 wl3 wlb3 vddc vss tg8t_half
xr3c13_bl xr3c13_qb xr3c13_q bl13 wl3 wlb3 vddc vss tg8t_half
xr3c13_blb xr3c13_q xr3c13_qb blb13 wl3 wlb3 vddc vss tg8t_half
xr3c14_bl xr3c14_qb xr3c14_q bl14 wl3 wlb3 vddc vss tg8t_half
xr3c14_blb xr3c14_q xr3c14_qb blb14 wl3 wlb3 vddc vss tg8t_half
xr3c15_bl xr3c15_qb xr3c15_q bl15 wl3 wlb3 vddc vss tg8t_half
xr3c15_blb xr3c15_q xr3c15_qb blb15 wl3 wlb3 vddc vss tg8t_half
xr4c0_bl xr4c0_qb xr4c0_q bl0 wl4 wlb4 vddc vss tg8t_half
xr4c0_blb xr4c0_q xr4c0_qb blb0 wl4 wlb4 vddc vss tg8t_half
xr4c1_bl xr4c1_qb xr4c1_q bl1 wl4 wlb4 vddc vss tg8t_half
xr4c1_blb xr4c1_q xr4c1_qb blb1 wl4 wlb4 vddc vss tg8t_half
xr4c2_bl xr4c2_qb xr4c2_q bl2 wl4 wlb4 vddc vss tg8t_half
xr4c2_blb xr4c2_q xr4c2_qb blb2 wl4 wlb4 vddc vss tg8t_half
xr4c3_bl xr4c3_qb xr4c3_q bl3 wl4 wlb4 vddc vss tg8t_half
xr4c3_blb xr4c3_q xr4c3_qb blb3 wl4 wlb4 vddc vss tg8t_half
xr4c4_bl xr4c4_qb xr4c4_q bl4 wl4 wlb4 vddc vss tg8t_half
xr4c4_blb xr4c4_q xr4c4_qb blb4 wl4 wlb4 vddc vss tg8t_half
xr4c5_bl xr4c5_qb xr4c5_q bl5 wl4 wlb4 vddc vss tg8t_half
xr4c5_blb xr4c5_q xr4c5_qb blb5 wl4 wlb4 vddc vss tg8t_half
xr4c6_bl xr4c6_qb xr4c6_q bl6 wl4 wlb4 vddc vss tg8t_half
xr4c6_blb xr4c6_q xr4c6_qb blb6 wl4 wlb4 vddc vss tg8t_half
xr4c7_bl xr4c7_qb xr4c7_q bl7 wl4 wlb4 vddc vss tg8t_half
xr4c7_blb xr4c7_q xr4c7_qb blb7 wl4 wlb4 vddc vss tg8t_half
xr4c8_bl xr4c8_qb xr4c8_q bl8 wl4 wlb4 vddc vss tg8t_half
xr4c8_blb xr4c8_q xr4c8_qb blb8 wl4 wlb4 vddc vss tg8t_half
xr4c9_bl xr4c9_qb xr4c9_q bl9 wl4 wlb4 vddc vss tg8t_half
xr4c9_blb xr4c9_q xr4c9_qb blb9 wl4 wlb4 vddc vss tg8t_half
xr4c10_bl xr4c10_qb xr4c10_q bl10 wl4 wlb4 vddc vss tg8t_half
xr4c10_blb xr4c10_q xr4c10_qb blb10 wl4 wlb4 vddc vss tg8t_half
xr4c11_bl xr4c11_qb xr4c11_q bl11 wl4 wlb4 vddc vss tg8t_half
xr4c11_blb xr4c11_q xr4c11_qb blb11 wl4 wlb4 vddc vss tg8t_half
xr4c12_bl xr4c12_qb xr4c12_q bl12 wl4 wlb4 vddc vss tg8t_half
xr4c12_blb xr4c12_q xr4c12_qb blb12 wl4 wlb4 vddc vss tg8t_half
xr4c13_bl xr4c13_qb xr4c13_q bl13 wl4 wlb4 vddc vss tg8t_half
xr4c13_blb xr4c13_q xr4c13_qb blb13 wl4 wlb4 vddc vss tg8t_half
xr4c14_bl xr4c14_qb xr4c14_q bl14 wl4 wlb4 vddc vss tg8t_half
xr4c14_blb xr4c14_q xr4c14_qb blb14 wl4 wlb4 vddc vss tg8t_half
xr4c15_bl xr4c15_qb xr4c15_q bl15 wl4 wlb4 vddc vss tg8t_half
xr4c15_blb xr4c15_q xr4c15_qb blb15 wl4 wlb4 vddc vss tg8t_half
xr5c0_bl xr5c0_qb xr5c0_q bl0 wl5 wlb5 vddc vss tg8t_half
xr5c0_blb xr5c0_q xr5c0_qb blb0 wl5 wlb5 vddc vss tg8t_half
xr5c1_bl xr5c1_qb xr5c1_q bl1 wl5 wlb5 vddc vss tg8t_half
xr5c1_blb xr5c1_q xr5c1_qb blb1 wl5 wlb5 vddc vss tg8t_half
xr5c2_bl xr5c2_qb xr5c2_q bl2 wl5 wlb5 vddc vss tg8t_half
xr5c2_blb xr5c2_q xr5c2_qb blb2 wl5 wlb5 vddc vss tg8t_half
xr5c3_bl xr5c3_qb xr5c3_q bl3 wl5 wlb5 vddc vss tg8t_half
xr5c3_blb xr5c3_q xr5c3_qb blb3 wl5 wlb5 vddc vss tg8t_half
xr5c4_bl xr5c4_qb xr5c4_q bl4 wl5 wlb5 vddc vss tg8t_half
xr5c4_blb xr5c4_q xr5c4_qb blb4 wl5 wlb5 vddc vss tg8t_half
xr5c5_bl xr5c5_qb xr5c5_q bl5 wl5 wlb5 vddc vss tg8t_half
xr5c5_blb xr5c5_q xr5c5_qb blb5 wl5 wlb5 vddc vss tg8t_half
xr5c6_bl xr5c6_qb xr5c6_q bl6 wl5 wlb5 vddc vss tg8t_half
xr5c6_blb xr5c6_q xr5c6_qb blb6 wl5 wlb5 vddc vss tg8t_half
xr5c7_bl xr5c7_qb xr5c7_q bl7 wl5 wlb5 vddc vss tg8t_half
xr5c7_blb xr5c7_q xr5c7_qb blb7 wl5 wlb5 vddc vss tg8t_half
xr5c8_bl xr5c8_qb xr5c8_q bl8 wl5 wlb5 vddc vss tg8t_half
xr5c8_blb xr5c8_q xr5c8_qb blb8 wl5 wlb5 vddc vss tg8t_half
xr5c9_bl xr5c9_qb xr5c9_q bl9 wl5 wlb5 vddc vss tg8t_half
xr5c9_blb xr5c9_q xr5c9_qb blb9 wl5 wlb5 vddc vss tg8t_half
xr5c10_bl xr5c10_qb xr5c10_q bl10 wl5 wlb5 vddc vss tg8t_half
xr5c10_blb xr5c10_q xr5c10_qb blb10 wl5 wlb5 vddc vss tg8t_half
xr5c11_bl xr5c11_qb xr5c11_q bl11 wl5 wlb5 vddc vss tg8t_half
xr5c11_blb xr5c11_q xr5c11_qb blb11 wl5 wlb5 vddc vss tg8t_half
xr5c12_bl xr5c12_qb xr5c12_q bl12 wl5 wlb5 vddc vss tg8t_half
xr5c12_blb xr5c12_q xr5c12_qb blb12 wl5 wlb5 vddc vss tg8t_half
xr5c13_bl xr5c13_qb xr5c13_q bl13 wl5 wlb5 vddc vss tg8t_half
xr5c13_blb xr5c13_q xr5c13_qb blb13 wl5 wlb5 vddc vss tg8t_half
xr5c14_bl xr5c14_qb xr5c14_q bl14 wl5 wlb5 vddc vss tg8t_half
xr5c14_blb xr5c14_q xr5c14_qb blb14 wl5 wlb5 vddc vss tg8t_half
xr5c15_bl xr5c15_qb xr5c15_q bl15 wl5 wlb5 vddc vss tg8t_half
xr5c15_blb xr5c15_q xr5c15_qb blb15 wl5 wlb5 vddc vss tg8t_half
xr6c0_bl xr6c0_qb xr6c0_q bl0 wl6 wlb6 vddc vss tg8t_half
xr6c0_blb xr6c0_q xr6c0_qb blb0 wl6 wlb6 vddc vss tg8t_half
xr6c1_bl xr6c1_qb xr6c1_q bl1 wl6 wlb6 vddc vss tg8t_half
xr6c1_blb xr6c1_q xr6c1_qb blb1 wl6 wlb6 vddc vss tg8t_half
xr6c2_bl xr6c2_qb xr6c2_q bl2 wl6 wlb6 vddc vss tg8t_half
xr6c2_blb xr6c2_q xr6c2_qb blb2 wl6 wlb6 vddc vss tg8t_half
xr6c3_bl xr6c3_qb xr6c3_q bl3 wl6 wlb6 vddc vss tg8t_half
xr6c3_blb xr6c3_q xr6c3_qb blb3 wl6 wlb6 vddc vss tg8t_half
xr6c4_bl xr6c4_qb xr6c4_q bl4 wl6 wlb6 vddc vss tg8t_half
xr6c4_blb xr6c4_q xr6c4_qb blb4 wl6 wlb6 vddc vss tg8t_half
xr6c5_bl xr6c5_qb xr6c5_q bl5 wl6 wlb6 vddc vss tg8t_half
xr6c5_blb xr6c5_q xr6c5_qb blb5 wl6 wlb6 vddc vss tg8t_half
xr6c6_bl xr6c6_qb xr6c6_q bl6 wl6 wlb6 vddc vss tg8t_half
xr6c6_blb xr6c6_q xr6c6_qb blb6 wl6 wlb6 vddc vss tg8t_half
xr6c7_bl xr6c7_qb xr6c7_q bl7 wl6 wlb6 vddc vss tg8t_half
xr6c7_blb xr6c7_q xr6c7_qb blb7 wl6 wlb6 vddc vss tg8t_half
xr6c8_bl xr6c8_qb xr6c8_q bl8 wl6 wlb6 vddc vss tg8t_half
xr6c8_blb xr6c8_q xr6c8_qb blb8 wl6 wlb6 vddc vss tg8t_half
xr6c9_bl xr6c9_qb xr6c9_q bl9 wl6 wlb6 vddc vss tg8t_half
xr6c9_blb xr6c9_q xr6c9_qb blb9 wl6 wlb6 vddc vss tg8t_half
xr6c10_bl xr6c10_qb xr6c10_q bl10 wl6 wlb6 vddc vss tg8t_half
xr6c10_blb xr6c10_q xr6c10_qb blb10 wl6 wlb6 vddc vss tg8t_half
xr6c11_bl xr6c11_qb xr6c11_q bl11 wl6 wlb6 vddc vss tg8t_half
xr6c11_blb xr6c11_q xr6c11_qb blb11 wl6 wlb6 vddc vss tg8t_half
xr6c12_bl xr6c12_qb xr6c12_q bl12 wl6 wlb6 vddc vss tg8t_half
xr6c12_blb xr6c12_q xr6c12_qb blb12 wl6 wlb6 vddc vss tg8t_half
xr6c13_bl xr6c13_qb xr6c13_q bl13 wl6 wlb6 vddc vss tg8t_half
xr6c13_blb xr6c13_q xr6c13_qb blb13 wl6 wlb6 vddc vss tg8t_half
xr6c14_bl xr6c14_qb xr6c14_q bl14 wl6 wlb6 vddc vss tg8t_half
xr6c14_blb xr6c14_q xr6c14_qb blb14 wl6 wlb6 vddc vss tg8t_half
xr6c15_bl xr6c15_qb xr6c15_q bl15 wl6 wlb6 vddc vss tg8t_half
xr6c15_blb xr6c15_q xr6c15_qb blb15 wl6 wlb6 vddc vss tg8t_half
xr7c0_bl xr7c0_qb xr7c0_q bl0 wl7 wlb7 vddc vss tg8t_half
xr7c0_blb xr7c0_q xr7c0_qb blb0 wl7 wlb7 vddc vss tg8t_half
xr7c1_bl xr7c1_qb xr7c1_q bl1 wl7 wlb7 vddc vss tg8t_half
xr7c1_blb xr7c1_q xr7c1_qb blb1 wl7 wlb7 vddc vss tg8t_half
xr7c2_bl xr7c2_qb xr7c2_q bl2 wl7 wlb7 vddc vss tg8t_half
xr7c2_blb xr7c2_q xr7c2_qb blb2 wl7 wlb7 vddc vss tg8t_half
xr7c3_bl xr7c3_qb xr7c3_q bl3 wl7 wlb7 vddc vss tg8t_half
xr7c3_blb xr7c3_q xr7c3_qb blb3 wl7 wlb7 vddc vss tg8t_half
xr7c4_bl xr7c4_qb xr7c4_q bl4 wl7 wlb7 vddc vss tg8t_half
xr7c4_blb xr7c4_q xr7c4_qb blb4 wl7 wlb7 vddc vss tg8t_half
xr7c5_bl xr7c5_qb xr7c5_q bl5 wl7 wlb7 vddc vss tg8t_half
xr7c5_blb xr7c5_q xr7c5_qb blb5 wl7 wlb7 vddc vss tg8t_half
xr7c6_bl xr7c6_qb xr7c6_q bl6 wl7 wlb7 vddc vss tg8t_half
xr7c6_blb xr7c6_q xr7c6_qb blb6 wl7 wlb7 vddc vss tg8t_half
xr7c7_bl xr7c7_qb xr7c7_q bl7 wl7 wlb7 vddc vss tg8t_half
xr7c7_blb xr7c7_q xr7c7_qb blb7 wl7 wlb7 vddc vss tg8t_half
xr7c8_bl xr7c8_qb xr7c8_q bl8 wl7 wlb7 vddc vss tg8t_half
xr7c8_blb xr7c8_q xr7c8_qb blb8 wl7 wlb7 vddc vss tg8t_half
xr7c9_bl xr7c9_qb xr7c9_q bl9 wl7 wlb7 vddc vss tg8t_half
xr7c9_blb xr7c9_q xr7c9_qb blb9 wl7 wlb7 vddc vss tg8t_half
xr7c10_bl xr7c10_qb xr7c10_q bl10 wl7 wlb7 vddc vss tg8t_half
xr7c10_blb xr7c10_q xr7c10_qb blb10 wl7 wlb7 vddc vss tg8t_half
xr7c11_bl xr7c11_qb xr7c11_q bl11 wl7 wlb7 vddc vss tg8t_half
xr7c11_blb xr7c11_q xr7c11_qb blb11 wl7 wlb7 vddc vss tg8t_half
xr7c12_bl xr7c12_qb xr7c12_q bl12 wl7 wlb7 vddc vss tg8t_half
xr7c12_blb xr7c12_q xr7c12_qb blb12 wl7 wlb7 vddc vss tg8t_half
xr7c13_bl xr7c13_qb xr7c13_q bl13 wl7 wlb7 vddc vss tg8t_half
xr7c13_blb xr7c13_q xr7c13_qb blb13 wl7 wlb7 vddc vss tg8t_half
xr7c14_bl xr7c14_qb xr7c14_q bl14 wl7 wlb7 vddc vss tg8t_half
xr7c14_blb xr7c14_q xr7c14_qb blb14 wl7 wlb7 vddc vss tg8t_half
xr7c15_bl xr7c15_qb xr7c15_q bl15 wl7 wlb7 vddc vss tg8t_half
xr7c15_blb xr7c15_q xr7c15_qb blb15 wl7 wlb7 vddc vss tg8t_half
xr8c0_bl xr8c0_qb xr8c0_q bl0 wl8 wlb8 vddc vss tg8t_half
xr8c0_blb xr8c0_q xr8c0_qb blb0 wl8 wlb8 vddc vss tg8t_half
xr8c1_bl xr8c1_qb xr8c1_q bl1 wl8 wlb8 vddc vss tg8t_half
xr8c1_blb xr8c1_q xr8c1_qb blb1 wl8 wlb8 vddc vss tg8t_half
xr8c2_bl xr8c2_qb xr8c2_q bl2 wl8 wlb8 vddc vss tg8t_half
xr8c2_blb xr8c2_q xr8c2_qb blb2 wl8 wlb8 vddc vss tg8t_half
xr8c3_bl xr8c3_qb xr8c3_q bl3 wl8 wlb8 vddc vss tg8t_half
xr8c3_blb xr8c3_q xr8c3_qb blb3 wl8 wlb8 vddc vss tg8t_half
xr8c4_bl xr8c4_qb xr8c4_q bl4 wl8 wlb8 vddc vss tg8t_half
xr8c4_blb xr8c4_q xr8c4_qb blb4 wl8 wlb8 vddc vss tg8t_half
xr8c5_bl xr8c5_qb xr8c5_q bl5 wl8 wlb8 vddc vss tg8t_half
xr8c5_blb xr8c5_q xr8c5_qb blb5 wl8 wlb8 vddc vss tg8t_half
xr8c6_bl xr8c6_qb xr8c6_q bl6 wl8 wlb8 vddc vss tg8t_half
xr8c6_blb xr8c6_q xr8c6_qb blb6 wl8 wlb8 vddc vss tg8t_half
xr8c7_bl xr8c7_qb xr8c7_q bl7 wl8 wlb8 vddc vss tg8t_half
xr8c7_blb xr8c7_q xr8c7_qb blb7 wl8 wlb8 vddc vss tg8t_half
xr8c8_bl xr8c8_qb xr8c8_q bl8 wl8 wlb8 vddc vss tg8t_half
xr8c8_blb xr8c8_q xr8c8_qb blb8 wl8 wlb8 vddc vss tg8t_half
xr8c9_bl xr8c9_qb xr8c9_q bl9 wl8 wlb8 vddc vss tg8t_half
xr8c9_blb xr8c9_q xr8c9_qb blb9 wl8 wlb8 vddc vss tg8t_half
xr8c10_bl xr8c10_qb xr8c10_q bl10 wl8 wlb8 vddc vss tg8t_half
xr8c10_blb xr8c10_q xr8c10_qb blb10 wl8 wlb8 vddc vss tg8t_half
xr8c11_bl xr8c11_qb xr8c11_q bl11 wl8 wlb8 vddc vss tg8t_half
xr8c11_blb xr8c11_q xr8c11_qb blb11 wl8 wlb8 vddc vss tg8t_half
xr8c12_bl xr8c12_qb xr8c12_q bl12 wl8 wlb8 vddc vss tg8t_half
xr8c12_blb xr8c12_q xr8c12_qb blb12 wl8 wlb8 vddc vss tg8t_half
xr8c13_bl xr8c13_qb xr8c13_q bl13 wl8 wlb8 vddc vss tg8t_half
xr8c13_blb xr8c13_q xr8c13_qb blb13 wl8 wlb8 vddc vss tg8t_half
xr8c14_bl xr8c14_qb xr8c14_q bl14 wl8 wlb8 vddc vss tg8t_half
xr8c14_blb xr8c14_q xr8c14_qb blb14 wl8 wlb8 vddc vss tg8t_half
xr8c15_bl xr8c15_qb xr8c15_q bl15 wl8 wlb8 vddc vss tg8t_half
xr8c15_blb xr8c15_q xr8c15_qb blb15 wl8 wlb8 vddc vss tg8t_half
xr9c0_bl xr9c0_qb xr9c0_q bl0 wl9 wlb9 vddc vss tg8t_half
xr9c0_blb xr9c0_q xr9c0_qb blb0 wl9 wlb9 vddc vss tg8t_half
xr9c1_bl xr9c1_qb xr9c1_q bl1 wl9 wlb9 vddc vss tg8t_half
xr9c1_blb xr9c1_q xr9c1_qb blb1 wl9 wlb9 vddc vss tg8t_half
xr9c2_bl xr9c2_qb xr9c2_q bl2 wl9 wlb9 vddc vss tg8t_half
xr9c2_blb xr9c2_q xr9c2_qb blb2 wl9 wlb9 vddc vss tg8t_half
xr9c3_bl xr9c3_qb xr9c3_q bl3 wl9 wlb9 vddc vss tg8t_half
xr9c3_blb xr9c3_q xr9c3_qb blb3 wl9 wlb9 vddc vss tg8t_half
xr9c4_bl xr9c4_qb xr9c4_q bl4 wl9 wlb9 vddc vss tg8t_half
xr9c4_blb xr9c4_q xr9c4_qb blb4 wl9 wlb9 vddc vss tg8t_half
xr9c5_bl xr9c5_qb xr9c5_q bl5 wl9 wlb9 vddc vss tg8t_half
xr9c5_blb xr9c5_q xr9c5_qb blb5 wl9 wlb9 vddc vss tg8t_half
xr9c6_bl xr9c6_qb xr9c6_q bl6 wl9 wlb9 vddc vss tg8t_half
xr9c6_blb xr9c6_q xr9c6_qb blb6 wl9 wlb9 vddc vss tg8t_half
xr9c7_bl xr9c7_qb xr9c7_q bl7 wl9 wlb9 vddc vss tg8t_half
xr9c7_blb xr9c7_q xr9c7_qb blb7 wl9 wlb9 vddc vss tg8t_half
xr9c8_bl xr9c8_qb xr9c8_q bl8 wl9 wlb9 vddc vss tg8t_half
xr9c8_blb xr9c8_q xr9c8_qb blb8 wl9 wlb9 vddc vss tg8t_half
xr9c9_bl xr9c9_qb xr9c9_q bl9 wl9 wlb9 vddc vss tg8t_half
xr9c9_blb xr9c9_q xr9c9_qb blb9 wl9 wlb9 vddc vss tg8t_half
xr9c10_bl xr9c10_qb xr9c10_q bl10 wl9 wlb9 vddc vss tg8t_half
xr9c10_blb xr9c10_q xr9c10_qb blb10 wl9 wlb9 vddc vss tg8t_half
xr9c11_bl xr9c11_qb xr9c11_q bl11 wl9 wlb9 vddc vss tg8t_half
xr9c11_blb xr9c11_q xr9c11_qb blb11 wl9 wlb9 vddc vss tg8t_half
xr9c12_bl xr9c12_qb xr9c12_q bl12 wl9 wlb9 vddc vss tg8t_half
xr9c12_blb xr9c12_q xr9c12_qb blb12 wl9 wlb9 vddc vss tg8t_half
xr9c13_bl xr9c13_qb xr9c13_q bl13 wl9 wlb9 vddc vss tg8t_half
xr9c13_blb xr9c13_q xr9c13_qb blb13 wl9 wlb9 vddc vss tg8t_half
xr9c14_bl xr9c14_qb xr9c14_q bl14 wl9 wlb9 vddc vss tg8t_half
xr9c14_blb xr9c14_q xr9c14_qb blb14 wl9 wlb9 vddc vss tg8t_half
xr9c15_bl xr9c15_qb xr9c15_q bl15 wl9 wlb9 vddc vss tg8t_half
xr9c15_blb xr9c15_q xr9c15_qb blb15 wl9 wlb9 vddc vss tg8t_half
xr10c0_bl xr10c0_qb xr10c0_q bl0 wl10 wlb10 vddc vss tg8t_half
xr10c0_blb xr10c0_q xr10c0_qb blb0 wl10 wlb10 vddc vss tg8t_half
xr10c1_bl xr10c1_qb xr10c1_q bl1 wl10 wlb10 vddc vss tg8t_half
xr10c1_blb xr10c1_q xr10c1_qb blb1 wl10 wlb10 vddc vss tg8t_half
xr10c2_bl xr10c2_qb xr10c2_q bl2 wl10 wlb10 vddc vss tg8t_half
xr10c2_blb xr10c2_q xr10c2_qb blb2 wl10 wlb10 vddc vss tg8t_half
xr10c3_bl xr10c3_qb xr10c3_q bl3 wl10 wlb10 vddc vss tg8t_half
xr10c3_blb xr10c3_q xr10c3_qb blb3 wl10 wlb10 vddc vss tg8t_half
xr10c4_bl xr10c4_qb xr10c4_q bl4 wl10 wlb10 vddc vss tg8t_half
xr10c4_blb xr10c4_q xr10c4_qb blb4 wl10 wlb10 vddc vss tg8t_half
xr10c5_bl xr10c5_qb xr10c5_q bl5 wl10 wlb10 vddc vss tg8t_half
xr10c5_blb xr10c5_q xr10c5_qb blb5 wl10 wlb10 vddc vss tg8t_half
xr10c6_bl xr10c6_qb xr10c6_q bl6 wl10 wlb10 vddc vss tg8t_half
xr10c6_blb xr10c6_q xr10c6_qb blb6 wl10 wlb10 vddc vss tg8t_half
xr10c7_bl xr10c7_qb xr10c7_q bl7 wl10 wlb10 vddc vss tg8t_half
xr10c7_blb xr10c7_q xr10c7_qb blb7 wl10 wlb10 vddc vss tg8t_half
xr10c8_bl xr10c8_qb xr10c8_q bl8 wl10 wlb10 vddc vss tg8t_half
xr10c8_blb xr10c8_q xr10c8_qb blb8 wl10 wlb10 vddc vss tg8t_half
xr10c9_bl xr10c9_qb xr10c9_q bl9 wl10 wlb10 vddc vss tg8t_half
xr10c9_blb xr10c9_q xr10c9_qb blb9 wl10 wlb10 vddc vss tg8t_half
xr10c10_bl xr10c10_qb xr10c10_q bl10 wl10 wlb10 vddc vss tg8t_half
xr10c10_blb xr10c10_q xr10c10_qb blb10 wl10 wlb10 vddc vss tg8t_half
xr10c11_bl xr10c11_qb xr10c11_q bl11 wl10 wlb10 vddc vss tg8t_half
xr10c11_blb xr10c11_q xr10c11_qb blb11 wl10 wlb10 vddc vss tg8t_half
xr10c12_bl xr10c12_qb xr10c12_q bl12 wl10 wlb10 vddc vss tg8t_half
xr10c12_blb xr10c12_q xr10c12_qb blb12 wl10 wlb10 vddc vss tg8t_half
xr10c13_bl xr10c13_qb xr10c13_q bl13 wl10 wlb10 vddc vss tg8t_half
xr10c13_blb xr10c13_q xr10c13_qb blb13 wl10 wlb10 vddc vss tg8t_half
xr10c14_bl xr10c14_qb xr10c14_q bl14 wl10 wlb10 vddc vss tg8t_half
xr10c14_blb xr10c14_q xr10c14_qb blb14 wl10 wlb10 vddc vss tg8t_half
xr10c15_bl xr10c15_qb xr10c15_q bl15 wl10 wlb10 vddc vss tg8t_half
xr10c15_blb xr10c15_q xr10c15_qb blb15 wl10 wlb10 vddc vss tg8t_half
xr11c0_bl xr11c0_qb xr11c0_q bl0 wl11 wlb11 vddc vss tg8t_half
xr11c0_blb xr11c0_q xr11c0_qb blb0 wl11 wlb11 vddc vss tg8t_half
xr11c1_bl xr11c1_qb xr11c1_q bl1 wl11 wlb11 vddc vss tg8t_half
xr11c1_blb xr11c1_q xr11c1_qb blb1 wl11 wlb11 vddc vss tg8t_half
xr11c2_bl xr11c2_qb xr11c2_q bl2 wl11 wlb11 vddc vss tg8t_half
xr11c2_blb xr11c2_q xr11c2_qb blb2 wl11 wlb11 vddc vss tg8t_half
xr11c3_bl xr11c3_qb xr11c3_q bl3 wl11 wlb11 vddc vss tg8t_half
xr11c3_blb xr11c3_q xr11c3_qb blb3 wl11 wlb11 vddc vss tg8t_half
xr11c4_bl xr11c4_qb xr11c4_q bl4 wl11 wlb11 vddc vss tg8t_half
xr11c4_blb xr11c4_q xr11c4_qb blb4 wl11 wlb11 vddc vss tg8t_half
xr11c5_bl xr11c5_qb xr11c5_q bl5 wl11 wlb11 vddc vss tg8t_half
xr11c5_blb xr11c5_q xr11c5_qb blb5 wl11 wlb11 vddc vss tg8t_half
xr11c6_bl xr11c6_qb xr11c6_q bl6 wl11 wlb11 vddc vss tg8t_half
xr11c6_blb xr11c6_q xr11c6_qb blb6 wl11 wlb11 vddc vss tg8t_half
xr11c7_bl xr11c7_qb xr11c7_q bl7 wl11 wlb11 vddc vss tg8t_half
xr11c7_blb xr11c7_q xr11c7_qb blb7 wl11 wlb11 vddc vss tg8t_half
xr11c8_bl xr11c8_qb xr11c8_q bl8 wl11 wlb11 vddc vss tg8t_half
xr11c8_blb xr11c8_q xr11c8_qb blb8 wl11 wlb11 vddc vss tg8t_half
xr11c9_bl xr11c9_qb xr11c9_q bl9 wl11 wlb11 vddc vss tg8t_half
xr11c9_blb xr11c9_q xr11c9_qb blb9 wl11 wlb11 vddc vss tg8t_half
xr11c10_bl xr11c10_qb xr11c10_q bl10 wl11 wlb11 vddc vss tg8t_half
xr11c10_blb xr11c10_q xr11c10_qb blb10 wl11 wlb11 vddc vss tg8t_half
xr11c11_bl xr11c11_qb xr11c11_q bl11 wl11 wlb11 vddc vss tg8t_half
xr11c11_blb xr11c11_q xr11c11_qb blb11 wl11 wlb11 vddc vss tg8t_half
xr11c12_bl xr11c12_qb xr11c12_q bl12 wl11 wlb11 vddc vss tg8t_half
xr11c12_blb xr11c12_q xr11c12_qb blb12 wl11 wlb11 vddc vss tg8t_half
xr11c13_bl xr11c13_qb xr11c13_q bl13 wl11 wlb11 vddc vss tg8t_half
xr11c13_blb xr11c13_q xr11c13_qb blb13 wl11 wlb11 vddc vss tg8t_half
xr11c14_bl xr11c14_qb xr11c14_q bl14 wl11 wlb11 vddc vss tg8t_half
xr11c14_blb xr11c14_q xr11c14_qb blb14 wl11 wlb11 vddc vss tg8t_half
xr11c15_bl xr11c15_qb xr11c15_q bl15 wl11 wlb11 vddc vss tg8t_half
xr11c15_blb xr11c15_q xr11c15_qb blb15 wl11 wlb11 vddc vss tg8t_half
xr12c0_bl xr12c0_qb xr12c0_q bl0 wl12 wlb12 vddc vss tg8t_half
xr12c0_blb xr12c0_q xr12c0_qb blb0 wl12 wlb12 vddc vss tg8t_half
xr12c1_bl xr12c1_qb xr12c1_q bl1 wl12 wlb12 vddc vss tg8t_half
xr12c1_blb xr12c1_q xr12c1_qb blb1 wl12 wlb12 vddc vss tg8t_half
xr12c2_bl xr12c2_qb xr12c2_q bl2 wl12 wlb12 vddc vss tg8t_half
xr12c2_blb xr12c2_q xr12c2_qb blb2 wl12 wlb12 vddc vss tg8t_half
xr12c3_bl xr12c3_qb xr12c3_q bl3 wl12 wlb12 vddc vss tg8t_half
xr12c3_blb xr12c3_q xr12c3_qb blb3 wl12 wlb12 vddc vss tg8t_half
xr12c4_bl xr12c4_qb xr12c4_q bl4 wl12 wlb12 vddc vss tg8t_half
xr12c4_blb xr12c4_q xr12c4_qb blb4 wl12 wlb12 vddc vss tg8t_half
xr12c5_bl xr12c5_qb xr12c5_q bl5 wl12 wlb12 vddc vss tg8t_half
xr12c5_blb xr12c5_q xr12c5_qb blb5 wl12 wlb12 vddc vss tg8t_half
xr12c6_bl xr12c6_qb xr12c6_q bl6 wl12 wlb12 vddc vss tg8t_half
xr12c6_blb xr12c6_q xr12c6_qb blb6 wl12 wlb12 vddc vss tg8t_half
xr12c7_bl xr12c7_qb xr12c7_q bl7 wl12 wlb12 vddc vss tg8t_half
xr12c7_blb xr12c7_q xr12c7_qb blb7 wl12 wlb12 vddc vss tg8t_half
xr12c8_bl xr12c8_qb xr12c8_q bl8 wl12 wlb12 vddc vss tg8t_half
xr12c8_blb xr12c8_q xr12c8_qb blb8 wl12 wlb12 vddc vss tg8t_half
xr12c9_bl xr12c9_qb xr12c9_q bl9 wl12 wlb12 vddc vss tg8t_half
xr12c9_blb xr12c9_q xr12c9_qb blb9 wl12 wlb12 vddc vss tg8t_half
xr12c10_bl xr12c10_qb xr12c10_q bl10 wl12 wlb12 vddc vss tg8t_half
xr12c10_blb xr12c10_q xr12c10_qb blb10 wl12 wlb12 vddc vss tg8t_half
xr12c11_bl xr12c11_qb xr12c11_q bl11 wl12 wlb12 vddc vss tg8t_half
xr12c11_blb xr12c11_q xr12c11_qb blb11 wl12 wlb12 vddc vss tg8t_half
xr12c12_bl xr12c12_qb xr12c12_q bl12 wl12 wlb12 vddc vss tg8t_half
xr12c12_blb xr12c12_q xr12c12_qb blb12 wl12 wlb12 vddc vss tg8t_half
xr12c13_bl xr12c13_qb xr12c13_q bl13 wl12 wlb12 vddc vss tg8t_half
xr12c13_blb xr12c13_q xr12c13_qb blb13 wl12 wlb12 vddc vss tg8t_half
xr12c14_bl xr12c14_qb xr12c14_q bl14 wl12 wlb12 vddc vss tg8t_half
xr12c14_blb xr12c14_q xr12c14_qb blb14 wl12 wlb12 vddc vss tg8t_half
xr12c15_bl xr12c15_qb xr12c15_q bl15 wl12 wlb12 vddc vss tg8t_half
xr12c15_blb xr12c15_q xr12c15_qb blb15 wl12 wlb12 vddc vss tg8t_half
xr13c0_bl xr13c0_qb xr13c0_q bl0 wl13 wlb13 vddc vss tg8t_half
xr13c0_blb xr13c0_q xr13c0_qb blb0 wl13 wlb13 vddc vss tg8t_half
xr13c1_bl xr13c1_qb xr13c1_q bl1 wl13 wlb13 vddc vss tg8t_half
xr13c1_blb xr13c1_q xr13c1_qb blb1 wl13 wlb13 vddc vss tg8t_half
xr13c2_bl xr13c2_qb xr13c2_q bl2 wl13 wlb13 vddc vss tg8t_half
xr13c2_blb xr13c2_q xr13c2_qb blb2 wl13 wlb13 vddc vss tg8t_half
xr13c3_bl xr13c3_qb xr13c3_q bl3 wl13 wlb13 vddc vss tg8t_half
xr13c3_blb xr13c3_q xr13c3_qb blb3 wl13 wlb13 vddc vss tg8t_half
xr13c4_bl xr13c4_qb xr13c4_q bl4 wl13 wlb13 vddc vss tg8t_half
xr13c4_blb xr13c4_q xr13c4_qb blb4 wl13 wlb13 vddc vss tg8t_half
xr13c5_bl xr13c5_qb xr13c5_q bl5 wl13 wlb13 vddc vss tg8t_half
xr13c5_blb xr13c5_q xr13c5_qb blb5 wl13 wlb13 vddc vss tg8t_half
xr13c6_bl xr13c6_qb xr13c6_q bl6 wl13 wlb13 vddc vss tg8t_half
xr13c6_blb xr13c6_q xr13c6_qb blb6 wl13 wlb13 vddc vss tg8t_half
xr13c7_bl xr13c7_qb xr13c7_q bl7 wl13 wlb13 vddc vss tg8t_half
xr13c7_blb xr13c7_q xr13c7_qb blb7 wl13 wlb13 vddc vss tg8t_half
xr13c8_bl xr13c8_qb xr13c8_q bl8 wl13 wlb13 vddc vss tg8t_half
xr13c8_blb xr13c8_q xr13c8_qb blb8 wl13 wlb13 vddc vss tg8t_half
xr13c9_bl xr13c9_qb xr13c9_q bl9 wl13 wlb13 vddc vss tg8t_half
xr13c9_blb xr13c9_q xr13c9_qb blb9 wl13 wlb13 vddc vss tg8t_half
xr13c10_bl xr13c10_qb xr13c10_q bl10 wl13 wlb13 vddc vss tg8t_half
xr13c10_blb xr13c10_q xr13c10_qb blb10 wl13 wlb13 vddc vss tg8t_half
xr13c11_bl xr13c11_qb xr13c11_q bl11 wl13 wlb13 vddc vss tg8t_half
xr13c11_blb xr13c11_q xr13c11_qb blb11 wl13 wlb13 vddc vss tg8t_half
xr13c12_bl xr13c12_qb xr13c12_q bl12 wl13 wlb13 vddc vss tg8t_half
xr13c12_blb xr13c12_q xr13c12_qb blb12 wl13 wlb13 vddc vss tg8t_half
xr13c13_bl xr13c13_qb xr13c13_q bl13 wl13 wlb13 vddc vss tg8t_half
xr13c13_blb xr13c13_q xr13c13_qb blb13 wl13 wlb13 vddc vss tg8t_half
xr13c14_bl xr13c14_qb xr13c14_q bl14 wl13 wlb13 vddc vss tg8t_half
xr13c14_blb xr13c14_q xr13c14_qb blb14 wl13 wlb13 vddc vss tg8t_half
xr13c15_bl xr13c15_qb xr13c15_q bl15 wl13 wlb13 vddc vss tg8t_half
xr13c15_blb xr13c15_q xr13c15_qb blb15 wl13 wlb13 vddc vss tg8t_half
xr14c0_bl xr14c0_qb xr14c0_q bl0 wl14 wlb14 vddc vss tg8t_half
xr14c0_blb xr14c0_q xr14c0_qb blb0 wl14 wlb14 vddc vss tg8t_half
xr14c1_bl xr14c1_qb xr14c1_q bl1 wl14 wlb14 vddc vss tg8t_half
xr14c1_blb xr14c1_q xr14c1_qb blb1 wl14 wlb14 vddc vss tg8t_half
xr14c2_bl xr14c2_qb xr14c2_q bl2 wl14 wlb14 vddc vss tg8t_half
xr14c2_blb xr14c2_q xr14c2_qb blb2 wl14 wlb14 vddc vss tg8t_half
xr14c3_bl xr14c3_qb xr14c3_q bl3 wl14 wlb14 vddc vss tg8t_half
xr14c3_blb xr14c3_q xr14c3_qb blb3 wl14 wlb14 vddc vss tg8t_half
xr14c4_bl xr14c4_qb xr14c4_q bl4 wl14 wlb14 vddc vss tg8t_half
xr14c4_blb xr14c4_q xr14c4_qb blb4 wl14 wlb14 vddc vss tg8t_half
xr14c5_bl xr14c5_qb xr14c5_q bl5 wl14 wlb14 vddc vss tg8t_half
xr14c5_blb xr14c5_q xr14c5_qb blb5 wl14 wlb14 vddc vss tg8t_half
xr14c6_bl xr14c6_qb xr14c6_q bl6 wl14 wlb14 vddc vss tg8t_half
xr14c6_blb xr14c6_q xr14c6_qb blb6 wl14 wlb14 vddc vss tg8t_half
xr14c7_bl xr14c7_qb xr14c7_q bl7 wl14 wlb14 vddc vss tg8t_half
xr14c7_blb xr14c7_q xr14c7_qb blb7 wl14 wlb14 vddc vss tg8t_half
xr14c8_bl xr14c8_qb xr14c8_q bl8 wl14 wlb14 vddc vss tg8t_half
xr14c8_blb xr14c8_q xr14c8_qb blb8 wl14 wlb14 vddc vss tg8t_half
xr14c9_bl xr14c9_qb xr14c9_q bl9 wl14 wlb14 vddc vss tg8t_half
xr14c9_blb xr14c9_q xr14c9_qb blb9 wl14 wlb14 vddc vss tg8t_half
xr14c10_bl xr14c10_qb xr14c10_q bl10 wl14 wlb14 vddc vss tg8t_half
xr14c10_blb xr14c10_q xr14c10_qb blb10 wl14 wlb14 vddc vss tg8t_half
xr14c11_bl xr14c11_qb xr14c11_q bl11 wl14 wlb14 vddc vss tg8t_half
xr14c11_blb xr14c11_q xr14c11_qb blb11 wl14 wlb14 vddc vss tg8t_half
xr14c12_bl xr14c12_qb xr14c12_q bl12 wl14 wlb14 vddc vss tg8t_half
xr14c12_blb xr14c12_q xr14c12_qb blb12 wl14 wlb14 vddc vss tg8t_half
xr14c13_bl xr14c13_qb xr14c13_q bl13 wl14 wlb14 vddc vss tg8t_half
xr14c13_blb xr14c13_q xr14c13_qb blb13 wl14 wlb14 vddc vss tg8t_half
xr14c14_bl xr14c14_qb xr14c14_q bl14 wl14 wlb14 vddc vss tg8t_half
xr14c14_blb xr14c14_q xr14c14_qb blb14 wl14 wlb14 vddc vss tg8t_half
xr14c15_bl xr14c15_qb xr14c15_q bl15 wl14 wlb14 vddc vss tg8t_half
xr14c15_blb xr14c15_q xr14c15_qb blb15 wl14 wlb14 vddc vss tg8t_half
xr15c0_bl xr15c0_qb xr15c0_q bl0 wl15 wlb15 vddc vss tg8t_half
xr15c0_blb xr15c0_q xr15c0_qb blb0 wl15 wlb15 vddc vss tg8t_half
xr15c1_bl xr15c1_qb xr15c1_q bl1 wl15 wlb15 vddc vss tg8t_half
xr15c1_blb xr15c1_q xr15c1_qb blb1 wl15 wlb15 vddc vss tg8t_half
xr15c2_bl xr15c2_qb xr15c2_q bl2 wl15 wlb15 vddc vss tg8t_half
xr15c2_blb xr15c2_q xr15c2_qb blb2 wl15 wlb15 vddc vss tg8t_half
xr15c3_bl xr15c3_qb xr15c3_q bl3 wl15 wlb15 vddc vss tg8t_half
xr15c3_blb xr15c3_q xr15c3_qb blb3 wl15 wlb15 vddc vss tg8t_half
xr15c4_bl xr15c4_qb xr15c4_q bl4 wl15 wlb15 vddc vss tg8t_half
xr15c4_blb xr15c4_q xr15c4_qb blb4 wl15 wlb15 vddc vss tg8t_half
xr15c5_bl xr15c5_qb xr15c5_q bl5 wl15 wlb15 vddc vss tg8t_half
xr15c5_blb xr15c5_q xr15c5_qb blb5 wl15 wlb15 vddc vss tg8t_half
xr15c6_bl xr15c6_qb xr15c6_q bl6 wl15 wlb15 vddc vss tg8t_half
xr15c6_blb xr15c6_q xr15c6_qb blb6 wl15 wlb15 vddc vss tg8t_half
xr15c7_bl xr15c7_qb xr15c7_q bl7 wl15 wlb15 vddc vss tg8t_half
xr15c7_blb xr15c7_q xr15c7_qb blb7 wl15 wlb15 vddc vss tg8t_half
xr15c8_bl xr15c8_qb xr15c8_q bl8 wl15 wlb15 vddc vss tg8t_half
xr15c8_blb xr15c8_q xr15c8_qb blb8 wl15 wlb15 vddc vss tg8t_half
xr15c9_bl xr15c9_qb xr15c9_q bl9 wl15 wlb15 vddc vss tg8t_half
xr15c9_blb xr15c9_q xr15c9_qb blb9 wl15 wlb15 vddc vss tg8t_half
xr15c10_bl xr15c10_qb xr15c10_q bl10 wl15 wlb15 vddc vss tg8t_half
xr15c10_blb xr15c10_q xr15c10_qb blb10 wl15 wlb15 vddc vss tg8t_half
xr15c11_bl xr15c11_qb xr15c11_q bl11 wl15 wlb15 vddc vss tg8t_half
xr15c11_blb xr15c11_q xr15c11_qb blb11 wl15 wlb15 vddc vss tg8t_half
xr15c12_bl xr15c12_qb xr15c12_q bl12 wl15 wlb15 vddc vss tg8t_half
xr15c12_blb xr15c12_q xr15c12_qb blb12 wl15 wlb15 vddc vss tg8t_half
xr15c13_bl xr15c13_qb xr15c13_q bl13 wl15 wlb15 vddc vss tg8t_half
xr15c13_blb xr15c13_q xr15c13_qb blb13 wl15 wlb15 vddc vss tg8t_half
xr15c14_bl xr15c14_qb xr15c14_q bl14 wl15 wlb15 vddc vss tg8t_half
xr15c14_blb xr15c14_q xr15c14_qb blb14 wl15 wlb15 vddc vss tg8t_half
xr15c15_bl xr15c15_qb xr15c15_q bl15 wl15 wlb15 vddc vss tg8t_half
xr15c15_blb xr15c15_q xr15c15_qb blb15 wl15 wlb15 vddc vss tg8t_half
* side columns of the ring, on the real wordlines, bitline ties of their own
xdw0_bl xdw0_qb xdw0_q vddc wl0 wlb0 vddc vss tg8t_half
xdw0_blb xdw0_q xdw0_qb vss wl0 wlb0 vddc vss tg8t_half
xde0_bl xde0_qb xde0_q vddc wl0 wlb0 vddc vss tg8t_half
xde0_blb xde0_q xde0_qb vss wl0 wlb0 vddc vss tg8t_half
xdw1_bl xdw1_qb xdw1_q vddc wl1 wlb1 vddc vss tg8t_half
xdw1_blb xdw1_q xdw1_qb vss wl1 wlb1 vddc vss tg8t_half
xde1_bl xde1_qb xde1_q vddc wl1 wlb1 vddc vss tg8t_half
xde1_blb xde1_q xde1_qb vss wl1 wlb1 vddc vss tg8t_half
xdw2_bl xdw2_qb xdw2_q vddc wl2 wlb2 vddc vss tg8t_half
xdw2_blb xdw2_q xdw2_qb vss wl2 wlb2 vddc vss tg8t_half
xde2_bl xde2_qb xde2_q vddc wl2 wlb2 vddc vss tg8t_half
xde2_blb xde2_q xde2_qb vss wl2 wlb2 vddc vss tg8t_half
xdw3_bl xdw3_qb xdw3_q vddc wl3 wlb3 vddc vss tg8t_half
xdw3_blb xdw3_q xdw3_qb vss wl3 wlb3 vddc vss tg8t_half
xde3_bl xde3_qb xde3_q vddc wl3 wlb3 vddc vss tg8t_half
xde3_blb xde3_q xde3_qb vss wl3 wlb3 vddc vss tg8t_half
xdw4_bl xdw4_qb xdw4_q vddc wl4 wlb4 vddc vss tg8t_half
xdw4_blb xdw4_q xdw4_qb vss wl4 wlb4 vddc vss tg8t_half
xde4_bl xde4_qb xde4_q vddc wl4 wlb4 vddc vss tg8t_half
xde4_blb xde4_q xde4_qb vss wl4 wlb4 vddc vss tg8t_half
xdw5_bl xdw5_qb xdw5_q vddc wl5 wlb5 vddc vss tg8t_half
xdw5_blb xdw5_q xdw5_qb vss wl5 wlb5 vddc vss tg8t_half
xde5_bl xde5_qb xde5_q vddc wl5 wlb5 vddc vss tg8t_half
xde5_blb xde5_q xde5_qb vss wl5 wlb5 vddc vss tg8t_half
xdw6_bl xdw6_qb xdw6_q vddc wl6 wlb6 vddc vss tg8t_half
xdw6_blb xdw6_q xdw6_qb vss wl6 wlb6 vddc vss tg8t_half
xde6_bl xde6_qb xde6_q vddc wl6 wlb6 vddc vss tg8t_half
xde6_blb xde6_q xde6_qb vss wl6 wlb6 vddc vss tg8t_half
xdw7_bl xdw7_qb xdw7_q vddc wl7 wlb7 vddc vss tg8t_half
xdw7_blb xdw7_q xdw7_qb vss wl7 wlb7 vddc vss tg8t_half
xde7_bl xde7_qb xde7_q vddc wl7 wlb7 vddc vss tg8t_half
xde7_blb xde7_q xde7_qb vss wl7 wlb7 vddc vss tg8t_half
xdw8_bl xdw8_qb xdw8_q vddc wl8 wlb8 vddc vss tg8t_half
xdw8_blb xdw8_q xdw8_qb vss wl8 wlb8 vddc vss tg8t_half
xde8_bl xde8_qb xde8_q vddc wl8 wlb8 vddc vss tg8t_half
xde8_blb xde8_q xde8_qb vss wl8 wlb8 vddc vss tg8t_half
xdw9_bl xdw9_qb xdw9_q vddc wl9 wlb9 vddc vss tg8t_half
xdw9_blb xdw9_q xdw9_qb vss wl9 wlb9 vddc vss tg8t_half
xde9_bl xde9_qb xde9_q vddc wl9 wlb9 vddc vss tg8t_half
xde9_blb xde9_q xde9_qb vss wl9 wlb9 vddc vss tg8t_half
xdw10_bl xdw10_qb xdw10_q vddc wl10 wlb10 vddc vss tg8t_half
xdw10_blb xdw10_q xdw10_qb vss wl10 wlb10 vddc vss tg8t_half
xde10_bl xde10_qb xde10_q vddc wl10 wlb10 vddc vss tg8t_half
xde10_blb xde10_q xde10_qb vss wl10 wlb10 vddc vss tg8t_half
xdw11_bl xdw11_qb xdw11_q vddc wl11 wlb11 vddc vss tg8t_half
xdw11_blb xdw11_q xdw11_qb vss wl11 wlb11 vddc vss tg8t_half
xde11_bl xde11_qb xde11_q vddc wl11 wlb11 vddc vss tg8t_half
xde11_blb xde11_q xde11_qb vss wl11 wlb11 vddc vss tg8t_half
xdw12_bl xdw12_qb xdw12_q vddc wl12 wlb12 vddc vss tg8t_half
xdw12_blb xdw12_q xdw12_qb vss wl12 wlb12 vddc vss tg8t_half
xde12_bl xde12_qb xde12_q vddc wl12 wlb12 vddc vss tg8t_half
xde12_blb xde12_q xde12_qb vss wl12 wlb12 vddc vss tg8t_half
xdw13_bl xdw13_qb xdw13_q vddc wl13 wlb13 vddc vss tg8t_half
xdw13_blb xdw13_q xdw13_qb vss wl13 wlb13 vddc vss tg8t_half
xde13_bl xde13_qb xde13_q vddc wl13 wlb13 vddc vss tg8t_half
xde13_blb xde13_q xde13_qb vss wl13 wlb13 vddc vss tg8t_half
xdw14_bl xdw14_qb xdw14_q vddc wl14 wlb14 vddc vss tg8t_half
xdw14_blb xdw14_q xdw14_qb vss wl14 wlb14 vddc vss tg8t_half
xde14_bl xde14_qb xde14_q vddc wl14 wlb14 vddc vss tg8t_half
xde14_blb xde14_q xde14_qb vss wl14 wlb14 vddc vss tg8t_half
xdw15_bl xdw15_qb xdw15_q vddc wl15 wlb15 vddc vss tg8t_half
xdw15_blb xdw15_q xdw15_qb vss wl15 wlb15 vddc vss tg8t_half
xde15_bl xde15_qb xde15_q vddc wl15 wlb15 vddc vss tg8t_half
xde15_blb xde15_q xde15_qb vss wl15 wlb15 vddc vss tg8t_half
* top ring row, on the real bitlines, wordline pair held off
xdt0_bl xdt0_qb xdt0_q bl0 vss vddc vddc vss tg8t_half
xdt0_blb xdt0_q xdt0_qb blb0 vss vddc vddc vss tg8t_half
xdt1_bl xdt1_qb xdt1_q bl1 vss vddc vddc vss tg8t_half
xdt1_blb xdt1_q xdt1_qb blb1 vss vddc vddc vss tg8t_half
xdt2_bl xdt2_qb xdt2_q bl2 vss vddc vddc vss tg8t_half
xdt2_blb xdt2_q xdt2_qb blb2 vss vddc vddc vss tg8t_half
xdt3_bl xdt3_qb xdt3_q bl3 vss vddc vddc vss tg8t_half
xdt3_blb xdt3_q xdt3_qb blb3 vss vddc vddc vss tg8t_half
xdt4_bl xdt4_qb xdt4_q bl4 vss vddc vddc vss tg8t_half
xdt4_blb xdt4_q xdt4_qb blb4 vss vddc vddc vss tg8t_half
xdt5_bl xdt5_qb xdt5_q bl5 vss vddc vddc vss tg8t_half
xdt5_blb xdt5_q xdt5_qb blb5 vss vddc vddc vss tg8t_half
xdt6_bl xdt6_qb xdt6_q bl6 vss vddc vddc vss tg8t_half
xdt6_blb xdt6_q xdt6_qb blb6 vss vddc vddc vss tg8t_half
xdt7_bl xdt7_qb xdt7_q bl7 vss vddc vddc vss tg8t_half
xdt7_blb xdt7_q xdt7_qb blb7 vss vddc vddc vss tg8t_half
xdt8_bl xdt8_qb xdt8_q bl8 vss vddc vddc vss tg8t_half
xdt8_blb xdt8_q xdt8_qb blb8 vss vddc vddc vss tg8t_half
xdt9_bl xdt9_qb xdt9_q bl9 vss vddc vddc vss tg8t_half
xdt9_blb xdt9_q xdt9_qb blb9 vss vddc vddc vss tg8t_half
xdt10_bl xdt10_qb xdt10_q bl10 vss vddc vddc vss tg8t_half
xdt10_blb xdt10_q xdt10_qb blb10 vss vddc vddc vss tg8t_half
xdt11_bl xdt11_qb xdt11_q bl11 vss vddc vddc vss tg8t_half
xdt11_blb xdt11_q xdt11_qb blb11 vss vddc vddc vss tg8t_half
xdt12_bl xdt12_qb xdt12_q bl12 vss vddc vddc vss tg8t_half
xdt12_blb xdt12_q xdt12_qb blb12 vss vddc vddc vss tg8t_half
xdt13_bl xdt13_qb xdt13_q bl13 vss vddc vddc vss tg8t_half
xdt13_blb xdt13_q xdt13_qb blb13 vss vddc vddc vss tg8t_half
xdt14_bl xdt14_qb xdt14_q bl14 vss vddc vddc vss tg8t_half
xdt14_blb xdt14_q xdt14_qb blb14 vss vddc vddc vss tg8t_half
xdt15_bl xdt15_qb xdt15_q bl15 vss vddc vddc vss tg8t_half
xdt15_blb xdt15_q xdt15_qb blb15 vss vddc vddc vss tg8t_half
xdtw_bl xdtw_qb xdtw_q vddc vss vddc vddc vss tg8t_half
xdtw_blb xdtw_q xdtw_qb vddc vss vddc vddc vss tg8t_half
xdte_bl xdte_qb xdte_q vddc vss vddc vddc vss tg8t_half
xdte_blb xdte_q xdte_qb vddc vss vddc vddc vss tg8t_half
* dummy row on the dwl pair, tied as the side columns and never to a bitline
xdd0_bl xdd0_qb xdd0_q vddc dwl dwlb vddc vss tg8t_half
xdd0_blb xdd0_q xdd0_qb vss dwl dwlb vddc vss tg8t_half
xdd1_bl xdd1_qb xdd1_q vddc dwl dwlb vddc vss tg8t_half
xdd1_blb xdd1_q xdd1_qb vss dwl dwlb vddc vss tg8t_half
xdd2_bl xdd2_qb xdd2_q vddc dwl dwlb vddc vss tg8t_half
xdd2_blb xdd2_q xdd2_qb vss dwl dwlb vddc vss tg8t_half
xdd3_bl xdd3_qb xdd3_q vddc dwl dwlb vddc vss tg8t_half
xdd3_blb xdd3_q xdd3_qb vss dwl dwlb vddc vss tg8t_half
xdd4_bl xdd4_qb xdd4_q vddc dwl dwlb vddc vss tg8t_half
xdd4_blb xdd4_q xdd4_qb vss dwl dwlb vddc vss tg8t_half
xdd5_bl xdd5_qb xdd5_q vddc dwl dwlb vddc vss tg8t_half
xdd5_blb xdd5_q xdd5_qb vss dwl dwlb vddc vss tg8t_half
xdd6_bl xdd6_qb xdd6_q vddc dwl dwlb vddc vss tg8t_half
xdd6_blb xdd6_q xdd6_qb vss dwl dwlb vddc vss tg8t_half
xdd7_bl xdd7_qb xdd7_q vddc dwl dwlb vddc vss tg8t_half
xdd7_blb xdd7_q xdd7_qb vss dwl dwlb vddc vss tg8t_half
xdd8_bl xdd8_qb xdd8_q vddc dwl dwlb vddc vss tg8t_half
xdd8_blb xdd8_q xdd8_qb vss dwl dwlb vddc vss tg8t_half
xdd9_bl xdd9_qb xdd9_q vddc dwl dwlb vddc vss tg8t_half
xdd9_blb xdd9_q xdd9_qb vss dwl dwlb vddc vss tg8t_half
xdd10_bl xdd10_qb xdd10_q vddc dwl dwlb vddc vss tg8t_half
xdd10_blb xdd10_q xdd10_qb vss dwl dwlb vddc vss tg8t_half
xdd11_bl xdd11_qb xdd11_q vddc dwl dwlb vddc vss tg8t_half
xdd11_blb xdd11_q xdd11_qb vss dwl dwlb vddc vss tg8t_half
xdd12_bl xdd12_qb xdd12_q vddc dwl dwlb vddc vss tg8t_half
xdd12_blb xdd12_q xdd12_qb vss dwl dwlb vddc vss tg8t_half
xdd13_bl xdd13_qb xdd13_q vddc dwl dwlb vddc vss tg8t_half
xdd13_blb xdd13_q xdd13_qb vss dwl dwlb vddc vss tg8t_half
xdd14_bl xdd14_qb xdd14_q vddc dwl dwlb vddc vss tg8t_half
xdd14_blb xdd14_q xdd14_qb vss dwl dwlb vddc vss tg8t_half
xdd15_bl xdd15_qb xdd15_q vddc dwl dwlb vddc vss tg8t_half
xdd15_blb xdd15_q xdd15_qb vss dwl dwlb vddc vss tg8t_half
xddw_bl xddw_qb xddw_q vddc dwl dwlb vddc vss tg8t_half
xddw_blb xddw_q xddw_qb vss dwl dwlb vddc vss tg8t_half
xdde_bl xdde_qb xdde_q vddc dwl dwlb vddc vss tg8t_half
xdde_blb xdde_q xdde_qb vss dwl dwlb vddc vss tg8t_half
.ends tg8t_array
