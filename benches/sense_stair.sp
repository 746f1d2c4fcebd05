* sense amplifier under a differential staircase, one sae pulse a step
* The staircase sources, the sae pulse and the common_mode parameter are added by poisebank/sense.py for
* each run, from the column read of the same sample.

* supply and input common mode
Vstair_supply vdd_stair 0 {vdd}
Vstair_level stair_level 0 {common_mode}

* inputs through the bitline's own impedance
Rstair_p inp_source inp 300
Rstair_n inn_source inn 300
XCstair_p inp 0 cparasitic c=25f
XCstair_n inn 0 cparasitic c=25f
Rstair_sae sae_stair_source sae_stair 200

* amplifier under test, its inputs closed by the sae pulse as iso closes them in a read
xstair inp inn sae_stair sae_stair xstair_so xstair_sob vdd_stair 0 sense_amp

* output latch input load, two inverters a side
XMstair_load_n1 stair_load1 xstair_so 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMstair_load_p1 stair_load1 xstair_so vdd_stair vdd_stair sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMstair_load_n2 stair_load2 xstair_so 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMstair_load_p2 stair_load2 xstair_so vdd_stair vdd_stair sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMstair_load_n3 stair_load3 xstair_sob 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMstair_load_p3 stair_load3 xstair_sob vdd_stair vdd_stair sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMstair_load_n4 stair_load4 xstair_sob 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMstair_load_p4 stair_load4 xstair_sob vdd_stair vdd_stair sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

.options method=gear reltol=1e-4
