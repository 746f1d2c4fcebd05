Time step too small after a reset at sf_cold
============================================

Once the wordline driver took sel_n on one inverter, the clean-clone run of revision 434e2fe stopped
reset_access (the whole macro, extracted array with the schematic periphery) at sf_cold with ``Timestep too small; time = 1.42723e-08 ... trouble with node "we"``.
Both reset rows then gave no value there, and the run failed. ``signoff sim ... reset_access --corner
sf_cold`` stopped at the same point.

Cause
-----

Nothing in the circuit went wrong up to the stop. A run of the same deck to 14.25 ns showed the read
of row 15 cut by the reset as it should be: act fell, the row and the dummy row closed, precharge
restored the bitlines and rbl, and det, which only a long 0.3 um nMOS pulls down, was still falling
slowly through mid-rail with sae_n and close_n following it. ngspice could not find a step to follow
that slow decay at a largest step of 2 ns. The run had gone through at that step before the driver
changed, which moved its time points.

Fix
---

reset_access runs at a 1 ns largest step. Hand runs of the decks that signoff assembled in that run
went through at all five corners with it (151 to 166 s a corner against 84 to 154 s), and also on the
sparse solver at 2 ns (150 to 248 s). The 1 ns runs read row 0's 16 bits right at every corner and
moved wl0_peak_share by under 0.2% where the old setting ran through.
