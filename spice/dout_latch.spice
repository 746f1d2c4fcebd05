* output latch of one column, set or reset only while sae is high
.subckt dout_latch so sob sae q vdda vss
* input inverters, one small load on each amplifier output
XMson so_n so vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; one small load on the amplifier output
XMsop so_n so vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; p/n current ratio 1
XMsobn sob_n sob vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; same as XMson
XMsobp sob_n sob vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; same as XMsop

* set when sob has fallen, reset when so has fallen
XMsn1 set_n sae mid_set vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.084p pd=1.88u ps=0.88u   ; NAND stack, twice the inverter nMOS
XMsn2 mid_set sob_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.084p as=0.204p pd=0.88u ps=1.88u     ; same as XMsn1
XMsp1 set_n sae vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; as the inverter pMOS
XMsp2 set_n sob_n vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; as the inverter pMOS
XMrn1 reset_n sae mid_reset vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.084p pd=1.88u ps=0.88u     ; same as XMsn1
XMrn2 mid_reset so_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.084p as=0.204p pd=0.88u ps=1.88u     ; same as XMsn1
XMrp1 reset_n sae vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; as the inverter pMOS
XMrp2 reset_n so_n vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; as the inverter pMOS

* NAND set-reset latch
XMln1 state set_n mid_l1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.084p pd=1.88u ps=0.88u     ; NAND stack, twice the inverter nMOS
XMln2 mid_l1 state_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.084p as=0.204p pd=0.88u ps=1.88u     ; same as XMln1
XMlp1 state set_n vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; as the inverter pMOS
XMlp2 state state_n vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; as the inverter pMOS
XMlbn1 state_n reset_n mid_l2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.084p pd=1.88u ps=0.88u     ; same as XMln1
XMlbn2 mid_l2 state vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.084p as=0.204p pd=0.88u ps=1.88u     ; same as XMln1
XMlbp1 state_n reset_n vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; as the inverter pMOS
XMlbp2 state_n state vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; as the inverter pMOS

* output driver
XMqn q state_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; 20 fF and a flip-flop input in under 0.3 ns at ss
XMqp q state_n vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u     ; p/n current ratio 1
.ends dout_latch
