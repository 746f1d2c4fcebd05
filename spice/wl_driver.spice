* wl_driver: complementary wordline pair driver of one row
.subckt wl_driver sel_n wl wlb vdda vss

* wlb path, two inverters
XMsel_p sel sel_n vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u              ; fanout of 3 into the wlb inverter
XMsel_n sel sel_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u            ; p/n current ratio 1
XMwlb_p wlb sel vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u              ; as XMwl_p, 30 fF far end in 92 ps at ss_cold
XMwlb_n wlb sel vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u              ; as XMwl_n

* wl path, pass gate and one inverter
* The pass gate is always on. It stands in for the first inverter's delay, so that both
* outputs switch together without a second phase of sel_n.
XMpass_n wl_in vdda sel_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u            ; with XMpass_p, matches XMsel_n and XMsel_p within 15 ps
XMpass_p wl_in vss sel_n vdda sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u        ; passes the high level that XMpass_n weakens
XMwl_p wl wl_in vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u              ; wl rise against wlb fall through XMwlb_n
XMwl_n wl wl_in vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u              ; wl fall against wlb rise through XMwlb_p
.ends wl_driver
