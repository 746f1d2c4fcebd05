* Written by tests/cases/model/make_model_cases.py
.subckt tg8t_array bl14 bl15 blb14 blb15 wl15 wlb15 dwl vddc vss
X0 xr15c15_q wl15 bl15 vss sg13_lv_nmos ad=56.25f pd=0.71u as=0.1005p ps=1.34u w=0.15u l=0.13u
Cw0 bl15 vss 12e-15
Cw1 bl15 vddc 3.5e-15
Cw2 bl15 blb15 0.2e-15
Cw3 wl15 bl15 1.3e-15
Cw4 blb15 vss 9e-15
Cw5 bl14 vss 4e-15
Cw6 dwl vss 30e-15
Cw7 dwl vddc
+ 2.8e-15
.ends tg8t_array
