poisebank sense amplifier: bitline split of a column read and offset staircase
.include ../spice/tg8t_cell.spice
.include ../spice/row_decoder.spice
.include ../spice/wl_driver.spice
.include ../spice/precharge.spice
.include ../spice/write_driver.spice
.include ../spice/sense_amp.spice
.include ../spice/dout_latch.spice
.include ../spice/sae_timer.spice
.include ../spice/access_ctrl.spice
.include sense_column.sp

.options method=gear reltol=1e-4

* staircase schedule
.param stair_first=-40.25m stair_step=3.5m stair_count=24
.param stair_period=4n stair_edge=50p
.param stair_settle=2.3n stair_sae_edge=80p stair_sae_width=1.6n
.func stair_diff(k) {stair_first + k*stair_step}
.func stair_p(k) {min(0, stair_diff(k))}
.func stair_n(k) {min(0, -stair_diff(k))}

* supply
Vstair_supply vdd_stair 0 {vdd}

* precharge level
Vstair_level stair_level 0 {vdd}

* inputs, the lower side falls by the differential
Vstair_p inp_source stair_level pwl(
+ 0 {stair_p(0)}
+ {1*stair_period} {stair_p(0)} {1*stair_period+stair_edge} {stair_p(1)}
+ {2*stair_period} {stair_p(1)} {2*stair_period+stair_edge} {stair_p(2)}
+ {3*stair_period} {stair_p(2)} {3*stair_period+stair_edge} {stair_p(3)}
+ {4*stair_period} {stair_p(3)} {4*stair_period+stair_edge} {stair_p(4)}
+ {5*stair_period} {stair_p(4)} {5*stair_period+stair_edge} {stair_p(5)}
+ {6*stair_period} {stair_p(5)} {6*stair_period+stair_edge} {stair_p(6)}
+ {7*stair_period} {stair_p(6)} {7*stair_period+stair_edge} {stair_p(7)}
+ {8*stair_period} {stair_p(7)} {8*stair_period+stair_edge} {stair_p(8)}
+ {9*stair_period} {stair_p(8)} {9*stair_period+stair_edge} {stair_p(9)}
+ {10*stair_period} {stair_p(9)} {10*stair_period+stair_edge} {stair_p(10)}
+ {11*stair_period} {stair_p(10)} {11*stair_period+stair_edge} {stair_p(11)}
+ {12*stair_period} {stair_p(11)} {12*stair_period+stair_edge} {stair_p(12)}
+ {13*stair_period} {stair_p(12)} {13*stair_period+stair_edge} {stair_p(13)}
+ {14*stair_period} {stair_p(13)} {14*stair_period+stair_edge} {stair_p(14)}
+ {15*stair_period} {stair_p(14)} {15*stair_period+stair_edge} {stair_p(15)}
+ {16*stair_period} {stair_p(15)} {16*stair_period+stair_edge} {stair_p(16)}
+ {17*stair_period} {stair_p(16)} {17*stair_period+stair_edge} {stair_p(17)}
+ {18*stair_period} {stair_p(17)} {18*stair_period+stair_edge} {stair_p(18)}
+ {19*stair_period} {stair_p(18)} {19*stair_period+stair_edge} {stair_p(19)}
+ {20*stair_period} {stair_p(19)} {20*stair_period+stair_edge} {stair_p(20)}
+ {21*stair_period} {stair_p(20)} {21*stair_period+stair_edge} {stair_p(21)}
+ {22*stair_period} {stair_p(21)} {22*stair_period+stair_edge} {stair_p(22)}
+ {23*stair_period} {stair_p(22)} {23*stair_period+stair_edge} {stair_p(23)}
+ )
Vstair_n inn_source stair_level pwl(
+ 0 {stair_n(0)}
+ {1*stair_period} {stair_n(0)} {1*stair_period+stair_edge} {stair_n(1)}
+ {2*stair_period} {stair_n(1)} {2*stair_period+stair_edge} {stair_n(2)}
+ {3*stair_period} {stair_n(2)} {3*stair_period+stair_edge} {stair_n(3)}
+ {4*stair_period} {stair_n(3)} {4*stair_period+stair_edge} {stair_n(4)}
+ {5*stair_period} {stair_n(4)} {5*stair_period+stair_edge} {stair_n(5)}
+ {6*stair_period} {stair_n(5)} {6*stair_period+stair_edge} {stair_n(6)}
+ {7*stair_period} {stair_n(6)} {7*stair_period+stair_edge} {stair_n(7)}
+ {8*stair_period} {stair_n(7)} {8*stair_period+stair_edge} {stair_n(8)}
+ {9*stair_period} {stair_n(8)} {9*stair_period+stair_edge} {stair_n(9)}
+ {10*stair_period} {stair_n(9)} {10*stair_period+stair_edge} {stair_n(10)}
+ {11*stair_period} {stair_n(10)} {11*stair_period+stair_edge} {stair_n(11)}
+ {12*stair_period} {stair_n(11)} {12*stair_period+stair_edge} {stair_n(12)}
+ {13*stair_period} {stair_n(12)} {13*stair_period+stair_edge} {stair_n(13)}
+ {14*stair_period} {stair_n(13)} {14*stair_period+stair_edge} {stair_n(14)}
+ {15*stair_period} {stair_n(14)} {15*stair_period+stair_edge} {stair_n(15)}
+ {16*stair_period} {stair_n(15)} {16*stair_period+stair_edge} {stair_n(16)}
+ {17*stair_period} {stair_n(16)} {17*stair_period+stair_edge} {stair_n(17)}
+ {18*stair_period} {stair_n(17)} {18*stair_period+stair_edge} {stair_n(18)}
+ {19*stair_period} {stair_n(18)} {19*stair_period+stair_edge} {stair_n(19)}
+ {20*stair_period} {stair_n(19)} {20*stair_period+stair_edge} {stair_n(20)}
+ {21*stair_period} {stair_n(20)} {21*stair_period+stair_edge} {stair_n(21)}
+ {22*stair_period} {stair_n(21)} {22*stair_period+stair_edge} {stair_n(22)}
+ {23*stair_period} {stair_n(22)} {23*stair_period+stair_edge} {stair_n(23)}
+ )
Rstair_p inp_source inp 300
Rstair_n inn_source inn 300
Cstair_p inp 0 25f
Cstair_n inn 0 25f

