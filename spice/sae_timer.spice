* sae_timer: dummy row select, replica bitline detector, read-done latch and the sae and iso drivers
.subckt sae_timer act wlen wr rbl dsel_n done sae iso vdda vss

* read enable
XMwrn wr_n wr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; one gate input
XMwrp wr_n wr vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; p/n current ratio 1

* dummy row select, a copy of the decoder's final gate so that dwl rises with the selected WL
XMds_e_p dsel_n wlen vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u     ; as the final gate
XMds_r_p dsel_n wr_n vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; as the final gate
XMds_o_p dsel_n vdda vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; off, the third input's load
XMds_e_n dsel_n wlen ds_x vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.21p pd=3.68u ps=1.78u     ; three in series as the final gate, wlen at the top
XMds_r_n ds_x wr_n ds_y vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.21p as=0.21p pd=1.78u ps=1.78u     ; same as XMds_e_n
XMds_o_n ds_y vdda vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.21p as=0.51p pd=1.78u ps=3.68u     ; always on, as the settled address input

* replica bitline detector
XMdetp det rbl vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     ; trips once rbl is a pMOS threshold below VDDA, then drives the sae and iso gates
XMdetn det rbl vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; long and weak, it only holds det low between reads

* sae, high from the detector's edge until act falls
XMsnp1 sae_n det sae_x vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u     ; series pMOS set sae's fall, which has until the next read
XMsnp2 sae_x done vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; same as XMsnp1
XMsnn1 sae_n det vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=0.76u ps=7.36u     ; sets sae's rise, the one edge on the read path
XMsnn2 sae_n done vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; holds sae once rbl recovers
XMsaep sae sae_n vdda vdda sg13_lv_pmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=3.04u ps=17.32u     ; 16 tails and 16 latches, about 230 fF with the wire, under 100 ps at ss_cold
XMsaen sae sae_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; resets the amplifiers when act falls

* iso, as sae but also closed from act's rise to its fall in a write
* It opens when a write's act falls, so that precharge restores so and sob with the bitlines, and the
* next read finds the inputs already open on precharged lines.
XMinp1 iso_n det iso_x vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u     ; slow rise opens iso after the cycle
XMinp2 iso_x done iso_y vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.14p as=0.14p pd=1.28u ps=1.28u     ; same as XMinp1
XMinp3 iso_y wr vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; same as XMinp1
XMinp4 iso_y act vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.07p as=0.17p pd=0.78u ps=1.68u     ; small, a load on the sequencer's act
XMinn1 iso_n det vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; a third of XMsnn1 for a quarter of its load, so iso closes with sae
XMinn2 iso_n done vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; as XMsnn2
XMinn3 iso_n wr iso_w vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.07p pd=2.68u ps=0.78u     ; wr and act come long before wen
XMinn4 iso_w act vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.07p as=0.17p pd=0.78u ps=1.68u     ; small, a load on the sequencer's act
XMisop iso iso_n vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=0.76u ps=9.36u     ; 32 isolation gates and the wire, about 45 fF
XMison iso iso_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; opens the inputs when the cycle ends

* read-done latch, set by the detector and cleared by act's fall
* Once wlen drops, precharge restores rbl and det falls again, so only this latch keeps sae high
* and the wordline shut until act falls.
XMdl_a_p done_n act vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; clears at act's fall, small as a load on the sequencer's act
XMdl_s_p done_n det dl_x vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.21p pd=3.68u ps=1.78u     ; two in series, as the nMOS pair below
XMdl_d_p dl_x done vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.21p as=0.51p pd=1.78u ps=3.68u     ; same as XMdl_s_p
XMdl_a_n done_n act dl_y vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.084p pd=1.88u ps=0.88u     ; act is high long before the detector fires
XMdl_s_n dl_y det vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.168p as=0.408p pd=1.48u ps=3.08u     ; set
XMdl_d_n dl_y done vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.168p as=0.408p pd=1.48u ps=3.08u     ; hold
XMdonep done done_n vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     ; the sae and iso gates, the latch and access_ctrl
XMdonen done done_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; p/n current ratio 1
.ends sae_timer
