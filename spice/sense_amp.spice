* sense_amp: latch-type voltage sense amplifier with pMOS bitline isolation
.subckt sense_amp bl blb sae so sob vdda vss

* bitline isolation, on while sae is low
XMPI  bl  sae so  vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ narrow to keep bitline diffusion small, so still tracks bl within 30 ps
XMPIB blb sae sob vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u     ; same as XMPI

* cross-coupled pull-ups, sources shared
XMPL  so  sob vdda vdda sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.204p pd=3.08u ps=1.54u  $ 0.24 um2 for matching, wide to limit the dip on the high side
XMPLB sob so  vdda vdda sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.204p pd=3.08u ps=1.54u     ; same as XMPL

* cross-coupled input pair, sources shared on the tail
XMNL  so  sob tail vss sg13_lv_nmos w=3u l=0.3u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u  $ 0.9 um2 each sets most of the offset, about 6 mV for the pair
XMNLB sob so  tail vss sg13_lv_nmos w=3u l=0.3u ng=1 ad=1.02p as=0.51p pd=6.68u ps=3.34u     ; same as XMNL

* tail switch
XMNT  tail sae vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ a wider tail dips the high side further for little speed
.ends sense_amp
