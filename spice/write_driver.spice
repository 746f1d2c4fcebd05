* NMOS pull-down write driver of one column
.subckt write_driver bl blb wd wen vdda vss
* data inverter
XMin wd_n wd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; drives two stack gates only
XMip wd_n wd vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; p/n current ratio 1

* bl side, pulled low to write 0
XMenbl bl wen mid_bl vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u      ; two-high stack takes 35 fF under 50 mV in 0.5 ns at ss_cold
XMdbl mid_bl wd_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; same as XMenbl

* blb side, pulled low to write 1
XMenblb blb wen mid_blb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u     ; same as XMenbl
XMdblb mid_blb wd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; same as XMenbl
.ends write_driver
