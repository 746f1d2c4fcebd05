* row_decoder: two 2-to-4 predecoders and 16 final gates with wlen and close_n
.subckt row_decoder ra0 ra1 ra2 ra3 wlen close_n sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 vdda vss

* address complements
XMra0_p ra0_n ra0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                   ; drives two predecoder gates
XMra0_n ra0_n ra0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u                 ; p/n current ratio 1
XMra1_p ra1_n ra1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; same as XMra0_p
XMra1_n ra1_n ra1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     ; same as XMra0_n
XMra2_p ra2_n ra2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; same as XMra0_p
XMra2_n ra2_n ra2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     ; same as XMra0_n
XMra3_p ra3_n ra3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; same as XMra0_p
XMra3_n ra3_n ra3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     ; same as XMra0_n

* predecoder a, ra1 and ra0
XMpa0_a_p pa_n0 ra0_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u           ; stacked pull-down sets the speed
XMpa0_b_p pa_n0 ra1_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u           ; same as the other input
XMpa0_a_n pa_n0 ra0_n pa_mid0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u             ; two in series, one inverter load
XMpa0_b_n pa_mid0 ra1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u               ; same as the other input
XMpa0_p pa0 pa_n0 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                   ; four final gates and the line wire
XMpa0_n pa0 pa_n0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u                 ; p/n current ratio 1
XMpa1_a_p pa_n1 ra0 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_a_p
XMpa1_b_p pa_n1 ra1_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_b_p
XMpa1_a_n pa_n1 ra0 pa_mid1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u     ; same as XMpa0_a_n
XMpa1_b_n pa_mid1 ra1_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; same as XMpa0_b_n
XMpa1_p pa1 pa_n1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; same as XMpa0_p
XMpa1_n pa1 pa_n1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMpa0_n
XMpa2_a_p pa_n2 ra0_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_a_p
XMpa2_b_p pa_n2 ra1 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_b_p
XMpa2_a_n pa_n2 ra0_n pa_mid2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u     ; same as XMpa0_a_n
XMpa2_b_n pa_mid2 ra1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; same as XMpa0_b_n
XMpa2_p pa2 pa_n2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; same as XMpa0_p
XMpa2_n pa2 pa_n2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMpa0_n
XMpa3_a_p pa_n3 ra0 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_a_p
XMpa3_b_p pa_n3 ra1 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_b_p
XMpa3_a_n pa_n3 ra0 pa_mid3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u     ; same as XMpa0_a_n
XMpa3_b_n pa_mid3 ra1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; same as XMpa0_b_n
XMpa3_p pa3 pa_n3 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; same as XMpa0_p
XMpa3_n pa3 pa_n3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMpa0_n

* predecoder b, ra3 and ra2
XMpb0_a_p pb_n0 ra2_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_a_p
XMpb0_b_p pb_n0 ra3_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_b_p
XMpb0_a_n pb_n0 ra2_n pb_mid0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u     ; same as XMpa0_a_n
XMpb0_b_n pb_mid0 ra3_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; same as XMpa0_b_n
XMpb0_p pb0 pb_n0 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; same as XMpa0_p
XMpb0_n pb0 pb_n0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMpa0_n
XMpb1_a_p pb_n1 ra2 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_a_p
XMpb1_b_p pb_n1 ra3_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_b_p
XMpb1_a_n pb_n1 ra2 pb_mid1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u     ; same as XMpa0_a_n
XMpb1_b_n pb_mid1 ra3_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; same as XMpa0_b_n
XMpb1_p pb1 pb_n1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; same as XMpa0_p
XMpb1_n pb1 pb_n1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMpa0_n
XMpb2_a_p pb_n2 ra2_n vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_a_p
XMpb2_b_p pb_n2 ra3 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_b_p
XMpb2_a_n pb_n2 ra2_n pb_mid2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u     ; same as XMpa0_a_n
XMpb2_b_n pb_mid2 ra3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; same as XMpa0_b_n
XMpb2_p pb2 pb_n2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; same as XMpa0_p
XMpb2_n pb2 pb_n2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMpa0_n
XMpb3_a_p pb_n3 ra2 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_a_p
XMpb3_b_p pb_n3 ra3 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; same as XMpa0_b_p
XMpb3_a_n pb_n3 ra2 pb_mid3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u     ; same as XMpa0_a_n
XMpb3_b_n pb_mid3 ra3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; same as XMpa0_b_n
XMpb3_p pb3 pb_n3 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; same as XMpa0_p
XMpb3_n pb3 pb_n3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMpa0_n

