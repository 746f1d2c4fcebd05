* Written by tests/cases/make_cases.py: a tg8t_array with the wires of row 0 and column 15, and 1 fF on every other line
.subckt tg8t_array bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 dwl vddc vss
Cw0 wl0 wlb0 1.8e-14
Cw1 wl0 vss 4e-15
Cw2 wl0 wl1 2.7e-15
Cw3 wlb0 vddc 7.2e-15
Cw4 bl15 blb14 8.5e-15
Cw5 bl15 vss 2.5e-15
Cw6 bl15 wl0 1.8e-16
Cw7 blb15 vss 3e-15
Cw8 dwl vddc 2e-14
Cw9 wl1 vss 1e-15
Cw10 wlb1 vss 1e-15
Cw11 wl2 vss 1e-15
Cw12 wlb2 vss 1e-15
Cw13 wl3 vss 1e-15
Cw14 wlb3 vss 1e-15
Cw15 wl4 vss 1e-15
Cw16 wlb4 vss 1e-15
Cw17 wl5 vss 1e-15
Cw18 wlb5 vss 1e-15
Cw19 wl6 vss 1e-15
Cw20 wlb6 vss 1e-15
Cw21 wl7 vss 1e-15
Cw22 wlb7 vss 1e-15
Cw23 wl8 vss 1e-15
Cw24 wlb8 vss 1e-15
Cw25 wl9 vss 1e-15
Cw26 wlb9 vss 1e-15
Cw27 wl10 vss 1e-15
Cw28 wlb10 vss 1e-15
Cw29 wl11 vss 1e-15
Cw30 wlb11 vss 1e-15
Cw31 wl12 vss 1e-15
Cw32 wlb12 vss 1e-15
Cw33 wl13 vss 1e-15
Cw34 wlb13 vss 1e-15
Cw35 wl14 vss 1e-15
Cw36 wlb14 vss 1e-15
Cw37 wl15 vss 1e-15
Cw38 wlb15 vss 1e-15
Cw39 wlb0 vss 1e-15
.ends tg8t_array
