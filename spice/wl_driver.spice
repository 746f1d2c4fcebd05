* wl_driver: complementary wordline pair driver of one row
.subckt wl_driver sel_n wl wlb vdda vss

* wlb path, two inverters
XMsel_p sel sel_n vdda vdda sg13_lv_pmos w=5.0u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u              ; fanout of 2.2 into the wlb inverter, so that wlb falls with wl
XMsel_n sel sel_n vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u            ; p/n current ratio 1
XMwlb_p wlb sel vdda vdda sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u              ; as XMwl_p; the drawn row (33 fF of wire and 36 gates) settles at the far end in 97 ps at ss_cold
XMwlb_n wlb sel vss vss sg13_lv_nmos w=5.8u l=0.13u ng=1 ad=1.972p as=1.972p pd=12.28u ps=12.28u              ; as XMwl_n

* wl path, pass gate and one inverter
* The pass gate is always on. It stands in for the first inverter's delay, so that both
* outputs switch together without a second phase of sel_n.
XMpass_n wl_in vdda sel_n vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u            ; with XMpass_p, matches XMsel_n and XMsel_p, 24 ps of skew at ss_cold
XMpass_p wl_in vss sel_n vdda sg13_lv_pmos w=3.8u l=0.13u ng=1 ad=1.292p as=1.292p pd=8.28u ps=8.28u        ; passes the high level that XMpass_n weakens
XMwl_p wl wl_in vdda vdda sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u              ; wl rise against wlb fall through XMwlb_n
XMwl_n wl wl_in vss vss sg13_lv_nmos w=5.8u l=0.13u ng=1 ad=1.972p as=1.972p pd=12.28u ps=12.28u              ; wl fall against wlb rise through XMwlb_p
.ends wl_driver
