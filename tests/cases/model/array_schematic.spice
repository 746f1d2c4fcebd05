* Written by tests/cases/model/make_model_cases.py
.subckt tg8t_array bl15 blb15 wl15 wlb15 dwl vddc vss
xr15c15 bl15 blb15 wl15 wlb15 vddc vss tg8t_cell
.ends tg8t_array
