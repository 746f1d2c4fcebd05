* tg8t_array: written by spice/gen_tg8t_array.py, do not edit by hand
.subckt tg8t_array bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 dwl vddc vss
* cells
xr0c0 bl0 blb0 wl0 wlb0 vddc vss tg8t_cell
xr0c1 bl1 blb1 wl0 wlb0 vddc vss tg8t_cell
xr0c2 bl2 blb2 wl0 wlb0 vddc vss tg8t_cell
xr0c3 bl3 blb3 wl0 wlb0 vddc vss tg8t_cell
xr0c4 bl4 blb4 wl0 wlb0 vddc vss tg8t_cell
xr0c5 bl5 blb5 wl0 wlb0 vddc vss tg8t_cell
xr0c6 bl6 blb6 wl0 wlb0 vddc vss tg8t_cell
xr0c7 bl7 blb7 wl0 wlb0 vddc vss tg8t_cell
xr0c8 bl8 blb8 wl0 wlb0 vddc vss tg8t_cell
xr0c9 bl9 blb9 wl0 wlb0 vddc vss tg8t_cell
xr0c10 bl10 blb10 wl0 wlb0 vddc vss tg8t_cell
xr0c11 bl11 blb11 wl0 wlb0 vddc vss tg8t_cell
xr0c12 bl12 blb12 wl0 wlb0 vddc vss tg8t_cell
xr0c13 bl13 blb13 wl0 wlb0 vddc vss tg8t_cell
xr0c14 bl14 blb14 wl0 wlb0 vddc vss tg8t_cell
xr0c15 bl15 blb15 wl0 wlb0 vddc vss tg8t_cell
xr1c0 bl0 blb0 wl1 wlb1 vddc vss tg8t_cell
xr1c1 bl1 blb1 wl1 wlb1 vddc vss tg8t_cell
xr1c2 bl2 blb2 wl1 wlb1 vddc vss tg8t_cell
xr1c3 bl3 blb3 wl1 wlb1 vddc vss tg8t_cell
xr1c4 bl4 blb4 wl1 wlb1 vddc vss tg8t_cell
xr1c5 bl5 blb5 wl1 wlb1 vddc vss tg8t_cell
xr1c6 bl6 blb6 wl1 wlb1 vddc vss tg8t_cell
xr1c7 bl7 blb7 wl1 wlb1 vddc vss tg8t_cell
xr1c8 bl8 blb8 wl1 wlb1 vddc vss tg8t_cell
xr1c9 bl9 blb9 wl1 wlb1 vddc vss tg8t_cell
xr1c10 bl10 blb10 wl1 wlb1 vddc vss tg8t_cell
xr1c11 bl11 blb11 wl1 wlb1 vddc vss tg8t_cell
xr1c12 bl12 blb12 wl1 wlb1 vddc vss tg8t_cell
xr1c13 bl13 blb13 wl1 wlb1 vddc vss tg8t_cell
xr1c14 bl14 blb14 wl1 wlb1 vddc vss tg8t_cell
xr1c15 bl15 blb15 wl1 wlb1 vddc vss tg8t_cell
xr2c0 bl0 blb0 wl2 wlb2 vddc vss tg8t_cell
xr2c1 bl1 blb1 wl2 wlb2 vddc vss tg8t_cell
xr2c2 bl2 blb2 wl2 wlb2 vddc vss tg8t_cell
xr2c3 bl3 blb3 wl2 wlb2 vddc vss tg8t_cell
xr2c4 bl4 blb4 wl2 wlb2 vddc vss tg8t_cell
xr2c5 bl5 blb5 wl2 wlb2 vddc vss tg8t_cell
xr2c6 bl6 blb6 wl2 wlb2 vddc vss tg8t_cell
xr2c7 bl7 blb7 wl2 wlb2 vddc vss tg8t_cell
xr2c8 bl8 blb8 wl2 wlb2 vddc vss tg8t_cell
xr2c9 bl9 blb9 wl2 wlb2 vddc vss tg8t_cell
xr2c10 bl10 blb10 wl2 wlb2 vddc vss tg8t_cell
xr2c11 bl11 blb11 wl2 wlb2 vddc vss tg8t_cell
xr2c12 bl12 blb12 wl2 wlb2 vddc vss tg8t_cell
xr2c13 bl13 blb13 wl2 wlb2 vddc vss tg8t_cell
xr2c14 bl14 blb14 wl2 wlb2 vddc vss tg8t_cell
xr2c15 bl15 blb15 wl2 wlb2 vddc vss tg8t_cell
xr3c0 bl0 blb0 wl3 wlb3 vddc vss tg8t_cell
xr3c1 bl1 blb1 wl3 wlb3 vddc vss tg8t_cell
xr3c2 bl2 blb2 wl3 wlb3 vddc vss tg8t_cell
xr3c3 bl3 blb3 wl3 wlb3 vddc vss tg8t_cell
xr3c4 bl4 blb4 wl3 wlb3 vddc vss tg8t_cell
xr3c5 bl5 blb5 wl3 wlb3 vddc vss tg8t_cell
xr3c6 bl6 blb6 wl3 wlb3 vddc vss tg8t_cell
xr3c7 bl7 blb7 wl3 wlb3 vddc vss tg8t_cell
xr3c8 bl8 blb8 wl3 wlb3 vddc vss tg8t_cell
xr3c9 bl9 blb9 wl3 wlb3 vddc vss tg8t_cell
xr3c10 bl10 blb10 wl3 wlb3 vddc vss tg8t_cell
xr3c11 bl11 blb11 wl3 wlb3 vddc vss tg8t_cell
xr3c12 bl12 blb12 wl3 wlb3 vddc vss tg8t_cell
xr3c13 bl13 blb13 wl3 wlb3 vddc vss tg8t_cell
xr3c14 bl14 blb14 wl3 wlb3 vddc vss tg8t_cell
xr3c15 bl15 blb15 wl3 wlb3 vddc vss tg8t_cell
xr4c0 bl0 blb0 wl4 wlb4 vddc vss tg8t_cell
xr4c1 bl1 blb1 wl4 wlb4 vddc vss tg8t_cell
xr4c2 bl2 blb2 wl4 wlb4 vddc vss tg8t_cell
xr4c3 bl3 blb3 wl4 wlb4 vddc vss tg8t_cell
xr4c4 bl4 blb4 wl4 wlb4 vddc vss tg8t_cell
xr4c5 bl5 blb5 wl4 wlb4 vddc vss tg8t_cell
xr4c6 bl6 blb6 wl4 wlb4 vddc vss tg8t_cell
xr4c7 bl7 blb7 wl4 wlb4 vddc vss tg8t_cell
xr4c8 bl8 blb8 wl4 wlb4 vddc vss tg8t_cell
xr4c9 bl9 blb9 wl4 wlb4 vddc vss tg8t_cell
xr4c10 bl10 blb10 wl4 wlb4 vddc vss tg8t_cell
xr4c11 bl11 blb11 wl4 wlb4 vddc vss tg8t_cell
xr4c12 bl12 blb12 wl4 wlb4 vddc vss tg8t_cell
xr4c13 bl13 blb13 wl4 wlb4 vddc vss tg8t_cell
xr4c14 bl14 blb14 wl4 wlb4 vddc vss tg8t_cell
xr4c15 bl15 blb15 wl4 wlb4 vddc vss tg8t_cell
xr5c0 bl0 blb0 wl5 wlb5 vddc vss tg8t_cell
xr5c1 bl1 blb1 wl5 wlb5 vddc vss tg8t_cell
xr5c2 bl2 blb2 wl5 wlb5 vddc vss tg8t_cell
xr5c3 bl3 blb3 wl5 wlb5 vddc vss tg8t_cell
xr5c4 bl4 blb4 wl5 wlb5 vddc vss tg8t_cell
xr5c5 bl5 blb5 wl5 wlb5 vddc vss tg8t_cell
xr5c6 bl6 blb6 wl5 wlb5 vddc vss tg8t_cell
xr5c7 bl7 blb7 wl5 wlb5 vddc vss tg8t_cell
xr5c8 bl8 blb8 wl5 wlb5 vddc vss tg8t_cell
xr5c9 bl9 blb9 wl5 wlb5 vddc vss tg8t_cell
xr5c10 bl10 blb10 wl5 wlb5 vddc vss tg8t_cell
xr5c11 bl11 blb11 wl5 wlb5 vddc vss tg8t_cell
xr5c12 bl12 blb12 wl5 wlb5 vddc vss tg8t_cell
xr5c13 bl13 blb13 wl5 wlb5 vddc vss tg8t_cell
xr5c14 bl14 blb14 wl5 wlb5 vddc vss tg8t_cell
xr5c15 bl15 blb15 wl5 wlb5 vddc vss tg8t_cell
xr6c0 bl0 blb0 wl6 wlb6 vddc vss tg8t_cell
xr6c1 bl1 blb1 wl6 wlb6 vddc vss tg8t_cell
xr6c2 bl2 blb2 wl6 wlb6 vddc vss tg8t_cell
xr6c3 bl3 blb3 wl6 wlb6 vddc vss tg8t_cell
xr6c4 bl4 blb4 wl6 wlb6 vddc vss tg8t_cell
xr6c5 bl5 blb5 wl6 wlb6 vddc vss tg8t_cell
xr6c6 bl6 blb6 wl6 wlb6 vddc vss tg8t_cell
xr6c7 bl7 blb7 wl6 wlb6 vddc vss tg8t_cell
xr6c8 bl8 blb8 wl6 wlb6 vddc vss tg8t_cell
xr6c9 bl9 blb9 wl6 wlb6 vddc vss tg8t_cell
xr6c10 bl10 blb10 wl6 wlb6 vddc vss tg8t_cell
xr6c11 bl11 blb11 wl6 wlb6 vddc vss tg8t_cell
xr6c12 bl12 blb12 wl6 wlb6 vddc vss tg8t_cell
xr6c13 bl13 blb13 wl6 wlb6 vddc vss tg8t_cell
xr6c14 bl14 blb14 wl6 wlb6 vddc vss tg8t_cell
xr6c15 bl15 blb15 wl6 wlb6 vddc vss tg8t_cell
xr7c0 bl0 blb0 wl7 wlb7 vddc vss tg8t_cell
xr7c1 bl1 blb1 wl7 wlb7 vddc vss tg8t_cell
xr7c2 bl2 blb2 wl7 wlb7 vddc vss tg8t_cell
xr7c3 bl3 blb3 wl7 wlb7 vddc vss tg8t_cell
xr7c4 bl4 blb4 wl7 wlb7 vddc vss tg8t_cell
xr7c5 bl5 blb5 wl7 wlb7 vddc vss tg8t_cell
xr7c6 bl6 blb6 wl7 wlb7 vddc vss tg8t_cell
xr7c7 bl7 blb7 wl7 wlb7 vddc vss tg8t_cell
xr7c8 bl8 blb8 wl7 wlb7 vddc vss tg8t_cell
xr7c9 bl9 blb9 wl7 wlb7 vddc vss tg8t_cell
xr7c10 bl10 blb10 wl7 wlb7 vddc vss tg8t_cell
xr7c11 bl11 blb11 wl7 wlb7 vddc vss tg8t_cell
xr7c12 bl12 blb12 wl7 wlb7 vddc vss tg8t_cell
xr7c13 bl13 blb13 wl7 wlb7 vddc vss tg8t_cell
xr7c14 bl14 blb14 wl7 wlb7 vddc vss tg8t_cell
xr7c15 bl15 blb15 wl7 wlb7 vddc vss tg8t_cell
xr8c0 bl0 blb0 wl8 wlb8 vddc vss tg8t_cell
xr8c1 bl1 blb1 wl8 wlb8 vddc vss tg8t_cell
xr8c2 bl2 blb2 wl8 wlb8 vddc vss tg8t_cell
xr8c3 bl3 blb3 wl8 wlb8 vddc vss tg8t_cell
xr8c4 bl4 blb4 wl8 wlb8 vddc vss tg8t_cell
xr8c5 bl5 blb5 wl8 wlb8 vddc vss tg8t_cell
xr8c6 bl6 blb6 wl8 wlb8 vddc vss tg8t_cell
xr8c7 bl7 blb7 wl8 wlb8 vddc vss tg8t_cell
xr8c8 bl8 blb8 wl8 wlb8 vddc vss tg8t_cell
xr8c9 bl9 blb9 wl8 wlb8 vddc vss tg8t_cell
xr8c10 bl10 blb10 wl8 wlb8 vddc vss tg8t_cell
xr8c11 bl11 blb11 wl8 wlb8 vddc vss tg8t_cell
xr8c12 bl12 blb12 wl8 wlb8 vddc vss tg8t_cell
xr8c13 bl13 blb13 wl8 wlb8 vddc vss tg8t_cell
xr8c14 bl14 blb14 wl8 wlb8 vddc vss tg8t_cell
xr8c15 bl15 blb15 wl8 wlb8 vddc vss tg8t_cell
xr9c0 bl0 blb0 wl9 wlb9 vddc vss tg8t_cell
xr9c1 bl1 blb1 wl9 wlb9 vddc vss tg8t_cell
xr9c2 bl2 blb2 wl9 wlb9 vddc vss tg8t_cell
xr9c3 bl3 blb3 wl9 wlb9 vddc vss tg8t_cell
xr9c4 bl4 blb4 wl9 wlb9 vddc vss tg8t_cell
xr9c5 bl5 blb5 wl9 wlb9 vddc vss tg8t_cell
xr9c6 bl6 blb6 wl9 wlb9 vddc vss tg8t_cell
xr9c7 bl7 blb7 wl9 wlb9 vddc vss tg8t_cell
xr9c8 bl8 blb8 wl9 wlb9 vddc vss tg8t_cell
xr9c9 bl9 blb9 wl9 wlb9 vddc vss tg8t_cell
xr9c10 bl10 blb10 wl9 wlb9 vddc vss tg8t_cell
xr9c11 bl11 blb11 wl9 wlb9 vddc vss tg8t_cell
xr9c12 bl12 blb12 wl9 wlb9 vddc vss tg8t_cell
xr9c13 bl13 blb13 wl9 wlb9 vddc vss tg8t_cell
xr9c14 bl14 blb14 wl9 wlb9 vddc vss tg8t_cell
xr9c15 bl15 blb15 wl9 wlb9 vddc vss tg8t_cell
xr10c0 bl0 blb0 wl10 wlb10 vddc vss tg8t_cell
xr10c1 bl1 blb1 wl10 wlb10 vddc vss tg8t_cell
xr10c2 bl2 blb2 wl10 wlb10 vddc vss tg8t_cell
xr10c3 bl3 blb3 wl10 wlb10 vddc vss tg8t_cell
xr10c4 bl4 blb4 wl10 wlb10 vddc vss tg8t_cell
xr10c5 bl5 blb5 wl10 wlb10 vddc vss tg8t_cell
xr10c6 bl6 blb6 wl10 wlb10 vddc vss tg8t_cell
xr10c7 bl7 blb7 wl10 wlb10 vddc vss tg8t_cell
xr10c8 bl8 blb8 wl10 wlb10 vddc vss tg8t_cell
xr10c9 bl9 blb9 wl10 wlb10 vddc vss tg8t_cell
xr10c10 bl10 blb10 wl10 wlb10 vddc vss tg8t_cell
xr10c11 bl11 blb11 wl10 wlb10 vddc vss tg8t_cell
xr10c12 bl12 blb12 wl10 wlb10 vddc vss tg8t_cell
xr10c13 bl13 blb13 wl10 wlb10 vddc vss tg8t_cell
xr10c14 bl14 blb14 wl10 wlb10 vddc vss tg8t_cell
xr10c15 bl15 blb15 wl10 wlb10 vddc vss tg8t_cell
xr11c0 bl0 blb0 wl11 wlb11 vddc vss tg8t_cell
xr11c1 bl1 blb1 wl11 wlb11 vddc vss tg8t_cell
xr11c2 bl2 blb2 wl11 wlb11 vddc vss tg8t_cell
xr11c3 bl3 blb3 wl11 wlb11 vddc vss tg8t_cell
xr11c4 bl4 blb4 wl11 wlb11 vddc vss tg8t_cell
xr11c5 bl5 blb5 wl11 wlb11 vddc vss tg8t_cell
xr11c6 bl6 blb6 wl11 wlb11 vddc vss tg8t_cell
xr11c7 bl7 blb7 wl11 wlb11 vddc vss tg8t_cell
xr11c8 bl8 blb8 wl11 wlb11 vddc vss tg8t_cell
xr11c9 bl9 blb9 wl11 wlb11 vddc vss tg8t_cell
xr11c10 bl10 blb10 wl11 wlb11 vddc vss tg8t_cell
xr11c11 bl11 blb11 wl11 wlb11 vddc vss tg8t_cell
xr11c12 bl12 blb12 wl11 wlb11 vddc vss tg8t_cell
xr11c13 bl13 blb13 wl11 wlb11 vddc vss tg8t_cell
xr11c14 bl14 blb14 wl11 wlb11 vddc vss tg8t_cell
xr11c15 bl15 blb15 wl11 wlb11 vddc vss tg8t_cell
xr12c0 bl0 blb0 wl12 wlb12 vddc vss tg8t_cell
xr12c1 bl1 blb1 wl12 wlb12 vddc vss tg8t_cell
xr12c2 bl2 blb2 wl12 wlb12 vddc vss tg8t_cell
xr12c3 bl3 blb3 wl12 wlb12 vddc vss tg8t_cell
xr12c4 bl4 blb4 wl12 wlb12 vddc vss tg8t_cell
xr12c5 bl5 blb5 wl12 wlb12 vddc vss tg8t_cell
xr12c6 bl6 blb6 wl12 wlb12 vddc vss tg8t_cell
xr12c7 bl7 blb7 wl12 wlb12 vddc vss tg8t_cell
xr12c8 bl8 blb8 wl12 wlb12 vddc vss tg8t_cell
xr12c9 bl9 blb9 wl12 wlb12 vddc vss tg8t_cell
xr12c10 bl10 blb10 wl12 wlb12 vddc vss tg8t_cell
xr12c11 bl11 blb11 wl12 wlb12 vddc vss tg8t_cell
xr12c12 bl12 blb12 wl12 wlb12 vddc vss tg8t_cell
xr12c13 bl13 blb13 wl12 wlb12 vddc vss tg8t_cell
xr12c14 bl14 blb14 wl12 wlb12 vddc vss tg8t_cell
xr12c15 bl15 blb15 wl12 wlb12 vddc vss tg8t_cell
xr13c0 bl0 blb0 wl13 wlb13 vddc vss tg8t_cell
xr13c1 bl1 blb1 wl13 wlb13 vddc vss tg8t_cell
xr13c2 bl2 blb2 wl13 wlb13 vddc vss tg8t_cell
xr13c3 bl3 blb3 wl13 wlb13 vddc vss tg8t_cell
xr13c4 bl4 blb4 wl13 wlb13 vddc vss tg8t_cell
xr13c5 bl5 blb5 wl13 wlb13 vddc vss tg8t_cell
xr13c6 bl6 blb6 wl13 wlb13 vddc vss tg8t_cell
xr13c7 bl7 blb7 wl13 wlb13 vddc vss tg8t_cell
xr13c8 bl8 blb8 wl13 wlb13 vddc vss tg8t_cell
xr13c9 bl9 blb9 wl13 wlb13 vddc vss tg8t_cell
xr13c10 bl10 blb10 wl13 wlb13 vddc vss tg8t_cell
xr13c11 bl11 blb11 wl13 wlb13 vddc vss tg8t_cell
xr13c12 bl12 blb12 wl13 wlb13 vddc vss tg8t_cell
xr13c13 bl13 blb13 wl13 wlb13 vddc vss tg8t_cell
xr13c14 bl14 blb14 wl13 wlb13 vddc vss tg8t_cell
xr13c15 bl15 blb15 wl13 wlb13 vddc vss tg8t_cell
xr14c0 bl0 blb0 wl14 wlb14 vddc vss tg8t_cell
xr14c1 bl1 blb1 wl14 wlb14 vddc vss tg8t_cell
xr14c2 bl2 blb2 wl14 wlb14 vddc vss tg8t_cell
xr14c3 bl3 blb3 wl14 wlb14 vddc vss tg8t_cell
xr14c4 bl4 blb4 wl14 wlb14 vddc vss tg8t_cell
xr14c5 bl5 blb5 wl14 wlb14 vddc vss tg8t_cell
xr14c6 bl6 blb6 wl14 wlb14 vddc vss tg8t_cell
xr14c7 bl7 blb7 wl14 wlb14 vddc vss tg8t_cell
xr14c8 bl8 blb8 wl14 wlb14 vddc vss tg8t_cell
xr14c9 bl9 blb9 wl14 wlb14 vddc vss tg8t_cell
xr14c10 bl10 blb10 wl14 wlb14 vddc vss tg8t_cell
xr14c11 bl11 blb11 wl14 wlb14 vddc vss tg8t_cell
xr14c12 bl12 blb12 wl14 wlb14 vddc vss tg8t_cell
xr14c13 bl13 blb13 wl14 wlb14 vddc vss tg8t_cell
xr14c14 bl14 blb14 wl14 wlb14 vddc vss tg8t_cell
xr14c15 bl15 blb15 wl14 wlb14 vddc vss tg8t_cell
xr15c0 bl0 blb0 wl15 wlb15 vddc vss tg8t_cell
xr15c1 bl1 blb1 wl15 wlb15 vddc vss tg8t_cell
xr15c2 bl2 blb2 wl15 wlb15 vddc vss tg8t_cell
xr15c3 bl3 blb3 wl15 wlb15 vddc vss tg8t_cell
xr15c4 bl4 blb4 wl15 wlb15 vddc vss tg8t_cell
xr15c5 bl5 blb5 wl15 wlb15 vddc vss tg8t_cell
xr15c6 bl6 blb6 wl15 wlb15 vddc vss tg8t_cell
xr15c7 bl7 blb7 wl15 wlb15 vddc vss tg8t_cell
xr15c8 bl8 blb8 wl15 wlb15 vddc vss tg8t_cell
xr15c9 bl9 blb9 wl15 wlb15 vddc vss tg8t_cell
xr15c10 bl10 blb10 wl15 wlb15 vddc vss tg8t_cell
xr15c11 bl11 blb11 wl15 wlb15 vddc vss tg8t_cell
xr15c12 bl12 blb12 wl15 wlb15 vddc vss tg8t_cell
xr15c13 bl13 blb13 wl15 wlb15 vddc vss tg8t_cell
xr15c14 bl14 blb14 wl15 wlb15 vddc vss tg8t_cell
xr15c15 bl15 blb15 wl15 wlb15 vddc vss tg8t_cell
* side columns of the ring, on the real wordlines, bitline ties of their own
xdw0 vddc vss wl0 wlb0 vddc vss tg8t_cell
xde0 vddc vss wl0 wlb0 vddc vss tg8t_cell
xdw1 vddc vss wl1 wlb1 vddc vss tg8t_cell
xde1 vddc vss wl1 wlb1 vddc vss tg8t_cell
xdw2 vddc vss wl2 wlb2 vddc vss tg8t_cell
xde2 vddc vss wl2 wlb2 vddc vss tg8t_cell
xdw3 vddc vss wl3 wlb3 vddc vss tg8t_cell
xde3 vddc vss wl3 wlb3 vddc vss tg8t_cell
xdw4 vddc vss wl4 wlb4 vddc vss tg8t_cell
xde4 vddc vss wl4 wlb4 vddc vss tg8t_cell
xdw5 vddc vss wl5 wlb5 vddc vss tg8t_cell
xde5 vddc vss wl5 wlb5 vddc vss tg8t_cell
xdw6 vddc vss wl6 wlb6 vddc vss tg8t_cell
xde6 vddc vss wl6 wlb6 vddc vss tg8t_cell
xdw7 vddc vss wl7 wlb7 vddc vss tg8t_cell
xde7 vddc vss wl7 wlb7 vddc vss tg8t_cell
xdw8 vddc vss wl8 wlb8 vddc vss tg8t_cell
xde8 vddc vss wl8 wlb8 vddc vss tg8t_cell
xdw9 vddc vss wl9 wlb9 vddc vss tg8t_cell
xde9 vddc vss wl9 wlb9 vddc vss tg8t_cell
xdw10 vddc vss wl10 wlb10 vddc vss tg8t_cell
xde10 vddc vss wl10 wlb10 vddc vss tg8t_cell
xdw11 vddc vss wl11 wlb11 vddc vss tg8t_cell
xde11 vddc vss wl11 wlb11 vddc vss tg8t_cell
xdw12 vddc vss wl12 wlb12 vddc vss tg8t_cell
xde12 vddc vss wl12 wlb12 vddc vss tg8t_cell
xdw13 vddc vss wl13 wlb13 vddc vss tg8t_cell
xde13 vddc vss wl13 wlb13 vddc vss tg8t_cell
xdw14 vddc vss wl14 wlb14 vddc vss tg8t_cell
xde14 vddc vss wl14 wlb14 vddc vss tg8t_cell
xdw15 vddc vss wl15 wlb15 vddc vss tg8t_cell
xde15 vddc vss wl15 wlb15 vddc vss tg8t_cell
* top ring row, on the real bitlines, wordline pair held off
xdt0 bl0 blb0 vss vddc vddc vss tg8t_cell
xdt1 bl1 blb1 vss vddc vddc vss tg8t_cell
xdt2 bl2 blb2 vss vddc vddc vss tg8t_cell
xdt3 bl3 blb3 vss vddc vddc vss tg8t_cell
xdt4 bl4 blb4 vss vddc vddc vss tg8t_cell
xdt5 bl5 blb5 vss vddc vddc vss tg8t_cell
xdt6 bl6 blb6 vss vddc vddc vss tg8t_cell
xdt7 bl7 blb7 vss vddc vddc vss tg8t_cell
xdt8 bl8 blb8 vss vddc vddc vss tg8t_cell
xdt9 bl9 blb9 vss vddc vddc vss tg8t_cell
xdt10 bl10 blb10 vss vddc vddc vss tg8t_cell
xdt11 bl11 blb11 vss vddc vddc vss tg8t_cell
xdt12 bl12 blb12 vss vddc vddc vss tg8t_cell
xdt13 bl13 blb13 vss vddc vddc vss tg8t_cell
xdt14 bl14 blb14 vss vddc vddc vss tg8t_cell
xdt15 bl15 blb15 vss vddc vddc vss tg8t_cell
xdtw vddc vddc vss vddc vddc vss tg8t_cell
xdte vddc vddc vss vddc vddc vss tg8t_cell
* dwl row, tied as the side columns and never to a bitline
xdd0 vddc vss dwl vddc vddc vss tg8t_cell
xdd1 vddc vss dwl vddc vddc vss tg8t_cell
xdd2 vddc vss dwl vddc vddc vss tg8t_cell
xdd3 vddc vss dwl vddc vddc vss tg8t_cell
xdd4 vddc vss dwl vddc vddc vss tg8t_cell
xdd5 vddc vss dwl vddc vddc vss tg8t_cell
xdd6 vddc vss dwl vddc vddc vss tg8t_cell
xdd7 vddc vss dwl vddc vddc vss tg8t_cell
xdd8 vddc vss dwl vddc vddc vss tg8t_cell
xdd9 vddc vss dwl vddc vddc vss tg8t_cell
xdd10 vddc vss dwl vddc vddc vss tg8t_cell
xdd11 vddc vss dwl vddc vddc vss tg8t_cell
xdd12 vddc vss dwl vddc vddc vss tg8t_cell
xdd13 vddc vss dwl vddc vddc vss tg8t_cell
xdd14 vddc vss dwl vddc vddc vss tg8t_cell
xdd15 vddc vss dwl vddc vddc vss tg8t_cell
xddw vddc vss dwl vddc vddc vss tg8t_cell
xdde vddc vss dwl vddc vddc vss tg8t_cell
* wire loads, the kit's parasitic capacitor so that they follow the cap corner
XCwire_bl0 bl0 vss cparasitic c=10f
XCwire_blb0 blb0 vss cparasitic c=10f
XCwire_bl1 bl1 vss cparasitic c=10f
XCwire_blb1 blb1 vss cparasitic c=10f
XCwire_bl2 bl2 vss cparasitic c=10f
XCwire_blb2 blb2 vss cparasitic c=10f
XCwire_bl3 bl3 vss cparasitic c=10f
XCwire_blb3 blb3 vss cparasitic c=10f
XCwire_bl4 bl4 vss cparasitic c=10f
XCwire_blb4 blb4 vss cparasitic c=10f
XCwire_bl5 bl5 vss cparasitic c=10f
XCwire_blb5 blb5 vss cparasitic c=10f
XCwire_bl6 bl6 vss cparasitic c=10f
XCwire_blb6 blb6 vss cparasitic c=10f
XCwire_bl7 bl7 vss cparasitic c=10f
XCwire_blb7 blb7 vss cparasitic c=10f
XCwire_bl8 bl8 vss cparasitic c=10f
XCwire_blb8 blb8 vss cparasitic c=10f
XCwire_bl9 bl9 vss cparasitic c=10f
XCwire_blb9 blb9 vss cparasitic c=10f
XCwire_bl10 bl10 vss cparasitic c=10f
XCwire_blb10 blb10 vss cparasitic c=10f
XCwire_bl11 bl11 vss cparasitic c=10f
XCwire_blb11 blb11 vss cparasitic c=10f
XCwire_bl12 bl12 vss cparasitic c=10f
XCwire_blb12 blb12 vss cparasitic c=10f
XCwire_bl13 bl13 vss cparasitic c=10f
XCwire_blb13 blb13 vss cparasitic c=10f
XCwire_bl14 bl14 vss cparasitic c=10f
XCwire_blb14 blb14 vss cparasitic c=10f
XCwire_bl15 bl15 vss cparasitic c=10f
XCwire_blb15 blb15 vss cparasitic c=10f
XCwire_wl0 wl0 vss cparasitic c=13f
XCwire_wlb0 wlb0 vss cparasitic c=13f
XCwire_wl1 wl1 vss cparasitic c=13f
XCwire_wlb1 wlb1 vss cparasitic c=13f
XCwire_wl2 wl2 vss cparasitic c=13f
XCwire_wlb2 wlb2 vss cparasitic c=13f
XCwire_wl3 wl3 vss cparasitic c=13f
XCwire_wlb3 wlb3 vss cparasitic c=13f
XCwire_wl4 wl4 vss cparasitic c=13f
XCwire_wlb4 wlb4 vss cparasitic c=13f
XCwire_wl5 wl5 vss cparasitic c=13f
XCwire_wlb5 wlb5 vss cparasitic c=13f
XCwire_wl6 wl6 vss cparasitic c=13f
XCwire_wlb6 wlb6 vss cparasitic c=13f
XCwire_wl7 wl7 vss cparasitic c=13f
XCwire_wlb7 wlb7 vss cparasitic c=13f
XCwire_wl8 wl8 vss cparasitic c=13f
XCwire_wlb8 wlb8 vss cparasitic c=13f
XCwire_wl9 wl9 vss cparasitic c=13f
XCwire_wlb9 wlb9 vss cparasitic c=13f
XCwire_wl10 wl10 vss cparasitic c=13f
XCwire_wlb10 wlb10 vss cparasitic c=13f
XCwire_wl11 wl11 vss cparasitic c=13f
XCwire_wlb11 wlb11 vss cparasitic c=13f
XCwire_wl12 wl12 vss cparasitic c=13f
XCwire_wlb12 wlb12 vss cparasitic c=13f
XCwire_wl13 wl13 vss cparasitic c=13f
XCwire_wlb13 wlb13 vss cparasitic c=13f
XCwire_wl14 wl14 vss cparasitic c=13f
XCwire_wlb14 wlb14 vss cparasitic c=13f
XCwire_wl15 wl15 vss cparasitic c=13f
XCwire_wlb15 wlb15 vss cparasitic c=13f
XCwire_dwl dwl vss cparasitic c=13f
.ends tg8t_array
