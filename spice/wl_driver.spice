* wl_driver: complementary wordline pair driver of one row
.subckt wl_driver sel_n wl wlb vdda vss

* input inverter
* sel_n comes from four nMOS in series in the decoder's final gate, so it sees this inverter alone.
* With both paths on sel_n, its slow edge tripped the wlb path first, and WL crossed 50% 46 ps after
* WLB at sf_cold.
XMsel_p sel sel_n vdda vdda sg13_lv_pmos w=8.0u l=0.13u ng=2 ad=1.52p as=2.72p pd=0.76u ps=9.36u     ; raises sel at select into both paths, about 33 um of gate
XMsel_n sel sel_n vss vss sg13_lv_nmos w=3.3u l=0.13u ng=1 ad=1.122p as=1.122p pd=7.28u ps=7.28u     ; lowers sel at release, which has until precharge starts

* wlb path, pass gate and one inverter
* The pass gate is always on. It stands in for the wl path's first inverter, so that both lines
* switch together from the one edge of sel.
XMpass_n wlb_in vdda sel vss sg13_lv_nmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u     ; passes sel's fall, which sets wlb's rise at release
XMpass_p wlb_in vss sel vdda sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u     ; passes sel's rise, which the nMOS weakens, and sets wlb's fall at select
XMwlb_p wlb wlb_in vdda vdda sg13_lv_pmos w=13.2u l=0.13u ng=4 ad=2.508p as=3.498p pd=1.52u ps=8.72u     ; the drawn line, 33 fF of wire and 36 access gates
XMwlb_n wlb wlb_in vss vss sg13_lv_nmos w=8.4u l=0.13u ng=2 ad=1.596p as=2.856p pd=0.76u ps=9.76u     ; wlb's fall at select, after the pass gate's slower rise

* wl path, two inverters
XMwl_in_p wl_in sel vdda vdda sg13_lv_pmos w=8.0u l=0.13u ng=2 ad=1.52p as=2.72p pd=0.76u ps=9.36u     ; as XMsel_p, sets wl's fall at release
XMwl_in_n wl_in sel vss vss sg13_lv_nmos w=3.3u l=0.13u ng=1 ad=1.122p as=1.122p pd=7.28u ps=7.28u     ; sets wl's rise at select; a quarter narrower put WL up to 25 ps behind WLB
XMwl_p wl wl_in vdda vdda sg13_lv_pmos w=14.4u l=0.13u ng=4 ad=2.736p as=3.816p pd=1.52u ps=9.32u     ; wider than XMwlb_p, since the nMOS access gates and the pair coupling slow wl's rise most
XMwl_n wl wl_in vss vss sg13_lv_nmos w=7.4u l=0.13u ng=2 ad=1.406p as=2.516p pd=0.76u ps=8.76u     ; wl's fall at release against wlb's rise through XMwlb_p
.ends wl_driver
