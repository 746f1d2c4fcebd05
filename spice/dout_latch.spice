* output latch of one column, set or reset only while sae is high
.subckt dout_latch so sob sae q vdda vss
* input inverters, one small load on each amplifier output
XMson so_n so vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     ; one small load on the amplifier output
XMsop so_n so vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u     ; wide, since the pMOS sets when so_n rises, the start of a 0's path to Q
XMsobn sob_n sob vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     ; same as XMson
XMsobp sob_n sob vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u     ; same as XMsop

* set when sob has fallen, reset when so has fallen
XMsn1 set_n sae mid_set vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.168p pd=3.08u ps=1.48u     ; NAND stack, twice the inverter nMOS
XMsn2 mid_set sob_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.168p as=0.408p pd=1.48u ps=3.08u     ; same as XMsn1
XMsp1 set_n sae vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; only restores set_n after sae falls
XMsp2 set_n sob_n vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; restores set_n when sob_n falls
XMrn1 reset_n sae mid_reset vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.168p pd=3.08u ps=1.48u     ; same as XMsn1
XMrn2 mid_reset so_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.168p as=0.408p pd=1.48u ps=3.08u     ; same as XMsn1
XMrp1 reset_n sae vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; same as XMsp1
XMrp2 reset_n so_n vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMsp2

* NAND set-reset latch
XMln1 state set_n mid_l1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.224p pd=3.88u ps=1.88u     ; NAND stack into the output driver
XMln2 mid_l1 state_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.224p as=0.544p pd=1.88u ps=3.88u     ; same as XMln1
XMlp1 state set_n vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u     ; the lv pMOS at ss_cold gives about half the nMOS current
XMlp2 state state_n vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u     ; same as XMlp1
XMlbn1 state_n reset_n mid_l2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.224p pd=3.88u ps=1.88u     ; same as XMln1
XMlbn2 mid_l2 state vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.224p as=0.544p pd=1.88u ps=3.88u     ; same as XMln1
XMlbp1 state_n reset_n vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u     ; same as XMlp1
XMlbp2 state_n state vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u     ; same as XMlp1

* output driver
XMqn q state_n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u     ; 20 fF and a flip-flop input, sae to Q within 0.5 ns at ss_cold
XMqp q state_n vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u     ; wider than the nMOS, since a rising Q comes one gate later
.ends dout_latch
