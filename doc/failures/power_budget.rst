Power over the design's 120 uW
==============================

The read that ends at sense enable was planned to bring the average power at tt from 139 uW to about
120 uW (2.4 pJ a cycle), by cutting the read's precharge from a full swing and the latches' crowbar in
writes. ``signoff sim signoff/poisebank.toml power --corner tt`` on the working tree gave instead:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - average power
     - lowest bitline in a read
   * - 1
     - read-done latch set by sae drops wlen, precharge starts while act is high
     - 162.6 uW
     - 24 mV
   * - 2
     - latch set by the detector, a stronger wlen driver and 2.4 um wlen pMOS in the final gates, so
       the wordline closes 0.44 ns after sae at tt instead of 0.70 ns (column read)
     - 175.1 uW
     - 167 mV
   * - 3
     - iso also opens at a write's act fall, and late_n falls at once with wlen (both needed for
       function, see the design review), with sae's driver nMOS cut to 2 um
     - 184.3 uW
     - 171 mV

Cause
-----

The control of a replica-timed read costs more than the bitline swing it saves. The column read at tt,
with each block on a supply of its own, spends per read 0.75 pJ in sae_timer (sae alone swings about
230 fF, the 16 tails and latch gates), 0.44 pJ in access_ctrl, 0.29 pJ in the dummy row's wl_driver
and 0.27 pJ in the selected row's, before any bitline. A write pays about 0.2 pJ more than before,
because so and sob now follow the written bitlines once iso opens at act's fall and are restored with
them. Attempt 2 saved precharge charge but added drive on wlen, which swings about 90 fF twice a cycle.
A smaller tail and latch gate on sae (1.5 um and 0.6 um) saved 0.15 pJ a read in the column read and
cost 45 ps from sae to Q at ss_cold, which the 2.8 ns access budget cannot spare.

Status
------

average_power_budget stands in signoff/pending with the figure of the last whole run, 185.4 uW in
the clean-clone run of revision 017fb94. Halving the
read's control energy would take a smaller sae load (a per-half-word sae buffer) and a dummy row that
is not a full wordline, which are changes to the drawn periphery.
