* sense_amp: latch-type voltage sense amplifier with pMOS bitline isolation
.subckt sense_amp bl blb sae iso so sob vdda vss

* bitline isolation, open while iso is low
* iso closes with sae in a read and through every write, so the latch never follows a written bitline.
XMPI  bl  iso so  vdda sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u     ; so carries at least 80% of the bitline split when iso closes
XMPIB blb iso sob vdda sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u     ; same as XMPI

* cross-coupled pull-ups, sources shared
XMPL  so  sob vdda vdda sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.204p pd=3.08u ps=1.54u     ; 0.24 um2 for matching, wide to limit the dip on the high side
XMPLB sob so  vdda vdda sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.204p pd=3.08u ps=1.54u     ; same as XMPL

* cross-coupled input pair, sources shared on the tail
XMNL  so  sob tail vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.34p pd=4.68u ps=2.34u     ; 0.6 um2 each sets most of the offset, a lighter so for the isolation to follow
XMNLB sob so  tail vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.34p pd=4.68u ps=2.34u     ; same as XMNL

* tail switch
XMNT  tail sae vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u     ; light on sae, since 3 um brought Q only 17 ps sooner at ss_cold
.ends sense_amp
