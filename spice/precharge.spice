* precharge, equaliser and bitline keepers of one column
.subckt precharge bl blb pre_n vdda
* precharge
XMpbl bl pre_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; 35 fF to VDDA-10 mV in under 2 ns at ss_cold
XMpblb blb pre_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; same as bl
XMeq bl pre_n blb vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; equalises the split before the pair restores it

* keepers
* Each keeper is gated by the opposite bitline, so it turns on only once the other side falls and never fights the cell current or the write driver.
XMkbl bl blb vdda vdda sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     ; about 1 uA at full drive, 5% of I_READ and far above 15 cells' leakage
XMkblb blb bl vdda vdda sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u    ; same as bl
.ends precharge
