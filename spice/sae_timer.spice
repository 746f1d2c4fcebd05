* dummy wordline driver and sense-enable delay chain
.subckt sae_timer wlen wr dwl sae vdda vss
* read enable
XMwrn wr_n wr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; one NAND input
XMwrp wr_n wr vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; p/n current ratio 1
XMrdn1 rd_n wlen mid_rd vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.112p pd=2.28u ps=1.08u     ; NAND stack, twice the inverter nMOS
XMrdn2 mid_rd wr_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.112p as=0.272p pd=1.08u ps=2.28u     ; same as XMrdn1
XMrdp1 rd_n wlen vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     ; drives the dwl driver only
XMrdp2 rd_n wr_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     ; same as XMrdp1

* dummy wordline driver
XMdwn dwl rd_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; releases dwl before the next access
XMdwp dwl rd_n vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u     ; 36 access gates and 13 fF of wire, about 20 fF

* delay chain from the far end of dwl
* The long-channel stages set the wordline-to-sae delay, so that the split at sae clears six offset sigma at every corner.
XMc1n c1 dwl vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     ; long channel for delay
XMc1p c1 dwl vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; twice the nMOS width for equal edges
XMc2n c2 c1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     ; long channel for delay
XMc2p c2 c1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; twice the nMOS width for equal edges
XMc3n c3 c2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     ; long channel for delay
XMc3p c3 c2 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; twice the nMOS width for equal edges
XMc4n c4 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; sharpens the slow chain edge
XMc4p c4 c3 vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; p/n current ratio 1
XMc5n c5 c4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     ; fanout of 3 into the sae driver
XMc5p c5 c4 vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u     ; p/n current ratio 1

* sae driver for 16 amplifiers, 16 latches and the wire, about 110 fF
XMsaen sae c5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; releases the amplifiers for precharge
XMsaep sae c5 vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; 16 amplifiers and 16 latches, about 8 fF a column, and the wire
.ends sae_timer