* sense enable, one pulse a step
Vstair_sae sae_stair_source 0 pulse(0 {vdd} {stair_settle} {stair_sae_edge} {stair_sae_edge} {stair_sae_width} {stair_period})
Rstair_sae sae_stair_source sae_stair 200

* amplifier under test
xstair inp inn sae_stair xstair_so xstair_sob vdd_stair 0 sense_amp

* output latch input load, two inverters a side
XMstair_load_n1 stair_load1 xstair_so 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMstair_load_p1 stair_load1 xstair_so vdd_stair vdd_stair sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMstair_load_n2 stair_load2 xstair_so 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMstair_load_p2 stair_load2 xstair_so vdd_stair vdd_stair sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMstair_load_n3 stair_load3 xstair_sob 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMstair_load_p3 stair_load3 xstair_sob vdd_stair vdd_stair sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMstair_load_n4 stair_load4 xstair_sob 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMstair_load_p4 stair_load4 xstair_sob vdd_stair vdd_stair sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

.save v(inp) v(inn) v(sae_stair) v(xstair_so) v(xstair_sob)
* stop half a nanosecond after the last sae pulse, before the source starts another
.tran 20p {(stair_count-1)*stair_period + stair_settle + 2*stair_sae_edge + stair_sae_width + 0.5n} 0 0.5n

.control
set num_threads=1
run
write sense_stair.raw time v(inp) v(inn) v(sae_stair) v(xstair_so) v(xstair_sob)
write sense_column.raw time v(act) v(bl) v(blb) v(sae) v(q) v(xr0.q) v(xr1.q) v(xr2.q) v(xr3.q) v(xr4.q) v(xr5.q) v(xr6.q) v(xr7.q) v(xr8.q) v(xr9.q) v(xr10.q) v(xr11.q) v(xr12.q) v(xr13.q) v(xr14.q) v(xr15.q)
.endc

.end
