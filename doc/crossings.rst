Crossings of the ranges
=======================

The five sign-off corners put the slow processes at 1.08 V and -40 C and the fast ones at 1.32 V and
85 C. Before those corners count as closed, each block's shortest bench was run once, nominal and
without mismatch, at the crossings that the ranges also allow. The corners are in
signoff/crossings/crossings.toml, which adds them to the sign-off configuration, and the runs are
``make crossings`` (outside CI). Every figure below is from the schematic, except that leakage and
critical_path simulate the extracted array.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - VDDA
     - temperature
     - passives
   * - ss_hot_low
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - fs_hot_low
     - fs
     - 1.08 V
     - 85 C
     - bcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - sf_hot
     - sf
     - 1.08 V
     - 85 C
     - wcs
   * - fs_cold
     - fs
     - 1.32 V
     - -40 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

What failed, and what was mended
--------------------------------

The first pass (``signoff sim signoff/crossings/crossings.toml ... --samples 0``) missed one row.
wordline_far_slew gave 102.3 ps at ss_hot_low against its 100 ps, with the wordline driver as it was
first resized for the drawn row. Slow MOS at 85 C and 1.08 V is slower than ss_cold for the pMOS
pull-up of WL. The driver was resized again, and the larger sel_n load then made precharge turn on
14 ps before the wordline pair had closed at ss_cold, so the precharge delay chain got one more long
stage (doc/failures/wordline_slew_drawn_row.rst). Both benches were then run again at the five
corners and the eight crossings, and every row holds at all thirteen. The rows stay as they are, at
the five sign-off corners; the crossing figures are recorded here.

Cell
----

.. list-table::
   :header-rows: 1

   * - corner
     - read SNM (mV)
     - hold SNM (mV)
     - write margin (mV)
     - SINM (uA)
     - WTI (uA)
     - I_READ (uA)
     - I_READ error
   * - ss_hot_low
     - 207.6
     - 440.9
     - 628.7
     - 41.2
     - -6.50
     - 32.6
     - 0.002%
   * - ff_hot_low
     - 138.8
     - 374.4
     - 692.1
     - 45.1
     - -8.49
     - 53.1
     - 0.087%
   * - fs_hot_low
     - 156.1
     - 385.3
     - 676.1
     - 46.3
     - -6.88
     - 46.6
     - 0.031%
   * - ss_cold_high
     - 250.8
     - 555.6
     - 774.2
     - 82.0
     - -16.58
     - 70.3
     - 0.001%
   * - sf_hot
     - 189.6
     - 425.3
     - 628.7
     - 43.0
     - -8.41
     - 38.1
     - 0.004%
   * - fs_cold
     - 207.3
     - 502.4
     - 785.7
     - 94.0
     - -17.56
     - 92.2
     - 0.001%
   * - ss_cold_bcs
     - 227.8
     - 487.4
     - 730.9
     - 44.8
     - -8.37
     - 34.8
     - 0.002%
   * - ff_hot_wcs
     - 139.9
     - 423.9
     - 870.8
     - 57.5
     - -12.76
     - 86.8
     - 0.141%

Hold SNM here is at the crossing's own VDDA, not at the stretch row's 0.8 V. The nominal read SNM
is lowest at ff_hot_low (138.8 mV), where the mismatch rows at ff_hot, 85 C give the thinnest margin
of the locked limit (89.4 mV, mean minus 3 sigma).

Array leakage
-------------

.. list-table::
   :header-rows: 1

   * - corner
     - array (uA)
     - ring share (uA)
   * - ss_hot_low
     - 0.0054
     - 0.0009
   * - ff_hot_low
     - 0.404
     - 0.053
   * - fs_hot_low
     - 0.122
     - 0.017
   * - ss_cold_high
     - 0.0012
     - 0.0002
   * - sf_hot
     - 0.045
     - 0.006
   * - fs_cold
     - 0.0052
     - 0.0011
   * - ss_cold_bcs
     - 0.0004
     - 0.0001
   * - ff_hot_wcs
     - 0.457
     - 0.062

ff_hot_wcs equals ff_hot, since the passives do not bear on a leakage with no resistor in it.

