* Written by tests/cases/make_cases.py: tg8t_half without its access pMOS
.subckt tg8t_half in out bl wl wlb vddc vss
XMpd out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.072p as=0.072p pd=0.78u ps=0.78u
XMpu out in vddc vddc sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.036p as=0.036p pd=0.63u ps=0.63u
XMan out wl bl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.036p as=0.036p pd=0.63u ps=0.63u
.ends tg8t_half
