Bitline dip in a read after a late write
========================================

skew_late_wr_bitline compares the lowest level of the high bitline before sae in a read that follows
a write, with wr falling 0.25 ns after act's rise, against a read of the same cell alone. Its limit is
-5 mV, as for the row with wr at act's edge. ``signoff sim signoff/poisebank.toml skew`` gave:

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

Cause
-----

No write driver acts. wen peaks at 0.0005 of VDDA in that read at ff_hot. At ff_hot wlen rises
0.29 ns after act, and the late wr is still high at the read's start, so iso is closed for the
first 0.3 ns of the read while pre_n's rise kicks both bitlines up by about 40 mV. The amplifier's
inputs stay behind, and when iso opens they share charge with the bitlines, which leaves the high
bitline lower than in a read alone. The late wr also delays the dummy row's select, so that read's
split at sae is 75 mV larger than the lone read's, not smaller.

Status
------

The row stays in signoff/pending with -12.3 mV at ff_hot. Two rows of the same run judge the hazard
itself at every corner: skew_late_wr_wen_quiet (wen's peak in the read, at most 0.1 of VDDA) and
skew_late_wr_split (the split at sae lost against a lone read, at most 5 mV). Closing iso on a
signal that rises after the late wr has fallen would have to come after wen, which the amplifiers'
write isolation forbids.
