* sae_timer: dummy row select, replica bitline detector, read-done latch, row close and the sae and iso drivers
.subckt sae_timer act wlen wr pre_n rbl dsel_n done close_n sae iso vdda vss

* read enable
XMwrn wr_n wr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; one gate input
XMwrp wr_n wr vdda vdda sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u     ; p/n current ratio 1

* dummy row select, a copy of the decoder's final gate so that dwl rises and falls with the selected WL
XMds_c_p dsel_n close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; as the final gate
XMds_e_p dsel_n wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; as the final gate
XMds_r_p dsel_n wr_n vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; as the final gate
XMds_o_p dsel_n vdda vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; off, the third input's load
XMds_e_n dsel_n wlen ds_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; four in series as the final gate, wlen at the top
XMds_r_n ds_x wr_n ds_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMds_e_n
XMds_o_n ds_y vdda ds_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; always on, as the settled address input
XMds_c_n ds_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; as the final gate

* replica bitline detector
XMdetp det rbl vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=0.76u ps=9.36u     ; trips once rbl is a pMOS threshold below VDDA, then drives the sae, iso and close gates
XMdetn det rbl vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; long and weak, it only holds det low between reads

* sae, high from the detector's edge until act falls
XMsnp1 sae_n det sae_x vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=0.42p pd=6.68u ps=3.28u     ; two in series, wide so that sae falls fast once act has fallen
XMsnp2 sae_x done vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.42p as=1.02p pd=3.28u ps=6.68u     ; same as XMsnp1
XMsnn1 sae_n det vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; sets sae's rise, the one edge on the read path
XMsnn2 sae_n done vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; holds sae once rbl recovers
XMsaep sae sae_n vdda vdda sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.56p pd=1.52u ps=10.28u     ; 16 tails and the wire, about 50 fF, under 100 ps at ss_cold
XMsaen sae sae_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     ; resets the amplifiers before iso opens

* iso, closed from the detector's edge until sae is down, and in a write until the bitlines are restored
* sae holds iso_n low, so the inputs open only once the amplifiers have let go of so and sob. In a
* write, wr and pre_d hold it from precharge's end until about the time precharge takes to restore a
* written bitline, so so and sob never see it low, and they rejoin the bitlines with precharge on to
* absorb the isolation devices' kick.
XMpdp pre_dn pre_n vdda vdda sg13_lv_pmos w=0.3u l=1.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; long and weak, a pMOS like the precharge so that the hold tracks the restore
XMpdn pre_dn pre_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     ; the hold starts with pre_n's rise
XMpd2p pre_d pre_dn vdda vdda sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u     ; two iso_n gates
XMpd2n pre_d pre_dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; p/n current ratio 1
XMinp1 iso_n wr iso_x vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; either of wr and pre_d, in series with sae and det
XMinp4 iso_n pre_d iso_x vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMinp1
XMinp2 iso_x sae iso_y vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.42p as=0.42p pd=3.28u ps=3.28u     ; wide, the three in series open iso in about 0.1 ns
XMinp3 iso_y det vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.42p as=1.02p pd=3.28u ps=6.68u     ; same as XMinp2
XMinn1 iso_n det vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=0.76u ps=9.36u     ; closes iso ahead of sae
XMinn2 iso_n sae vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; holds iso while sae is high
XMinn3 iso_n wr iso_w vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u     ; pre_n rises long before wen
XMinn4 iso_w pre_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; same as XMinn3
XMisop iso iso_n vdda vdda sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.84p pd=1.52u ps=15.28u     ; 32 isolation gates and the wire, about 140 fF, a fast edge so that the inputs let go together
XMison iso iso_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     ; opens the inputs in about 0.1 ns

* row close, falling with the detector's edge and held by done
* It closes the read row and the dummy row through the final gates, two gates after the detector as
* iso is, instead of through done, access_ctrl and wlen.
XMclp1 close_n det close_x vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; two in series, close_n has until the next read to rise
XMclp2 close_x done vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMclp1
XMcln1 close_n det vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=0.76u ps=9.36u     ; 17 final gates and the wire, about 100 fF
XMcln2 close_n done vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; holds the rows shut once rbl recovers

* read-done latch, set by the detector and cleared by act's fall
* Once the rows close, precharge restores rbl and det falls again, so only this latch keeps sae high
* and the rows shut until act falls.
XMdl_a_p done_n act vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; clears at act's fall, small as a load on the sequencer's act
XMdl_s_p done_n det dl_x vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.21p pd=3.68u ps=1.78u     ; two in series, as the nMOS pair below
XMdl_d_p dl_x done vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.21p as=0.51p pd=1.78u ps=3.68u     ; same as XMdl_s_p
XMdl_a_n done_n act dl_y vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.084p pd=1.88u ps=0.88u     ; act is high long before the detector fires
XMdl_s_n dl_y det vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.168p as=0.408p pd=1.48u ps=3.08u     ; set
XMdl_d_n dl_y done vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.168p as=0.408p pd=1.48u ps=3.08u     ; hold
XMdonep done done_n vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     ; the sae and close gates, the latch and access_ctrl
XMdonen done done_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; p/n current ratio 1
.ends sae_timer
