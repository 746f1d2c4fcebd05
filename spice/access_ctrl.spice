* access_ctrl: precharge, wordline and write enables from act and the read-done latch
.subckt access_ctrl act wr done pre_n wlen wen vdda vss

* act buffers
XMact_n_p act_n act vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                 ; light load on the sequencer output cell
XMact_n_n act_n act vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u               ; p/n current ratio 1
XMact_b_p act_b act_n vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u               ; replica, wlen and wen gates
XMact_b_n act_b act_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u             ; p/n current ratio 1

* address path replica
* The decoder's address inverter and predecoder gate, with the same sizes and loads. The predecoder
* line driver has no copy, which takes about 0.2 ns off the access at ss_cold. The skew bench changes
* ra at act's edge and checks at every corner that wlen still rises after the predecoder lines settle.
XMrep1_p rep1 act_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                 ; as the address inverter
XMrep1_n rep1 act_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u               ; as the address inverter
XMrep2_a_p rep2 rep1 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u            ; as the predecoder gate
XMrep2_b_p rep2 vdda vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u            ; off, the unused input of that gate
XMrep2_a_n rep2 rep1 rep2_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u             ; as the predecoder gate, input at the top
XMrep2_b_n rep2_mid vdda vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u              ; always on, the lower input of that gate

* replica loads, the gates that the decoder's stages drive
XMload1_p vdda rep1 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u             ; second predecoder gate on an address complement
XMload1_n vss rep1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                    ; second predecoder gate on an address complement

* wlen, rising edge after the replica, falling edge with act or at the end of a read
XMdone_n_p done_n done vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u               ; one NAND input
XMdone_n_n done_n done vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u             ; p/n current ratio 1
XMwlen_a_p wlen_n act_b vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u           ; fast release of wlen
XMwlen_b_p wlen_n rep2 vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u            ; same as wlen_a_p
XMwlen_c_p wlen_n done_n vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u          ; same as wlen_a_p, ends the read at sense enable
XMwlen_a_n wlen_n rep2 wlen_mid vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=0.56p pd=8.68u ps=4.28u           ; three in series into the wlen driver
XMwlen_b_n wlen_mid act_b wlen_low vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.56p as=0.56p pd=4.28u ps=4.28u        ; same as wlen_a_n
XMwlen_c_n wlen_low done_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.56p as=1.36p pd=4.28u ps=8.68u            ; same as wlen_a_n, done_n settles before the replica
XMwlen_p wlen wlen_n vdda vdda sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=0.76u ps=11.36u              ; 16 final gates, about 65 fF with the wire
XMwlen_n wlen wlen_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u              ; wlen's fall closes only a write's row, since close_n closes a read's

* pre_n, rising edge with act, falling edge once the wordlines are off
* late_n falls with wlen and rises after wlen has fallen and passed four inverters, three of them long,
* which outlasts the path from wlen to a wordline, plus the wordline's fall time, so that precharge waits
* for the pair to close. It must fall at once when wlen rises: a read can set done before a plain chain
* of five has answered wlen's rise, and pre_n would then start to fall with the wordline still open.
XMlate1_p late1 wlen vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u              ; minimum load on wlen
XMlate1_n late1 wlen vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              ; p/n current ratio 1
XMlate2_p late2 late1 vdda vdda sg13_lv_pmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u              ; long channel for delay
XMlate2_n late2 late1 vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              ; long channel for delay
XMlate3_p late3 late2 vdda vdda sg13_lv_pmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; long channel for delay
XMlate3_n late3 late2 vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; long channel for delay
XMlate4_p late4 late3 vdda vdda sg13_lv_pmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; long channel for delay
XMlate4_n late4 late3 vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; long channel for delay
XMlate5_p late_n late4 late_x vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u     ; NOR with wlen, so late_n falls at once when wlen rises
XMlate5_w_p late_x wlen vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; same as late5_p
XMlate5_n late_n late4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; delayed copy of wlen
XMlate5_w_n late_n wlen vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     ; wlen itself, a small load on it
* Precharge waits for both act's fall and late_n, except after a read, where done lets it start
* while act is still high.
XMpre_a_p pre_n act_n pre_x vdda sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=0.76u ps=9.36u            ; two in series, precharge off at act's rise
XMpre_d_p pre_x done vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=0.76u ps=9.36u               ; same as pre_a_p
XMpre_b_p pre_n late_n vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u              ; 16 precharge blocks and the replica's, about 75 fF with the wire
XMpre_a_n pre_n late_n pre_mid vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=0.42p pd=6.68u ps=3.28u            ; two in series, precharge on within 0.2 ns
XMpre_b_n pre_mid act_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.42p as=1.02p pd=3.28u ps=6.68u               ; same as pre_a_n
XMpre_d_n pre_mid done vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.42p as=1.02p pd=3.28u ps=6.68u                ; same as pre_a_n

* wen, wlen and wr, so that no write driver pulls a bitline before the address has settled
* wen takes wlen through two more inverters. At ff_hot wlen rises only 0.29 ns after act, and a wr
* that falls 0.25 ns after act, later than the flow allows, would otherwise open wen for a moment at
* the start of the next read. A write has the whole high phase, so the delay costs nothing.
XMwen_d_p wen_d late1 vdda vdda sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u              ; long for delay, on late1 beside the precharge chain
XMwen_d_n wen_d late1 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u              ; same as wen_d_p
XMwen_a_p wen_n wen_d vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u             ; one driver load
XMwen_b_p wen_n wr vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u                ; same as wen_a_p
XMwen_a_n wen_n wen_d wen_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.28p pd=4.68u ps=2.28u             ; two in series into the wen driver
XMwen_b_n wen_mid wr vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.28p as=0.68p pd=2.28u ps=4.68u                  ; same as wen_a_n
XMwen_p wen wen_n vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u                 ; 32 write driver gates, about 80 fF with the wire
XMwen_n wen wen_n vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u                 ; p/n current ratio 1

* replica wires, as the decoder's
XCwire_rep1 rep1 vss cparasitic c=3f
.ends access_ctrl
