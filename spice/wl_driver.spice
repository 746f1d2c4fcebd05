* wl_driver: complementary wordline pair driver of one row
.subckt wl_driver sel_n wl wlb vdda vss

* wlb path, two inverters
XMsel_p sel sel_n vdda vdda sg13_lv_pmos w=8.0u l=0.13u ng=2 ad=1.52p as=2.72p pd=0.76u ps=9.36u     ; sets when wlb falls at select; strong enough that wlb falls as wl rises
XMsel_n sel sel_n vss vss sg13_lv_nmos w=3.3u l=0.13u ng=1 ad=1.122p as=1.122p pd=7.28u ps=7.28u     ; sets when wlb rises at release, against wl's fall through XMwl_n
XMwlb_p wlb sel vdda vdda sg13_lv_pmos w=13.2u l=0.13u ng=4 ad=2.508p as=3.498p pd=1.52u ps=8.72u     ; 78 ps at the far end of the drawn row (33 fF of wire, 36 gates) at ss, 1.08 V, 85 C
XMwlb_n wlb sel vss vss sg13_lv_nmos w=8.4u l=0.13u ng=2 ad=1.596p as=2.856p pd=0.76u ps=9.76u     ; wider than XMwl_n, since sel rises later than wl_in falls

* wl path, pass gate and one inverter
* The pass gate is always on. It stands in for the first inverter's delay, so that both
* outputs switch together without a second phase of sel_n. The pair crosses 50% within
* 16 ps of each other at the five corners and the eight crossings of the ranges.
XMpass_n wl_in vdda sel_n vss sg13_lv_nmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u     ; passes sel_n's fall, which sets wl's rise, the slowest far-end edge (95 ps at ss, 1.08 V, 85 C)
XMpass_p wl_in vss sel_n vdda sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u     ; passes sel_n's rise, which the nMOS weakens, and sets wl's fall against wlb's rise
XMwl_p wl wl_in vdda vdda sg13_lv_pmos w=14.4u l=0.13u ng=4 ad=2.736p as=3.816p pd=1.52u ps=9.32u     ; wider than XMwlb_p, since the nMOS access gates and the pair coupling slow wl's rise most
XMwl_n wl wl_in vss vss sg13_lv_nmos w=7.4u l=0.13u ng=2 ad=1.406p as=2.516p pd=0.76u ps=8.76u     ; wl fall against wlb rise through XMwlb_p
.ends wl_driver
