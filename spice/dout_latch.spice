* output latch of one column, set and reset by the amplifier outputs themselves
.subckt dout_latch so sob q vdda vss

* NAND set-reset latch, so low reads a 0 and sob low a 1
* so and sob rest high outside a read, since iso holds them off the bitlines through every write.
* While the amplifier regenerates, its high side dips to about half of VDDA, so each NAND's input
* pMOS is narrow and its nMOS stack wide, which keeps its switching point well under that dip.
XMsnp state_n so vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; sets state_n when so falls
XMsfp state_n state vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; holding side of the latch
XMsnn state_n so stack_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; two in series, about four times the pMOS, so state_n stays low with so at 0.6 V
XMsfn stack_n state vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMsnn
XMrnp state sob vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; as XMsnp
XMrfp state state_n vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; as XMsfp
XMrnn state sob stack vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; as XMsnn
XMrfn stack state_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; as XMsnn

* output driver
XMqn q state_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u     ; 20 fF and a flip-flop input
XMqp q state_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; wider than the nMOS, since a rising Q comes one gate later
.ends dout_latch
