Wordline pair skewed by the decoder's slow edge
===============================================

In the whole macro, WL crossed 50% well after WLB at ss_cold and sf_cold, and its edges were slower
than the project's 100 ps. No bit was read or written wrong, but for the first half of every WL edge
the cell was open through its pMOS devices alone. wl_skew had passed at every corner, since it drove
one wl_driver's sel_n from an 80 ps ramp through 400 ohm.

Once wl_skew drove the pair through the core from act, into the extracted array, it showed the fault
(``signoff sim signoff/poisebank.toml wl_skew`` at the five corners on revision f3c8fb6, extracted
array with the schematic periphery):

.. list-table::
   :header-rows: 1

   * - corner
     - rising, WL after WLB
     - falling after a write
     - slowest edge
   * - tt
     - 11.9 ps
     - 10.0 ps
     - 147 ps (WL's fall after a write)
   * - ss_cold
     - 35.6 ps
     - 55.7 ps
     - 188 ps (WL's fall after a write)
   * - sf_cold
     - 45.8 ps
     - 12.7 ps
     - 170 ps (WL's rise)
   * - fs_hot
     - 0.5 ps
     - -22.1 ps
     - 149 ps (WL's fall after a write)
   * - ff_hot
     - 2.1 ps
     - -16.6 ps
     - 120 ps (dwl's rise)

The dummy row, driven the same way from sae_timer's copy of the final gate, crossed 44.0 ps apart at
sf_cold.

Cause
-----

The decoder's final gate pulls sel_n down through four 2 um nMOS in series. wl_driver hung its sel
inverter (11.3 um of gate) on sel_n, and through the always-on pass gate the WL inverter's gates
(21.8 um) as well, so sel_n fell from 90 to 10% in 410 to 660 ps in an earlier cut of the bench (act
high for 4 ns, a 25 ps largest step, extracted array). The sel inverter, whose pMOS is 2.4 times its nMOS, tripped
early on that slow edge, while wl_in followed sel_n through the pass gate and held XMwl_p and XMwl_n
in contention, so WLB fell first and WL rose slowly. At the end of a write sel_n rose through the
1.2 um wlen pMOS alone, in 360 to 720 ps, with the same imbalance on the falling edges.

Fix
---

The sel inverter is now the only load on sel_n, and the pass gate moved to the WLB side. sel drives
the pass gate and WLB's inverter on one path, and a second inverter of the sel inverter's size and
WL's inverter on the other, so both lines switch from the one sharp edge of sel. The rows then held
at every corner (``signoff sim signoff/poisebank.toml wl_skew`` at the five corners on revision
b0038d5, extracted array with the schematic periphery):

.. list-table::
   :header-rows: 1

   * - corner
     - worst skew
     - slowest edge
   * - tt
     - 3.2 ps (dummy row, rising)
     - 62.7 ps (WLB's fall, dummy row)
   * - ss_cold
     - 11.7 ps (dummy row, rising)
     - 81.0 ps (WLB's fall, dummy row)
   * - sf_cold
     - 6.7 ps (dummy row, falling)
     - 71.1 ps (WLB's fall, dummy row)
   * - fs_hot
     - 6.1 ps (row 15, rising)
     - 61.9 ps (WLB's fall, dummy row)
   * - ff_hot
     - 5.0 ps (row 15, rising)
     - 52.9 ps (WLB's fall, dummy row)

The balance rests on the WL path's first inverter matching the sel inverter. Hand runs of the earlier
cut of the bench with that inverter at 6/2.5 um and at 4/2 um put WL 8 to 25 ps and 21 to 54 ps after
WLB.

The faster select moved other figures (``signoff sim`` on revision b0038d5 of critical_path and power
on the extracted array and of decoder_path, skew and sense on the schematic, against the clean-clone
run of revision a3a9fbb). wlen to sel_n is 65 to
127 ps in decoder_path, and wlen to WL at ss_cold fell from 0.54 to 0.38 ns, so read access at
ss_cold fell from 2.715 to 2.534 ns. read_close is 286 ps at worst, precharge_off_before_wordline fell
from 237 to 200 ps at ff_hot, and skew_late_wr_bitline stayed at -11.9 mV at ff_hot. The sense
bench's column read without mismatch splits 3 to 5% less than on revision 345bd4c (122.7 against
126.9 mV at tt, 101.8 against 107.5 mV at sf_cold, schematic), because the bitlines have less time:
wordline to sae fell from 0.30 to 0.27 ns at ss_cold, -40 C, in critical_path's stage figures
(extracted array). Power at tt rose from 152.9 to 158.2 uW. The
meters put 0.11 pJ more into each wl_driver that switches, since its second inverter now charges the
WL inverter's gates that sel_n charged before, and 0.06 to 0.08 pJ less into row_decoder and
sae_timer.

The bench's own miss
--------------------

The first whole run with this bench (the clean-clone run of revision 434e2fe) did not catch the
wordline fault. Its 0.84 um WLB pull-down lets WLB fall through 50% but not to 10% of VDDA before the
read's row closes, and the post stopped with that error, so wordline_pair_skew gave no value where it
had to fail. The post now takes the skews from the 50% crossings alone and leaves out the 10 to 90%
time of an edge that stops short of its rail, with wl_slew_ps, saying so on stderr. In the run of
revision 4c382db the fault gave 113.7 to 231.5 ps of skew and was caught.
