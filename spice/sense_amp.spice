* sense_amp: latch-type voltage sense amplifier with pMOS bitline isolation
.subckt sense_amp bl blb sae iso so sob vdda vss

* bitline isolation, open while iso is low
* iso closes with sae in a read and before wen in a write, so the latch never follows a written bitline.
XMPI  bl  iso so  vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ narrow to keep bitline diffusion small, so still tracks bl within 30 ps
XMPIB blb iso sob vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u     ; same as XMPI

* cross-coupled pull-ups, sources shared
XMPL  so  sob vdda vdda sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.204p pd=3.08u ps=1.54u  $ 0.24 um2 for matching, wide to limit the dip on the high side
XMPLB sob so  vdda vdda sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.204p pd=3.08u ps=1.54u     ; same as XMPL

* cross-coupled input pair, sources shared on the tail
XMNL  so  sob tail vss sg13_lv_nmos w=3u l=0.3u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u  $ 0.9 um2 each sets most of the offset, about 6 mV for the pair
XMNLB sob so  tail vss sg13_lv_nmos w=3u l=0.3u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u     ; same as XMNL

* tail switch
XMNT  tail sae vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 3 um brings Q 17 ps earlier at ss_cold than 1.5 um, for a deeper dip of the high side
.ends sense_amp