Decoder, wordline and sense
---------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - wlen to sel_n (ps)
     - precharge off before WL (ps)
     - WL off before precharge (ps)
     - WL/WLB skew (ps)
     - far-end slew (ps)
     - split at sae (mV)
   * - ss_hot_low
     - 289
     - 792
     - 336
     - 12.2
     - 94.5
     - 510
   * - ff_hot_low
     - 227
     - 512
     - 323
     - 14.2
     - 67.6
     - 498
   * - fs_hot_low
     - 229
     - 612
     - 312
     - 13.9
     - 80.1
     - 614
   * - ss_cold_high
     - 170
     - 464
     - 161
     - 6.2
     - 65.6
     - 638
   * - sf_hot
     - 281
     - 650
     - 354
     - 13.9
     - 80.1
     - 425
   * - fs_cold
     - 145
     - 385
     - 148
     - 7.6
     - 57.8
     - 712
   * - ss_cold_bcs
     - 277
     - 849
     - 164
     - 5.3
     - 83.6
     - 451
   * - ff_hot_wcs
     - 169
     - 346
     - 268
     - 13.4
     - 59.0
     - 628

The split is the nominal column's; against an offset sigma of about 9 mV the narrowest, 425 mV at
sf_hot, is 47 sigma.

Critical path
-------------

