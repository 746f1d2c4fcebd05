* replica_column: replica bitline with its replica cells on the dummy wordline pair
.subckt replica_column rbl dwl dwlb pre_n vddc vdda vss

* replica cells, their 0 node tied to hold a read on rbl
* Each is a whole TG8T cell with its 1 node tied to vddc, so its read current is a live cell's,
* the read bump on its 0 node included, and the far side reads onto a line tied to vddc.
xrep0_rbl vddc rep0 rbl dwl dwlb vddc vss tg8t_half
xrep0_far rep0 rep0_high vddc dwl dwlb vddc vss tg8t_half
xrep1_rbl vddc rep1 rbl dwl dwlb vddc vss tg8t_half
xrep1_far rep1 rep1_high vddc dwl dwlb vddc vss tg8t_half
xrep2_rbl vddc rep2 rbl dwl dwlb vddc vss tg8t_half
xrep2_far rep2 rep2_high vddc dwl dwlb vddc vss tg8t_half
xrep3_rbl vddc rep3 rbl dwl dwlb vddc vss tg8t_half
xrep3_far rep3 rep3_high vddc dwl dwlb vddc vss tg8t_half
xrep4_rbl vddc rep4 rbl dwl dwlb vddc vss tg8t_half
xrep4_far rep4 rep4_high vddc dwl dwlb vddc vss tg8t_half
xrep5_rbl vddc rep5 rbl dwl dwlb vddc vss tg8t_half
xrep5_far rep5 rep5_high vddc dwl dwlb vddc vss tg8t_half
xrep6_rbl vddc rep6 rbl dwl dwlb vddc vss tg8t_half
xrep6_far rep6 rep6_high vddc dwl dwlb vddc vss tg8t_half
xrep7_rbl vddc rep7 rbl dwl dwlb vddc vss tg8t_half
xrep7_far rep7 rep7_high vddc dwl dwlb vddc vss tg8t_half
xrep8_rbl vddc rep8 rbl dwl dwlb vddc vss tg8t_half
xrep8_far rep8 rep8_high vddc dwl dwlb vddc vss tg8t_half
xrep9_rbl vddc rep9 rbl dwl dwlb vddc vss tg8t_half
xrep9_far rep9 rep9_high vddc dwl dwlb vddc vss tg8t_half
xrep10_rbl vddc rep10 rbl dwl dwlb vddc vss tg8t_half
xrep10_far rep10 rep10_high vddc dwl dwlb vddc vss tg8t_half
xrep11_rbl vddc rep11 rbl dwl dwlb vddc vss tg8t_half
xrep11_far rep11 rep11_high vddc dwl dwlb vddc vss tg8t_half
xrep12_rbl vddc rep12 rbl dwl dwlb vddc vss tg8t_half
xrep12_far rep12 rep12_high vddc dwl dwlb vddc vss tg8t_half
xrep13_rbl vddc rep13 rbl dwl dwlb vddc vss tg8t_half
xrep13_far rep13 rep13_high vddc dwl dwlb vddc vss tg8t_half
xrep14_rbl vddc rep14 rbl dwl dwlb vddc vss tg8t_half
xrep14_far rep14 rep14_high vddc dwl dwlb vddc vss tg8t_half
xrep15_rbl vddc rep15 rbl dwl dwlb vddc vss tg8t_half
xrep15_far rep15 rep15_high vddc dwl dwlb vddc vss tg8t_half

* load cell, wordline pair off and its 1 node on rbl, so rbl carries a live bitline's 17 access junctions
xload0 vss vddc rbl vss vddc vddc vss tg8t_half

* precharge as a live column's, its other side on vdda
xpre rbl vdda pre_n vdda precharge

* the write driver's and the isolation device's junctions on a live bitline
XMwrite_load rbl vss write_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.14p pd=2.68u ps=1.28u     ; as the write driver's enable device
XMwrite_low write_mid vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.14p as=0.34p pd=1.28u ps=2.68u     ; as its data device
XMiso_load rbl vdda vdda vdda sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u     ; as the amplifier's isolation device

* wire, a live bitline's as the extraction of the drawn array gives it
XCwire_rbl rbl vss cparasitic c=20.5f
.ends replica_column
