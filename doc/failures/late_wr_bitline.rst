Bitline dip in a read after a late write
========================================

skew_late_wr_bitline compares the lowest level of the high bitline before sae in a read that follows
a write, with wr falling 0.25 ns after act's rise, against a read of the same cell alone. Its limit is
-5 mV, as for the row with wr at act's edge. Before the read was ended at sense enable,
``signoff sim signoff/poisebank.toml skew`` gave:

.. list-table::
   :header-rows: 1

   * - attempt
     - design
     - late_wr_bitline_mv
   * - 1
     - iso closed by wr for the whole write cycle
     - -8.6 (fs_hot) to -13.6 (ff_hot), missed at every corner
   * - 2
     - iso closed by wr and act, so it opens when a write's act falls (whole run of revision a05c4b2)
     - -12.2 at ff_hot, -0.65 to +0.01 at the other corners
   * - 3
     - wen takes wlen through two more inverters
     - -12.3 at ff_hot

The cause below comes from the same bench at revision ca4e123 on the schematic, run with
``--corner ff_hot``, ``--corner tt`` and ``--corner fs_hot`` and with the control nets, so and sob
also saved. They gave -12.3 mV at ff_hot, -1.40 mV at fs_hot and -0.31 mV at tt, and ss_cold and
sf_cold were not rerun. This note first gave the amplifier inputs sharing charge after iso opened late
as the cause, which those runs refute. Times are from act's rise, every edge is taken at 50% of VDDA, and bl is the line
that the read keeps high.

Cause
-----

No write driver acts, since wen peaks at 0.0005 of VDDA in the read. The dip comes from the dummy
row, which the late wr holds back. dsel_n is a NAND of wlen and wr_n, and at ff_hot wr_n rises at
296 ps, only 31 ps after wlen. dsel_n therefore falls 40 ps later than in the lone read, and dwl and
sae follow 39 ps late, while the selected wordline rises on time. The late read runs 171 ps from its
wordline to sae against 129 ps, the low line falls further, and the split at sae grows. The high
line droops in every read while the low line falls (20 mV in the lone read's first 110 ps after the
wordline), and in the late read it simply droops for 42 ps longer.

.. list-table:: Edges at ff_hot, ps after act's rise
   :header-rows: 1

   * - edge
     - read after the late write
     - read alone
   * - pre_n rises
     - 110
     - 110
   * - iso closes on act and the late wr
     - 150
     -
   * - wlen rises
     - 264
     - 266
   * - wr_n rises
     - 296
     -
   * - dsel_n falls
     - 470
     - 430
   * - iso opens
     - 499
     -
   * - wl15 rises
     - 517
     - 519
   * - dwl rises
     - 560
     - 520
   * - iso closes on the detector
     - 685
     - 649
   * - sae rises
     - 687
     - 648

The early close of iso does happen, but it lifts the high line instead of lowering it. iso's rising
gate couples into both sides of the isolation pMOS, and by wlen's rise so and sob sit at 1.378 V,
above the bitlines at 1.359 and 1.362 V, which are themselves 18 mV above the lone read's. When iso
opens, so and sob are within 3 mV of the bitlines, so little charge moves. The high line is still
10 mV above the lone read's when the wordline rises, and the excess drains through the open cell
within about 60 ps.

.. list-table:: High bitline at ff_hot
   :header-rows: 1

   * - moment
     - read after the late write (V)
     - read alone (V)
     - difference (mV)
   * - wlen's rise, 264 ps
     - 1.3591
     - 1.3413
     - +17.8
   * - iso's opening, 499 ps
     - 1.3555
     - 1.3434
     - +12.1
   * - the wordline's rise in each read
     - 1.3482
     - 1.3382
     - +10.1
   * - 80 ps after the wordline
     - 1.3257
     - 1.3248
     - +0.9
   * - iso's close on the detector in each read
     - 1.3096
     - 1.3230
     - -13.4
   * - sae's rise in each read
     - 1.3102
     - 1.3228
     - -12.6
   * - lowest before sae (668 and 629 ps)
     - 1.3057
     - 1.3179
     - -12.3

The split at sae is 328.0 mV after the late write against 253.1 mV alone, and so and sob are 178 mV
apart against 122 mV.

Two hand runs at ff_hot separate the two effects. Each is a copy of that run's late deck in which
sae_timer takes wr on two inputs, one for the inverter that feeds the dummy row select and one for
iso's gates, and one of the two falls at act's edge as in the run without the late wr.

.. list-table::
   :header-rows: 1

   * - late wr on
     - late_wr_bitline_mv
     - split at sae (mV)
     - sae (ps)
   * - both, as in the bench
     - -12.3
     - 328.0
     - 687
   * - iso only
     - +1.7
     - 258.1
     - 645
   * - the dummy row select only
     - -13.0
     - 324.7
     - 687

With iso closed and opened late but the dummy row on time, the figure is met. At tt the late wr
closes iso from 202 to 533 ps and lifts so and sob to 1.251 V, but wr_n rises at 310 ps, 49 ps before
wlen, so dsel_n and sae are within 2 ps of the lone read's. At fs_hot wr_n rises only 8 ps before
wlen, dsel_n falls 11 ps late and sae 10 ps late, and the split is 320 mV against 291 mV, which gives
the -1.40 mV there.

Status
------

The dip is benign. The row takes the lowest absolute level of the high line before sae, so a read
that lasts longer scores lower although nothing pulls the bitline and the split grows. From 60 to
100 ps after the wordline the two high lines agree within 2 mV at ff_hot, and the late one falls
below the lone read's only once the lone read has fired sae. The figure therefore measures the delay
of sae in a read after a late write, not a write driver's pull, which skew_late_wr_wen_quiet and
skew_late_wr_split judge at every corner. The late wr cannot be taken off the dummy row select, since
a dummy row that fired in a write would set the read-done latch and end the write. The routed
sequencer keeps wr at least 0.089 ns ahead of act.

Closing iso on wlen and wr instead of act and wr would still have closed it before wen, which rises
278 ps after wlen at ff_hot and 360 ps after it at tt. In a hand run with iso's two act gates moved to
wlen, iso closed 131 ps (ff_hot) and 155 ps (tt) before wen in the write and stayed open at the start
of the late read, and the figure was still -13.2 mV at ff_hot (-0.47 mV at tt).

The reworked read path holds iso in a write by wr and a delayed copy of pre_n instead of act, and
opens it in the write's low phase (doc/failures/write_isolation_into_read.rst), so in the late read
iso no longer closes at the start of the read. ``signoff sim signoff/poisebank.toml skew`` at the five
corners on revision cb272bf gave skew_late_wr_bitline -11.96 mV at ff_hot, -4.15 mV at fs_hot and
-0.75 mV or better elsewhere, and the split at sae in the late read is 2 to 101 mV larger than in a
lone read (skew_late_wr_split met). A hand run of its late deck at ff_hot with the control nets saved
gives the same cause: wr_n rises 298 ps after act, 43 ps after wlen, dsel_n falls 59 ps later than in
the lone read (472 against 413 ps), sae rises 59 ps later (689 against 630 ps), the split at sae is
315.7 mV against 215.2 mV, and the lowest high bitline before sae is 1.3045 V against 1.3165 V. The
row stays in signoff/pending with -11.96 mV at ff_hot.