critical_path runs both temperature ends at each corner, since its row does (``at`` temperatures
replace the corner's own), so ss_hot_low gives the same runs as ss_cold at 1.08 V. The access time of
the worst of the 32 Q edges, on the extracted array:

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C (ns)
     - 85 C (ns)
   * - ss_hot_low (ss, 1.08 V, wcs)
     - 3.432
     - 3.541
   * - ff_hot_low (ff, 1.08 V, bcs)
     - 2.115
     - 2.203
   * - fs_hot_low (fs, 1.08 V, bcs)
     - 2.737
     - 2.828
   * - ss_cold_high (ss, 1.32 V, wcs)
     - 2.090
     - 2.343
   * - sf_hot (sf, 1.08 V, wcs)
     - 2.705
     - 2.764
   * - fs_cold (fs, 1.32 V, bcs)
     - 1.753
     - 1.957
   * - ss_cold_bcs (ss, 1.08 V, bcs)
     - 3.372
     - 3.468
   * - ff_hot_wcs (ff, 1.32 V, wcs)
     - 1.474
     - 1.633

Every run resolved its 256 cells, found all 32 Q edges and held Q through the write. In the first
pass one did not finish: at ff, 1.08 V and 85 C ngspice stopped 1.95 ns into the first read with a
time step too small (``trouble with node "clk"``), while the 16 sense amplifiers were regenerating
and the 16 capture flops' inputs were about to switch together on the macro's CLK net. Run by hand
from the same deck, it went through with the capture flops removed, with a 50 ohm clock source, and
with the capture flops on a clock net of their own. The benches now clock the capture flops through a
source resistor of their own, as a downstream flop is clocked from its own buffer, and the crossing
was run again (``signoff sim signoff/crossings/crossings.toml critical_path --corner ff_hot_low
--samples 0``): 2.115 ns at -40 C and 2.203 ns at 85 C, all 32 edges, Q held through the write. The
figures of the other corners above are from before that change, which moves the CLK edge at the
macro's pin by a few picoseconds.

Read path timed by a replica bitline
------------------------------------

The replica-timed read path changed every block on the read path, so its benches were run again at
the eight crossings on the tree of revision 017fb94 (``signoff sim signoff/crossings/crossings.toml
decoder_path wl_skew sense critical_path skew --corner`` and the eight crossings ``--samples 0 -j 6``).
The cell benches, whose circuits did not change, were not run again. critical_path runs at both
temperature ends of each crossing, as at the sign-off corners. Every row of those benches held at all
eight, except skew_late_wr_bitline, which stands in signoff/pending: -9.6 mV at ff_hot_wcs against
-5 mV, with the same cause as at ff_hot (doc/failures/late_wr_bitline.rst).

.. list-table::
   :header-rows: 1

   * - crossing
     - access at -40 / 85 C (ns)
     - sae edge at 85 C (ps)
     - solid-word split at the amplifier, 85 C (mV)
     - sense split, nominal (mV)
     - address margin (ps)
   * - ss_hot_low
     - 2.759 / 2.740
     - 77.9
     - 86.7
     - 81.1
     - 257
   * - ff_hot_low
     - 1.735 / 1.733
     - 55.4
     - 80.4
     - 83.7
     - 165
   * - fs_hot_low
     - 2.174 / 2.165
     - 68.6
     - 81.0
     - 86.1
     - 213
   * - ss_cold_high
     - 1.617 / 1.757
     - 55.8
     - 98.8
     - 98.1
     - 153
   * - sf_hot
     - 2.208 / 2.177
     - 63.2
     - 84.8
     - 79.1
     - 188
   * - fs_cold
     - 1.354 / 1.461
     - 51.8
     - 90.7
     - 103.5
     - 134
   * - ss_cold_bcs
     - 2.710 / 2.696
     - 76.8
     - 82.2
     - 90.3
     - 269
   * - ff_hot_wcs
     - 1.151 / 1.237
     - 43.1
     - 89.2
     - 89.8
     - 112

The solid-word split is the smaller of column 15 in the read of solid ones and column 0 in the read
of solid zeros, at the amplifier inputs where iso closes. The sense split is the sense bench's column
read without mismatch. Every critical_path run saw one rising edge each of wlen, dwl, sae and the
selected wordline a read and no precharge overlap, and wl_skew gave at most 9.0 ps of pair skew and
85.7 ps of far-end slew.

Read ended at sense enable
--------------------------

Ending the read at sense enable changed sae_timer, the final gates, the amplifier, the output latch
and the replica column, so the same benches were run again at the eight crossings on revision cb272bf
(``signoff sim signoff/crossings/crossings.toml decoder_path wl_skew sense critical_path skew`` at the
eight crossings, ``--samples 0 -j 7``). The cell benches were not run again. Every row of those
benches held at all eight, the new rows of the read's end included, except skew_late_wr_bitline,
which stands in signoff/pending: -9.54 mV at ff_hot_wcs and -7.76 mV at fs_cold against -5 mV, with
the same cause as at ff_hot (doc/failures/late_wr_bitline.rst).

.. list-table::
   :header-rows: 1

   * - crossing
     - access at -40 / 85 C (ns)
     - iso after sae, least (ps)
     - close, greatest (ps)
     - input share, least
     - sense split and share, nominal
     - address margin (ps)
   * - ss_hot_low
     - 2.715 / 2.710
     - 357
     - 316
     - 0.862
     - 107.0 mV, 0.875
     - 229
   * - ff_hot_low
     - 1.701 / 1.717
     - 208
     - 184
     - 0.852
     - 115.5 mV, 0.862
     - 143
   * - fs_hot_low
     - 2.146 / 2.156
     - 283
     - 255
     - 0.837
     - 122.7 mV, 0.848
     - 180
   * - ss_cold_high
     - 1.598 / 1.745
     - 209
     - 195
     - 0.853
     - 132.2 mV, 0.867
     - 136
   * - sf_hot
     - 2.158 / 2.154
     - 249
     - 233
     - 0.876
     - 103.3 mV, 0.884
     - 163
   * - fs_cold
     - 1.340 / 1.457
     - 180
     - 160
     - 0.829
     - 149.1 mV, 0.842
     - 112
   * - ss_cold_bcs
     - 2.659 / 2.668
     - 353
     - 315
     - 0.859
     - 115.9 mV, 0.875
     - 240
   * - ff_hot_wcs
     - 1.137 / 1.234
     - 138
     - 125
     - 0.848
     - 129.0 mV, 0.856
     - 95

The figures of critical_path are the worst of both temperature ends, the sense split is the column
read without mismatch, at iso's 50% rise, and its share is taken where iso starts to close. Against
an offset sigma of about 9.5 mV the sense splits are 10.9 to 15.7 sigmas. decoder_path and wl_skew
held at every crossing, with at most 9.0 ps of pair skew and 85.7 ps of far-end slew, and
precharge turned on 199 ps or more after the wordline pair had closed (fs_cold).

Wordline pair from the decoder
------------------------------

wl_skew now drives the wordline pairs through the core from act, into the extracted array, and
wl_driver takes sel_n on one inverter (doc/failures/wordline_pair_from_decoder.rst). Its bench and
decoder_path (on the schematic; wl_skew holds the extracted array) were run again at the eight
crossings on revision b0038d5 (``signoff sim
signoff/crossings/crossings.toml decoder_path wl_skew`` at the eight crossings, ``--samples 0 -j 7``).
Every row of both held at all eight.

.. list-table::
   :header-rows: 1

   * - crossing
     - pair skew, ps
     - slowest edge, ps
     - precharge off before the pair, ps
     - precharge on after the pair, ps
   * - ss_hot_low
     - 6.6
     - 92.0
     - 454
     - 653
   * - ff_hot_low
     - 4.9
     - 69.2
     - 300
     - 506
   * - fs_hot_low
     - 3.6
     - 82.9
     - 355
     - 574
   * - ss_cold_high
     - 4.2
     - 55.7
     - 263
     - 357
   * - sf_hot
     - 5.5
     - 78.7
     - 377
     - 575
   * - fs_cold
     - 2.4
     - 51.0
     - 222
     - 318
   * - ss_cold_bcs
     - 11.7
     - 80.9
     - 501
     - 493
   * - ff_hot_wcs
     - 5.0
     - 53.2
     - 192
     - 402

The slowest edge is the dummy row's WLB fall at every crossing, since that line carries the replica
cells as well as the ring's. The figures above this section from wl_skew are those of its earlier
deck, which drove one wl_driver from an ideal ramp into a schematic row.