* final gates
* wlen sits at the top of each stack, since it arrives last and then finds the lower
* nodes already discharged.
XMrow0_c_p sel_n0 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u               ; closes the row from the detector's edge, ahead of wlen's fall
XMrow0_e_p sel_n0 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u          ; closes the row at the end of a write, where it has until precharge
XMrow0_a_p sel_n0 pa0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u           ; same as the wlen input
XMrow0_b_p sel_n0 pb0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u           ; same as the wlen input
XMrow0_e_n sel_n0 wlen row0_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u           ; four in series into the wl_driver's input inverter, 11.3 um of gate, 2 um each to hold the three-input gate's speed
XMrow0_a_n row0_x pa0 row0_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u            ; same as the wlen input
XMrow0_b_n row0_y pb0 row0_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u               ; same as the wlen input
XMrow0_c_n row0_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u                 ; at the foot, since close_n settles long before wlen rises
XMrow1_c_p sel_n1 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow1_e_p sel_n1 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow1_a_p sel_n1 pa1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow1_b_p sel_n1 pb0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow1_e_n sel_n1 wlen row1_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow1_a_n row1_x pa1 row1_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow1_b_n row1_y pb0 row1_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow1_c_n row1_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow2_c_p sel_n2 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow2_e_p sel_n2 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow2_a_p sel_n2 pa2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow2_b_p sel_n2 pb0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow2_e_n sel_n2 wlen row2_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow2_a_n row2_x pa2 row2_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow2_b_n row2_y pb0 row2_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow2_c_n row2_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow3_c_p sel_n3 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow3_e_p sel_n3 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow3_a_p sel_n3 pa3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow3_b_p sel_n3 pb0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow3_e_n sel_n3 wlen row3_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow3_a_n row3_x pa3 row3_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow3_b_n row3_y pb0 row3_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow3_c_n row3_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow4_c_p sel_n4 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow4_e_p sel_n4 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow4_a_p sel_n4 pa0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow4_b_p sel_n4 pb1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow4_e_n sel_n4 wlen row4_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow4_a_n row4_x pa0 row4_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow4_b_n row4_y pb1 row4_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow4_c_n row4_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow5_c_p sel_n5 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow5_e_p sel_n5 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow5_a_p sel_n5 pa1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow5_b_p sel_n5 pb1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow5_e_n sel_n5 wlen row5_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow5_a_n row5_x pa1 row5_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow5_b_n row5_y pb1 row5_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow5_c_n row5_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow6_c_p sel_n6 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow6_e_p sel_n6 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow6_a_p sel_n6 pa2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow6_b_p sel_n6 pb1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow6_e_n sel_n6 wlen row6_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow6_a_n row6_x pa2 row6_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow6_b_n row6_y pb1 row6_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow6_c_n row6_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow7_c_p sel_n7 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow7_e_p sel_n7 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow7_a_p sel_n7 pa3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow7_b_p sel_n7 pb1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow7_e_n sel_n7 wlen row7_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow7_a_n row7_x pa3 row7_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow7_b_n row7_y pb1 row7_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow7_c_n row7_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow8_c_p sel_n8 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow8_e_p sel_n8 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow8_a_p sel_n8 pa0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow8_b_p sel_n8 pb2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow8_e_n sel_n8 wlen row8_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow8_a_n row8_x pa0 row8_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow8_b_n row8_y pb2 row8_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow8_c_n row8_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow9_c_p sel_n9 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow9_e_p sel_n9 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow9_a_p sel_n9 pa1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow9_b_p sel_n9 pb2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow9_e_n sel_n9 wlen row9_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow9_a_n row9_x pa1 row9_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow9_b_n row9_y pb2 row9_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow9_c_n row9_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow10_c_p sel_n10 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow10_e_p sel_n10 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow10_a_p sel_n10 pa2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow10_b_p sel_n10 pb2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow10_e_n sel_n10 wlen row10_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow10_a_n row10_x pa2 row10_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow10_b_n row10_y pb2 row10_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow10_c_n row10_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow11_c_p sel_n11 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow11_e_p sel_n11 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow11_a_p sel_n11 pa3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow11_b_p sel_n11 pb2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow11_e_n sel_n11 wlen row11_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow11_a_n row11_x pa3 row11_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow11_b_n row11_y pb2 row11_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow11_c_n row11_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow12_c_p sel_n12 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow12_e_p sel_n12 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow12_a_p sel_n12 pa0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow12_b_p sel_n12 pb3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow12_e_n sel_n12 wlen row12_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow12_a_n row12_x pa0 row12_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow12_b_n row12_y pb3 row12_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow12_c_n row12_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow13_c_p sel_n13 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow13_e_p sel_n13 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow13_a_p sel_n13 pa1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow13_b_p sel_n13 pb3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow13_e_n sel_n13 wlen row13_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow13_a_n row13_x pa1 row13_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow13_b_n row13_y pb3 row13_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow13_c_n row13_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow14_c_p sel_n14 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow14_e_p sel_n14 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow14_a_p sel_n14 pa2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow14_b_p sel_n14 pb3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow14_e_n sel_n14 wlen row14_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow14_a_n row14_x pa2 row14_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow14_b_n row14_y pb3 row14_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow14_c_n row14_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n
XMrow15_c_p sel_n15 close_n vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     ; same as XMrow0_c_p
XMrow15_e_p sel_n15 wlen vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_e_p
XMrow15_a_p sel_n15 pa3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_a_p
XMrow15_b_p sel_n15 pb3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; same as XMrow0_b_p
XMrow15_e_n sel_n15 wlen row15_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u     ; same as XMrow0_e_n
XMrow15_a_n row15_x pa3 row15_y vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_a_n
XMrow15_b_n row15_y pb3 row15_z vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.28p pd=2.28u ps=2.28u     ; same as XMrow0_b_n
XMrow15_c_n row15_z close_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u     ; same as XMrow0_c_n

* wire loads, the kit's parasitic capacitor so that they follow the cap corner
XCwire_ra0_n ra0_n vss cparasitic c=3f
XCwire_ra1_n ra1_n vss cparasitic c=3f
XCwire_ra2_n ra2_n vss cparasitic c=3f
XCwire_ra3_n ra3_n vss cparasitic c=3f
XCwire_pa0 pa0 vss cparasitic c=8f
XCwire_pa1 pa1 vss cparasitic c=8f
XCwire_pa2 pa2 vss cparasitic c=8f
XCwire_pa3 pa3 vss cparasitic c=8f
XCwire_pb0 pb0 vss cparasitic c=8f
XCwire_pb1 pb1 vss cparasitic c=8f
XCwire_pb2 pb2 vss cparasitic c=8f
XCwire_pb3 pb3 vss cparasitic c=8f
.ends row_decoder
