* Written by tests/cases/model/make_model_cases.py
.subckt tg8t_array bl15 blb15 wl15 wlb15 dwl vddc vss
Cw0 bl15 vss twelve
.ends tg8t_array
